# ----------------------------------------------------------------------------------------------
# arccheck.py  Liberty delays and slews against ngspice's own measures
# ----------------------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

from . import characterise as ch
from . import liberty as lib
from .opcheck import CORNERS, IREF, CheckError, parse, simulate

SHARE    = 0.05              # the arcs check's tolerance, a share of the table value
FLOOR    = 2e-3              # or 2 ps, in ns
TAIL_TOL = 0.10              # supply energy against VDD times IREF times the window
ENERGY_TOL = 0.01            # switching energy against ngspice's, a share of that product
POINTS   = ((0, 0), (1, 3), (2, 2), (3, 1), (4, 4))     # slew and load indices


class ArcError(CheckError):
    pass


def agrees(table, measured, share=SHARE, floor=FLOOR):
    return abs(table - measured) <= max(share * abs(table), floor)


def thresholds(path):
    # delay and slew levels, in volts, from a library's percentages
    text = Path(path).read_text()
    found = {}
    for key in ("nom_voltage", "input_threshold_pct_rise", "output_threshold_pct_rise",
                "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise"):
        match = re.search(rf"^\s*{key}\s*:\s*([-+0-9.eE]+)\s*;", text, re.M)
        if match is None:
            raise ArcError(f"{Path(path).name} has no {key}")
        found[key] = float(match.group(1))
    vdd = found["nom_voltage"]
    return {"vdd": vdd,
            "input": vdd * found["input_threshold_pct_rise"] / 100,
            "output": vdd * found["output_threshold_pct_rise"] / 100,
            "low": vdd * found["slew_lower_threshold_pct_rise"] / 100,
            "high": vdd * found["slew_upper_threshold_pct_rise"] / 100}


def deck(cell, ports, entry, corner, netlists, logic, edge, points, levels_v, slews, loads,
         nodes, settle=ch.SETTLE):
    _, vdd, _ = CORNERS[corner]
    inputs = [p for pair in logic.pairs for p in pair]
    before = ch.pin_values(logic, edge.before)
    after = ch.pin_values(logic, edge.after)
    lines = ch.header(corner, f"arc check of {cell}, {ch.describe(logic, edge)}")
    lines += ch.bench(cell, ports, entry, corner, netlists)
    for pin in inputs:
        low, high = (ch.level(x, vdd) for x in entry["levels"][pin])
        value = high if before[pin] else low
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {value:.6f} 1 {value:.6f})")
    for pin in logic.functions:
        lines.append(f"cload_{pin.lower()} {pin.lower()} 0 1f")
    lines += nodes + [ch.OPTIONS, ".control", f"stop after {ch.MAX_POINTS}"]

    # the ramp's full time is the slew over the 20 % to 80 % share of the swing
    span = (levels_v["high"] - levels_v["low"]) / ch.SWING
    names = []
    switching = logic.pairs[edge.pair]
    for k, (i, j) in enumerate(points):
        full = slews[i] * 1e-9 / span
        for pin in switching:
            low, high = (ch.level(x, vdd) for x in entry["levels"][pin])
            first, second = (low, high) if after[pin] else (high, low)
            lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 {first:.6f} {ch.START:.4e} {first:.6f}"
                         f" {ch.START + full:.6e} {second:.6f} 1 {second:.6f} ]")
        for pin in logic.functions:
            lines.append(f"alter cload_{pin.lower()} = {loads[j] * 1e-15:.4e}")
        stop = ch.stop_time(slews[i], loads[j], settle)
        lines.append(f"tran {ch.STEP:.3e} {stop:.6e} 0 {ch.MAX_STEP:.3e}")
        lines += [f"meas tran charge{k} integ i(vdd_dut) from=0 to={stop:.6e}",
                  f"meas tran still{k} find i(vdd_dut) at=0",
                  f"let energy{k} = -{vdd} * charge{k} * 1e15",
                  f"let static{k} = -{vdd} * still{k} * {stop:.6e} * 1e15",
                  f"print energy{k} static{k}"]
        names += [f"energy{k}", f"static{k}"]
        source = switching[0].lower()
        sense_in = "rise" if after[switching[0]] else "fall"
        lines.append(f"meas tran tin{k} when v({source})={levels_v['input']:.6f} {sense_in}=1")
        for pin in logic.functions:
            was, becomes = (ch.evaluate(logic.functions[pin], v) for v in (before, after))
            if was == becomes:
                continue
            p, sense = pin.lower(), ("rise" if becomes else "fall")
            first, second = ("low", "high") if becomes else ("high", "low")
            lines += [f"meas tran tout_{p}{k} when v({p})={levels_v['output']:.6f} {sense}=1",
                      f"meas tran ta_{p}{k} when v({p})={levels_v[first]:.6f} {sense}=1",
                      f"meas tran tb_{p}{k} when v({p})={levels_v[second]:.6f} {sense}=1",
                      f"let delay_{p}{k} = (tout_{p}{k} - tin{k}) * 1e9",
                      f"let slew_{p}{k} = (tb_{p}{k} - ta_{p}{k}) * 1e9",
                      f"print delay_{p}{k} slew_{p}{k}"]
            names += [f"delay_{p}{k}", f"slew_{p}{k}"]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def check(liberty_path, corner, work, config=ch.CONFIG, extracted=ch.EXTRACTED, jobs=1):
    # every logic cell, every edge, at the five points; returns the lines of disagreement
    liberty_path = Path(liberty_path)
    tables = lib.read_tables(liberty_path)
    levels_v = thresholds(liberty_path)
    slews = loads = None
    cells, entries = ch.read_config(config)
    netlists = [Path(extracted) / f"{c}.spice" for c in cells]
    failures, compared = [], 0
    for cell in cells:
        if cell in ch.LATCHES:
            if cell not in tables:
                raise ArcError(f"{liberty_path.name} has no cell {cell}")
            found, count = latch_failures(cell, tables[cell], entries[cell], corner, netlists,
                                          Path(work) / cell, levels_v, extracted)
            failures += found
            compared += count
            continue
        if cell not in ch.LOGIC:
            continue
        if cell not in tables:
            raise ArcError(f"{liberty_path.name} has no cell {cell}")
        logic, entry = ch.LOGIC[cell], entries[cell]
        ports = ch.subckt_ports(Path(extracted) / f"{cell}.spice", cell)
        ops = ch.static_run(cell, ports, entry, corner, netlists, Path(work) / cell / "op", logic)
        start = {state: nodes for state, _, nodes, _ in ops}
        for number, edge in enumerate(ch.edges(logic)):
            arcs = tables[cell]
            some = next(iter(t for t in arcs.values() if "cell_rise" in t), None)
            if some is None:
                raise ArcError(f"{cell} has no timing table")
            slews, loads = some["cell_rise"][0], some["cell_rise"][1]
            text, names = deck(cell, ports, entry, corner, netlists, logic, edge, POINTS,
                               levels_v, slews, loads, start[edge.before])
            output = simulate(text, Path(work) / cell / f"edge{number}")
            values = parse(output, names)
            after = ch.pin_values(logic, edge.after)
            for k, (i, j) in enumerate(POINTS):
                compared += 1
                failures += energy_failures(cell, logic, edge, arcs, values, k, i, j, slews,
                                            loads, CORNERS[corner][1])
                for pin in logic.functions:
                    key = f"delay_{pin.lower()}{k}"
                    if key not in values:
                        continue
                    becomes = ch.evaluate(logic.functions[pin], after)
                    side = {n: v for n, v in enumerate(edge.before) if n != edge.pair}
                    when = ch.side_when(logic, side)
                    for related in logic.pairs[edge.pair]:
                        arc = arcs.get((related, pin) if when is None else (related, pin, when))
                        if arc is None:
                            raise ArcError(f"{cell} has no arc from {related} to {pin}")
                        delay_kind = "cell_rise" if becomes else "cell_fall"
                        slew_kind = "rise_transition" if becomes else "fall_transition"
                        # a complement pin crosses with its partner, so the delay is the same
                        for kind, measured in ((delay_kind, values[key]),
                                               (slew_kind, values[f"slew_{pin.lower()}{k}"])):
                            table = arc[kind][2][i][j]
                            compared += 1
                            if not agrees(table, measured):
                                failures.append(f"{cell} {related}->{pin} {kind} at slew"
                                                f" {slews[i] * 1e3:g} ps, load {loads[j]:g} fF:"
                                                f" table {table * 1e3:.2f} ps, ngspice"
                                                f" {measured * 1e3:.2f} ps")
    if compared == 0:
        raise ArcError(f"{liberty_path.name}: nothing was compared")
    return compared, failures


def energy_failures(cell, logic, edge, arcs, values, k, i, j, slews, loads, vdd,
                    settle=ch.SETTLE):
    # the supply's energy against the tail's, and the table's share of the edge against ngspice
    stop = ch.stop_time(slews[i], loads[j], settle)
    where = f"{cell} {ch.describe(logic, edge)} at slew {slews[i] * 1e3:g} ps, load {loads[j]:g} fF"
    before = ch.pin_values(logic, edge.before)
    after = ch.pin_values(logic, edge.after)
    changes = {}
    for pin, function in logic.functions.items():
        was, becomes = ch.evaluate(function, before), ch.evaluate(function, after)
        if was != becomes:
            changes[pin] = becomes
    return edge_energy(cell, where, arcs, logic.pairs[edge.pair][0], changes, values, k, i, j,
                       vdd, stop)


def edge_energy(cell, where, arcs, related, changes, values, k, i, j, vdd, window):
    # changes: output pin: True where it rises; window: seconds of the supply's integral
    hand = vdd * IREF * window * 1e15
    total, static = values[f"energy{k}"], values[f"static{k}"]
    found = []
    if abs(total - hand) > TAIL_TOL * hand:
        found.append(f"{where}: supply energy {total:.2f} fJ, VDD times IREF times"
                     f" {window * 1e9:.3f} ns gives {hand:.2f} fJ")
    table = 0.0
    for pin, becomes in changes.items():
        power = arcs.get((related, pin), {})
        kind = "rise_power" if becomes else "fall_power"
        if kind not in power:
            raise ArcError(f"{cell} has no {kind} from {related} on {pin}")
        table += power[kind][2][i][j]
    if abs(table - (total - static)) > ENERGY_TOL * hand:
        found.append(f"{where}: the tables give {table:.3f} fJ for the edge, ngspice"
                     f" {total - static:.3f} fJ beyond the static current")
    return found


# ----------------------------------------------------------------------------------------------
# latches
# ----------------------------------------------------------------------------------------------
def clock_deck(cell, ports, entry, corner, netlists, latch, new, points, levels_v, slews, loads,
               nodes):
    # the characteriser's clock sequence, measured by ngspice: closed on the old data, the data
    # moves, and CLK opens the latch again at ch.CLOCK_EDGE
    _, vdd, _ = CORNERS[corner]
    levels = entry["levels"]
    lines = ch.header(corner, f"arc check of {cell}, {latch.clock[0]} rising with"
                              f" {latch.data[0]}={int(new)}")
    lines += ch.bench(cell, ports, entry, corner, netlists)
    lines += ch.latch_sources(latch, levels, vdd, not new)
    lines += nodes + [ch.OPTIONS, ".control", f"stop after {ch.MAX_POINTS}"]
    fast = ch.FAST * 1e-9 / 0.6
    data = ch.pair_waves(latch.data, levels, vdd, [(0.0, not new), (ch.DATA_MOVE, not new),
                                                   (ch.DATA_MOVE + fast, new), (1.0, new)])
    for pin, steps in data.items():
        lines.append(f"alter @v{pin.lower()}[pwl] = {ch.pwl(steps)}")

    # the ramp's full time is the slew over the 20 % to 80 % share of the swing
    span = (levels_v["high"] - levels_v["low"]) / ch.SWING
    names = []
    edge = f"{ch.CLOCK_EDGE:.4e}"
    for k, (i, j) in enumerate(points):
        full = slews[i] * 1e-9 / span
        clock = ch.pair_waves(latch.clock, levels, vdd,
                              [(0.0, True), (ch.CLOCK_FALL, True), (ch.CLOCK_FALL + fast, False),
                               (ch.CLOCK_EDGE, False), (ch.CLOCK_EDGE + full, True), (1.0, True)])
        for pin, steps in clock.items():
            lines.append(f"alter @v{pin.lower()}[pwl] = {ch.pwl(steps)}")
        for pin in latch.outputs:
            lines.append(f"alter cload_{pin.lower()} = {loads[j] * 1e-15:.4e}")
        stop = ch.clock_stop(slews[i], loads[j])
        lines.append(f"tran {ch.STEP:.3e} {stop:.6e} 0 {ch.MAX_STEP:.3e}")
        lines += [f"meas tran charge{k} integ i(vdd_dut) from={edge} to={stop:.6e}",
                  f"meas tran still{k} find i(vdd_dut) at={edge}",
                  f"let energy{k} = -{vdd} * charge{k} * 1e15",
                  f"let static{k} = -{vdd} * still{k} * {stop - ch.CLOCK_EDGE:.6e} * 1e15",
                  f"print energy{k} static{k}",
                  f"meas tran tin{k} when v({latch.clock[0].lower()})={levels_v['input']:.6f}"
                  f" rise=1 from={edge}"]
        names += [f"energy{k}", f"static{k}"]
        for pin, follows in latch.outputs.items():
            becomes = new if follows else not new
            p, sense = pin.lower(), ("rise" if becomes else "fall")
            first, second = ("low", "high") if becomes else ("high", "low")
            lines += [f"meas tran tout_{p}{k} when v({p})={levels_v['output']:.6f} {sense}=1"
                      f" from={edge}",
                      f"meas tran ta_{p}{k} when v({p})={levels_v[first]:.6f} {sense}=1"
                      f" from={edge}",
                      f"meas tran tb_{p}{k} when v({p})={levels_v[second]:.6f} {sense}=1"
                      f" from={edge}",
                      f"let delay_{p}{k} = (tout_{p}{k} - tin{k}) * 1e9",
                      f"let slew_{p}{k} = (tb_{p}{k} - ta_{p}{k}) * 1e9",
                      f"print delay_{p}{k} slew_{p}{k}"]
            names += [f"delay_{p}{k}", f"slew_{p}{k}"]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def compare(cell, related, pin, arc, becomes, values, key, k, i, j, slews, loads):
    # one delay and one slew against the tables; returns the count and the disagreements
    delay_kind = "cell_rise" if becomes else "cell_fall"
    slew_kind = "rise_transition" if becomes else "fall_transition"
    found = []
    for kind, measured in ((delay_kind, values[f"delay_{key}"]),
                           (slew_kind, values[f"slew_{key}"])):
        if kind not in arc:
            raise ArcError(f"{cell} has no {kind} from {related} to {pin}")
        table = arc[kind][2][i][j]
        if not agrees(table, measured):
            found.append(f"{cell} {related}->{pin} {kind} at slew {slews[i] * 1e3:g} ps, load"
                         f" {loads[j]:g} fF: table {table * 1e3:.2f} ps, ngspice"
                         f" {measured * 1e3:.2f} ps")
    return 2, found


def latch_failures(cell, arcs, entry, corner, netlists, work, levels_v, extracted):
    # the data edges while transparent and the clock's opening edge, at the five points
    latch, logic = ch.LATCHES[cell], ch.LATCHES[cell].logic
    _, vdd, _ = CORNERS[corner]
    ports = ch.subckt_ports(Path(extracted) / f"{cell}.spice", cell)
    some = next(iter(t for t in arcs.values() if "cell_rise" in t), None)
    if some is None:
        raise ArcError(f"{cell} has no timing table")
    slews, loads = some["cell_rise"][0], some["cell_rise"][1]
    ops = ch.static_run(cell, ports, entry, corner, netlists, Path(work) / "op", logic)
    start = {state[0]: nodes for state, _, nodes, _ in ops if state[1]}
    failures, compared = [], 0

    for rising in (True, False):
        edge = ch.Edge(0, (not rising, True), rising)
        text, names = deck(cell, ports, entry, corner, netlists, logic, edge, POINTS, levels_v,
                           slews, loads, start[not rising], ch.SETTLE_LATCH)
        values = parse(simulate(text, Path(work) / f"data{int(rising)}"), names)
        for k, (i, j) in enumerate(POINTS):
            compared += 1
            failures += energy_failures(cell, logic, edge, arcs, values, k, i, j, slews, loads,
                                        vdd, ch.SETTLE_LATCH)
            for pin, follows in latch.outputs.items():
                becomes = rising if follows else not rising
                for related in latch.data:
                    arc = arcs.get((related, pin))
                    if arc is None:
                        raise ArcError(f"{cell} has no arc from {related} to {pin}")
                    count, found = compare(cell, related, pin, arc, becomes, values,
                                           f"{pin.lower()}{k}", k, i, j, slews, loads)
                    compared += count
                    failures += found

    for new in (True, False):
        text, names = clock_deck(cell, ports, entry, corner, netlists, latch, new, POINTS,
                                 levels_v, slews, loads, start[not new])
        values = parse(simulate(text, Path(work) / f"clock{int(new)}"), names)
        changes = {pin: new if follows else not new for pin, follows in latch.outputs.items()}
        for k, (i, j) in enumerate(POINTS):
            compared += 1
            window = ch.clock_stop(slews[i], loads[j]) - ch.CLOCK_EDGE
            where = (f"{cell} {latch.clock[0]} rising with {latch.data[0]}={int(new)} at slew"
                     f" {slews[i] * 1e3:g} ps, load {loads[j]:g} fF")
            failures += edge_energy(cell, where, arcs, latch.clock[0], changes, values, k, i, j,
                                    vdd, window)
            for pin, follows in latch.outputs.items():
                arc = arcs.get((latch.clock[0], pin, None, "rising_edge"))
                if arc is None:
                    raise ArcError(f"{cell} has no rising_edge arc from {latch.clock[0]} to"
                                   f" {pin}")
                count, found = compare(cell, latch.clock[0], pin, arc,
                                       new if follows else not new, values,
                                       f"{pin.lower()}{k}", k, i, j, slews, loads)
                compared += count
                failures += found
    return failures, compared


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mcml.arccheck")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--work", default=str(ch.ROOT / "build/arccheck"))
    args = parser.parse_args(argv)
    try:
        compared, failures = check(args.liberty, args.corner, Path(args.work) / args.corner)
    except CheckError as error:
        print(f"arccheck: {error}", file=sys.stderr)
        return 1
    for line in failures:
        print(f"arccheck: FAIL {line}")
    print(f"arccheck: {args.corner}: {compared - len(failures)} of {compared} delays, slews and"
          f" edge energies agree with ngspice")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
