# ----------------------------------------------------------------------------------------------
# ngspice.py  ngspice runs, corners and the kit's models
# ----------------------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice"

CORNERS = {
    "typ_1p20V_25C":   ("mos_tt", 1.20,  25),
    "slow_1p08V_125C": ("mos_ss", 1.08, 125),
    "slow_1p08V_m40C": ("mos_ss", 1.08, -40),
    "typ_1p20V_m40C":  ("mos_tt", 1.20, -40),
    "typ_1p20V_125C":  ("mos_tt", 1.20, 125),
    "slow_1p08V_25C":  ("mos_ss", 1.08,  25),
    "fast_1p32V_125C": ("mos_ff", 1.32, 125),
    "fast_1p32V_m40C": ("mos_ff", 1.32, -40),
    "fast_1p08V_125C": ("mos_ff", 1.08, 125),
}

IREF       = 20e-6                                # the fixture's reference current
MAX_POINTS = 100000                               # time or sweep points of one analysis
LINE       = re.compile(r"^\s*([A-Za-z_][\w()\[\].]*)\s*=\s*([-+0-9.eE]+)(\s.*)?$")


class CheckError(RuntimeError):
    pass


def parse(output, names):
    values = {}
    for line in output.splitlines():
        match = LINE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    missing = [n for n in names if n not in values]
    if missing:
        raise CheckError(f"ngspice printed no value for {', '.join(missing)}")
    return values


def simulate(text, rundir, max_points=MAX_POINTS, seed=None):
    # one ngspice process on one thread in its own folder; any error or interruption fails
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CheckError("ngspice is not on PATH")

    # ngspice-45 ignores a rndseed set in .spiceinit and draws mismatch from the clock, so the
    # seed goes into the deck as an option, under the title line
    if seed is not None:
        title, _, body = text.partition("\n")
        text = f"{title}\n.option seed={seed}\n{body}"
    (rundir / "deck.sp").write_text(text)

    # ngspice starts two threads unless num_threads is set before the circuit is read
    init = (MODELS / ".spiceinit").read_text() + "\nset num_threads=1\n"
    (rundir / ".spiceinit").write_text(init)

    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=rundir, env=env,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (rundir / "ngspice.txt").write_text(output)
    text = output.lower()
    if "simulation interrupted" in text:
        raise CheckError(f"ngspice stopped after {max_points} points of one analysis in {rundir}")
    if "error: measure" in text:
        raise CheckError(f"a measure found no crossing in {rundir}")
    if result.returncode != 0:
        raise CheckError(f"ngspice ended with exit status {result.returncode} in {rundir}")
    if "error" in text:
        first = next(line for line in output.splitlines() if "error" in line.lower())
        raise CheckError(f"ngspice reported an error in {rundir}: {first.strip()}")
    return result.stdout
