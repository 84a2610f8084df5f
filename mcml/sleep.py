# ----------------------------------------------------------------------------------------------
# sleep.py  current in sleep, wake-up and SG shift figures
# ----------------------------------------------------------------------------------------------
import argparse
import sys
import tomllib
from pathlib import Path

from . import measure, opcheck
from .benches import STATES, settled, worst
from .measure import MeasureError
from .ngspice import ROOT, CheckError

DECK        = ROOT / "benches/sleep/sleep.sp"
WAVES       = "sleep_waves.txt"
LIMITS      = ROOT / "signoff/mcml.limits.toml"
STOP        = 125e-9        # end of the run
WINDOW      = 10e-9         # a settled value is the mean over the last 10 ns, against the 10 before
ASLEEP      = 2e-9          # the waking copies' current asleep is the mean over the first 2 ns
SLEEP_DRIFT = 0.1e-9        # most that a settled current in sleep may move between the windows
WAKE_DRIFT  = 0.1e-6        # and the current of a cell that woke
WAKE_ERROR  = 0.15          # awake once the supply current stays within 15 % of its final value
SG_DRIFT    = 0.5e-3        # most that an SG shift may move over the last window

# SG copies beside each reference, asleep and awake, and the sense of their 10 nA
MODES      = ("asleep", "awake")
DIRECTIONS = ("in", "out")

# the deck's prefix of each cell's columns
PREFIXES = {"mcml_buf_1": "buf", "mcml_xor2_1": "xor", "mcml_dlat_1": "lat"}


def cell_columns(cell):
    # currents asleep in every input state, the current of the copy that wakes, and SG of the
    # reference and forced copies asleep and awake, in the order of the deck's wrdata
    prefix = PREFIXES[cell]
    names = [f"{prefix}_asleep_{state}" for state, _, _ in STATES[cell]] + [f"{prefix}_waking"]
    for mode in MODES:
        names += [f"{prefix}_sg_{mode}"] + [f"{prefix}_sg_{mode}_{d}" for d in DIRECTIONS]
    return names


COLUMNS = ("sleep_n",) + tuple(name for cell in PREFIXES for name in cell_columns(cell))


# ----------------------------------------------------------------------------------------------
# the specification's limits
# ----------------------------------------------------------------------------------------------
def spec_limit(figure, path=LIMITS):
    # the lone max of the binding row of this figure, in the unit that the bench prints
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path.name} cannot be read: {error}") from None
    found = [row for row in rows if isinstance(row, dict) and row.get("figure") == figure
             and not row.get("stretch")]
    if len(found) != 1:
        raise MeasureError(f"{path.name} holds {len(found)} binding rows of {figure}, not one")
    limit = found[0].get("max")
    if not isinstance(limit, (int, float)) or isinstance(limit, bool) or limit <= 0:
        raise MeasureError(f"the row of {figure} has no positive max")
    return limit


def sg_limit(cell, path=LIMITS):
    return spec_limit(f"sleep.{cell}_sg_mv", path) * 1e-3


# ----------------------------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------------------------
def sleep_currents(times, waves, cell, stop=STOP):
    # the settled supply current of each copy asleep
    prefix = PREFIXES[cell]
    return {state: settled(times, waves[f"{prefix}_asleep_{state}"], stop, SLEEP_DRIFT, WINDOW,
                           name=f"I(VDD) of {cell} asleep ({state})")
            for state, _, _ in STATES[cell]}


def step_time(times, sleep_n):
    # where SLEEP_N of the waking copies crosses half its final level, rising
    final = sleep_n[-1]
    if final <= 0.0:
        raise MeasureError(f"SLEEP_N ends at {final:.4f} V, so it never rises")
    return measure.crossing(times, sleep_n, final / 2, True, name="SLEEP_N")


def wake_time(times, current, step, stop=STOP, band=WAKE_ERROR, name="I(VDD)"):
    # from the step to the last time the current lies more than `band` from its final value,
    # interpolated to the edge of the band
    final = settled(times, current, stop, WAKE_DRIFT, WINDOW, name=name)
    if final <= 0.0:
        raise MeasureError(f"{name} settles at {final * 1e6:.4g} uA, so the cell is not awake")
    if not times[0] + ASLEEP < step:
        raise MeasureError(f"SLEEP_N rises at {step * 1e9:.3f} ns, before the first"
                           f" {ASLEEP * 1e9:.0f} ns that give the current asleep")
    asleep = measure.average(times, current, times[0], times[0] + ASLEEP)
    if abs(asleep / final - 1.0) <= band:
        raise MeasureError(f"{name} is {asleep * 1e6:.4g} uA before SLEEP_N rises, within"
                           f" {band * 100:.0f} % of its final {final * 1e6:.4g} uA, so the cell"
                           " did not wake")
    outside = [i for i, value in enumerate(current) if abs(value / final - 1.0) > band]
    last = outside[-1]
    if last == len(times) - 1:
        raise MeasureError(f"{name} is still more than {band * 100:.0f} % from its final value at"
                           f" the end of the run")
    edge = final * (1.0 + band if current[last] > final else 1.0 - band)
    t0, t1, i0, i1 = times[last], times[last + 1], current[last], current[last + 1]
    awake = t0 + (edge - i0) / (i1 - i0) * (t1 - t0)
    if awake > stop - 2 * WINDOW:
        raise MeasureError(f"{name} leaves the {band * 100:.0f} % band around its final value at"
                           f" {awake * 1e9:.2f} ns, inside the last {2 * WINDOW * 1e9:.0f} ns"
                           " that give that value, so it has not settled")
    if awake <= step:
        raise MeasureError(f"{name} is within {band * 100:.0f} % of its final value from"
                           f" {awake * 1e9:.3f} ns, before SLEEP_N rises at {step * 1e9:.3f} ns")
    return awake - step


def sg_shift(times, forced, reference, limit, stop=STOP, name="SG"):
    # |V(SG forced) - V(SG reference)| at the end. One still moving counts only while it grows
    # beyond the limit, since the shift that it settles at is then larger still.
    difference = [f - r for f, r in zip(forced, reference)]
    end = min(stop, times[-1])
    last = measure.value_at(times, difference, end)
    before = measure.value_at(times, difference, end - WINDOW)
    if abs(last - before) <= SG_DRIFT:
        return abs(last)
    if abs(last) > abs(before) and abs(last) > limit:
        return abs(last)
    raise MeasureError(f"the shift of {name} moves from {before * 1e3:.3f} mV to"
                       f" {last * 1e3:.3f} mV over the last {WINDOW * 1e9:.0f} ns, more than"
                       f" {SG_DRIFT * 1e3:.1f} mV, and is not growing past the specification's"
                       f" {limit * 1e3:.0f} mV, so it has not settled")


def sg_shifts(times, waves, cell, limit, stop=STOP):
    prefix = PREFIXES[cell]
    return {f"{mode}_{d}": sg_shift(times, waves[f"{prefix}_sg_{mode}_{d}"],
                                    waves[f"{prefix}_sg_{mode}"], limit, stop,
                                    name=f"SG of {cell} {mode}, 10 nA {d}")
            for mode in MODES for d in DIRECTIONS}


# ----------------------------------------------------------------------------------------------
# the post script
# ----------------------------------------------------------------------------------------------
def cell_figures(times, waves, cell, step, limits=LIMITS):
    # (figures, errors) of one cell: each kind of figure stands or fails alone
    figures, errors = {}, []

    def attempt(kind, take):
        try:
            figures.update(take())
        except CheckError as error:
            errors.append(f"{cell}_{kind} left out: {error}")

    def currents():
        found = sleep_currents(times, waves, cell)
        return {f"{cell}_na": worst(found)[1] * 1e9,
                **{f"{cell}_{state}_na": value * 1e9 for state, value in found.items()}}

    def wake():
        if isinstance(step, CheckError):
            raise step
        current = waves[f"{PREFIXES[cell]}_waking"]
        return {f"{cell}_wake_ns": wake_time(times, current, step,
                                             name=f"I(VDD) of {cell} waking") * 1e9}

    def shifts():
        found = sg_shifts(times, waves, cell, sg_limit(cell, limits))
        return {f"{cell}_sg_mv": worst(found)[1] * 1e3,
                **{f"{cell}_sg_{case}_mv": value * 1e3 for case, value in found.items()}}

    attempt("na", currents)
    attempt("wake_ns", wake)
    attempt("sg_mv", shifts)
    return figures, errors


def figures(folder, limits=LIMITS):
    # every figure that could be measured, and the reasons for those that could not
    times, waves = measure.read_columns(Path(folder) / WAVES, COLUMNS, stop=STOP)
    try:
        step = step_time(times, waves["sleep_n"])
    except CheckError as error:
        step = error
    found, errors = {}, []
    for cell in PREFIXES:
        cell_found, cell_errors = cell_figures(times, waves, cell, step, limits)
        found.update(cell_found)
        errors += cell_errors
    return found, errors


def main(folder):
    # A figure that cannot be measured is left out with its reason on stderr, so that its row
    # fails while the others are judged: a floating SG must fail the SG row with a figure even
    # though the same cell never wakes. Only a file that cannot be read fails the whole post.
    try:
        found, errors = figures(folder)
    except CheckError as error:
        print(f"sleep post: {error}", file=sys.stderr)
        return 1
    for error in errors:
        print(f"sleep post: {error}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    return 0


# ----------------------------------------------------------------------------------------------
# an own run of the deck, at any corner of mcml/opcheck.py
# ----------------------------------------------------------------------------------------------
NETLISTS = {kind: [ROOT / (f"cells/{cell}/{cell}.spice" if kind == "schematic"
                           else f"build/extracted/{cell}.spice")
                   for cell in ("mcml_bias", "mcml_buf_1", "mcml_xor2_1", "mcml_dlat_1")]
            for kind in ("schematic", "extracted")}


def template(folder):
    # the deck with the placeholders of mcml/opcheck.py in place of signoff's header
    lines = DECK.read_text().splitlines()
    header = [lines[0], ".lib {LIB} {CORNER}", ".lib {RES} {RES_CORNER}", ".temp {TEMP}",
              "{NETLISTS}"]
    body = "\n".join(lines[1:]).replace("{vdd", "{VDD")
    path = Path(folder) / "sleep.sp"
    path.write_text("\n".join(header) + "\n" + body + "\n")
    return path


def simulate(folder, corner, netlists):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    opcheck.run(template(folder), corner, netlists, (), folder)
    return figures(folder)


def command_line(argv=None):
    # every figure at each corner and netlist, against the specification's limits
    parser = argparse.ArgumentParser(prog="python -m mcml.sleep")
    parser.add_argument("--corner", action="append", required=True,
                        choices=sorted(opcheck.CORNERS))
    parser.add_argument("--netlist", action="append", required=True, choices=sorted(NETLISTS))
    args = parser.parse_args(argv)
    try:
        limits = {f"{cell}_{kind}": spec_limit(f"sleep.{cell}_{kind}")
                  for cell in PREFIXES for kind in ("na", "wake_ns", "sg_mv")}
    except CheckError as error:
        print(f"sleep: {error}", file=sys.stderr)
        return 2
    failed = 0
    for kind in args.netlist:
        for corner in args.corner:
            label = f"{kind} {corner}"
            try:
                found, errors = simulate(ROOT / f"build/sleep/{kind}_{corner}", corner,
                                         NETLISTS[kind])
            except CheckError as error:
                print(f"{label}: {error}")
                failed += 1
                continue
            for name, value in found.items():
                missed = name in limits and value > limits[name]
                failed += missed
                print(f"{label}: {name} = {value:.5g}"
                      + f"  misses the specification's {limits.get(name, 0):g}" * missed)
            for error in errors:
                print(f"{label}: {error}")
            failed += bool(errors)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(command_line())
