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
                       ("{TEMP}", str(temp)), ("{NETLISTS}", includes)):
        text = text.replace(key, value)
    text = re.sub(r"\{VDD\s*-\s*([0-9.]+)\}", lambda m: f"{vdd - float(m.group(1)):.4f}", text)
    return text.replace("{VDD}", f"{vdd:.4f}")


def parse(output, names):
    values = {}
    for line in output.splitlines():
        match = LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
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


def footer(corners, netlists, limit=FOOTER_LIMIT):
    failed = 0
    print(f"{'corner':16} {'footer mV':>9} {'SG V':>6}  verdict")
    for corner in corners:
        try:
            values = run(ROOT / "benches/op/mcml_buf_1_footer.sp", corner, netlists,
                         ("footer_drop", "sg"), ROOT / f"build/op/footer_{corner}")
        except CheckError as error:
            print(f"{corner:16} error: {error}")
            failed += 1
            continue
        drop = values["footer_drop"]
        miss = not 0.0 <= drop <= limit
        failed += miss
        print(f"{corner:16} {drop * 1e3:9.2f} {values['sg']:6.3f}"
              f"  {'over the limit' if miss else 'within the limit'}")
    return 1 if failed else 0


def judge_sleep(values, vdd, limit=SLEEP_LIMIT):
    # asleep, the restorer's inverter must stay untripped and the cell draw under the limit
    current, sgb = values["sleep_na"], values["sgb_v"]
    misses = []
    if not 0.0 <= current <= limit:
        misses.append(f"sleep current {current * 1e9:.1f} nA against {limit * 1e9:.0f} nA")
    if sgb < vdd / 2:
        misses.append(f"restorer tripped, SGB at {sgb:.3f} V")
    return misses


def sleep_case(corners, netlists):
    failed = 0
    print(f"{'corner':16} {'sleep nA':>9} {'SGB V':>6}  verdict")
    for corner in corners:
        try:
            values = run(ROOT / "tests/cases/case_sleep_fast_hot.sp", corner, netlists,
                         ("sleep_na", "sgb_v"), ROOT / f"build/op/sleep_{corner}")
            misses = judge_sleep(values, CORNERS[corner][1])
        except CheckError as error:
            print(f"{corner:16} error: {error}")
            failed += 1
            continue
        failed += bool(misses)
        print(f"{corner:16} {values['sleep_na'] * 1e9:9.2f} {values['sgb_v']:6.3f}"
              f"  {'; '.join(misses) or 'within the limit'}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="operating point against hand values")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--netlist", choices=("schematic", "extracted"), action="append",
                        required=True)
    parser.add_argument("--footer", action="store_true", help="footer drop, schematic only")
    parser.add_argument("--sleep", action="store_true", help="sleep current, SG from 0 V")
    args = parser.parse_args(argv)
    sources = {
        "schematic": [ROOT / "cells/mcml_bias/mcml_bias.spice",
                      ROOT / "cells/mcml_buf_1/mcml_buf_1.spice"],
        "extracted": [ROOT / "build/extracted/mcml_bias.spice",
                      ROOT / "build/extracted/mcml_buf_1.spice"],
    }
    if args.footer:
        return footer(args.corner, sources["schematic"])
    if args.sleep:
        return max(sleep_case(args.corner, sources[kind]) for kind in args.netlist)
    failed = 0
    print(f"{'netlist':10} {'corner':16} {'tail uA':>8} {'swing mV':>9} {'hand mV':>8}  verdict")
    for kind in args.netlist:
        for corner in args.corner:
            try:
                values = run(ROOT / "benches/op/mcml_buf_1_op.sp", corner, sources[kind],
                             ("tail", "swing", "load_low"), ROOT / f"build/op/{kind}_{corner}")
                hand, misses = judge(values, CORNERS[corner][1])
            except CheckError as error:
                print(f"{kind:10} {corner:16} error: {error}")
                failed += 1
                continue
            failed += bool(misses)
            print(f"{kind:10} {corner:16} {values['tail'] * 1e6:8.2f} "
                  f"{values['swing'] * 1e3:9.1f} {hand * 1e3:8.1f}"
                  f"  {'; '.join(misses) or 'agrees'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
