# ----------------------------------------------------------------------------------------------
# opcheck.py  operating points of a cell against hand values
# ----------------------------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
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
}

IREF         = 20e-6
TAIL_TOL     = 0.20        # tail against IREF
SWING_TOL    = 0.25        # swing against the load's drop at IREF
FOOTER_LIMIT = 0.020       # footer drop at full gate drive
FOOTER_TOL   = 0.25        # footer drop against one footer half alone
SLEEP_LIMIT  = 200e-9      # cell current in sleep, the specification's limit
LINE         = re.compile(r"^\s*([A-Za-z_][\w()\[\].]*)\s*=\s*([-+0-9.eE]+)(\s.*)?$")
TIMEOUT_S    = 120


class CheckError(RuntimeError):
    pass


# ----------------------------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------------------------
def deck(template, corner, netlists):
    if corner not in CORNERS:
        raise CheckError(f"unknown corner '{corner}'")
    model, vdd, temp = CORNERS[corner]
    text = Path(template).read_text()
    includes = "\n".join(f".include {Path(n).resolve()}" for n in netlists)
    for key, value in (("{LIB}", str(MODELS / "models/cornerMOSlv.lib")), ("{CORNER}", model),
                       ("{TEMP}", str(temp)), ("{NETLISTS}", includes),
                       ("{IHALF}", f"{IREF / 2:.3e}")):
        text = text.replace(key, value)
    text = re.sub(r"\{VDD\s*-\s*([0-9.]+)\}", lambda m: f"{vdd - float(m.group(1)):.4f}", text)
    return text.replace("{VDD}", f"{vdd:.4f}")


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


def run(template, corner, netlists, names, rundir):
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise CheckError(f"netlist {netlist} is missing")
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not on PATH")
    (rundir / "deck.sp").write_text(deck(template, corner, netlists))
    shutil.copy(MODELS / ".spiceinit", rundir / ".spiceinit")
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir, env=env,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice did not finish in {TIMEOUT_S} s") from None
    (rundir / "ngspice.txt").write_text(result.stdout + result.stderr)
    text = (result.stdout + result.stderr).lower()
    if "error: measure" in text:
        raise CheckError(f"a measure found no crossing in {rundir}")
    if result.returncode != 0 or "error" in text:
        raise CheckError(f"ngspice failed in {rundir}")
    return parse(result.stdout, names)


# ----------------------------------------------------------------------------------------------
# hand values
# ----------------------------------------------------------------------------------------------
def judge(values, vdd, iref=IREF):
    # tail against IREF through a 1:1 mirror; swing against the drop of one load carrying IREF
    tail, swing, low = values["tail"], values["swing"], values["load_low"]
    hand_swing = vdd - low
    if tail <= 0.0 or hand_swing <= 0.0 or swing <= 0.0:
        raise CheckError(f"tail {tail} A, swing {swing} V or load drop {hand_swing} V"
                         " is not positive")
    misses = []
    if abs(tail / iref - 1.0) > TAIL_TOL:
        misses.append(f"tail {tail * 1e6:.2f} uA against {iref * 1e6:.1f} uA")
    if abs(swing / hand_swing - 1.0) > SWING_TOL:
        misses.append(f"swing {swing * 1e3:.1f} mV against {hand_swing * 1e3:.1f} mV")
    return hand_swing, misses


def judge_footer(values, vdd, limit=FOOTER_LIMIT):
    # the footer drop with SG restored, against 20 mV and against one half run alone
    drop, alone = values["footer_drop"], values["alone_drop"]
    if alone <= 0.0:
        raise CheckError(f"the footer half alone drops {alone} V")
    misses = []
    if not 0.0 <= drop <= limit:
        misses.append(f"footer drop {drop * 1e3:.2f} mV against {limit * 1e3:.0f} mV")
    if abs(drop / alone - 1.0) > FOOTER_TOL:
        misses.append(f"footer drop {drop * 1e3:.2f} mV against {alone * 1e3:.2f} mV alone")
    return misses


def judge_sleep(values, vdd, limit=SLEEP_LIMIT):
    # asleep, the restorer's inverter must stay untripped and the cell draw under the limit
    current, sgb = values["sleep_na"], values["sgb_v"]
    misses = []
    if not 0.0 <= current <= limit:
        misses.append(f"sleep current {current * 1e9:.1f} nA against {limit * 1e9:.0f} nA")
    if sgb < vdd / 2:
        misses.append(f"restorer tripped, SGB at {sgb:.3f} V")
    return misses


def judge_op(values, vdd):
    return judge(values, vdd)[1]


# check -> deck, printed names, judge, columns of (title, name, scale)
CHECKS = {
    "op":     ("benches/op/mcml_buf_1_op.sp", judge_op,
               (("tail uA", "tail", 1e6), ("swing mV", "swing", 1e3),
                ("load low V", "load_low", 1.0))),
    "footer": ("benches/op/mcml_buf_1_footer.sp", judge_footer,
               (("footer mV", "footer_drop", 1e3), ("alone mV", "alone_drop", 1e3),
                ("SG V", "sg", 1.0))),
    "sleep":  ("tests/cases/case_sleep_fast_hot.sp", judge_sleep,
               (("sleep nA", "sleep_na", 1e9), ("SGB V", "sgb_v", 1.0))),
}


def sweep(check, kinds, corners, sources):
    template, judge_values, columns = CHECKS[check]
    names = [name for _, name, _ in columns]
    failed = 0
    print(f"{'netlist':10} {'corner':16} " + " ".join(f"{t:>10}" for t, _, _ in columns)
          + "  verdict")
    for kind in kinds:
        for corner in corners:
            label = f"{kind:10} {corner:16}"
            try:
                values = run(ROOT / template, corner, sources[kind], names,
                             ROOT / f"build/op/{check}_{kind}_{corner}")
                misses = judge_values(values, CORNERS[corner][1])
            except CheckError as error:
                print(f"{label} error: {error}")
                failed += 1
                continue
            failed += bool(misses)
            print(f"{label} " + " ".join(f"{values[n] * k:10.3f}" for _, n, k in columns)
                  + f"  {'; '.join(misses) or 'agrees'}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="operating points against hand values")
    parser.add_argument("check", choices=sorted(CHECKS))
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--netlist", choices=("schematic", "extracted"), action="append",
                        required=True)
    args = parser.parse_args(argv)
    sources = {
        "schematic": [ROOT / "cells/mcml_bias/mcml_bias.spice",
                      ROOT / "cells/mcml_buf_1/mcml_buf_1.spice"],
        "extracted": [ROOT / "build/extracted/mcml_bias.spice",
                      ROOT / "build/extracted/mcml_buf_1.spice"],
    }
    return sweep(args.check, args.netlist, args.corner, sources)


if __name__ == "__main__":
    sys.exit(main())
