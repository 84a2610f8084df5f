# ----------------------------------------------------------------------------------------------
# arccheck.py  Liberty tables, leakage and energy against ngspice's own measures
# ----------------------------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

from . import decks
from . import liberty as lib
from .characterise import CONFIG, EXTRACTED, read_config, subckt_ports
from .constraints import SEARCH_RANGE, SEARCH_STEPS, read_trial, trial_passes
from .decks import (CLOCK_EDGE, CLOCK_FALL, DATA_MOVE, FAST, MAX_POINTS, OPTIONS, SETTLE,
                    SETTLE_LATCH, START, bench, clock_stop, header, latch_sources, level,
                    pair_waves, pwl, static_run, stop_time)
from .gates import (LATCHES, LOGIC, Edge, describe, edges, evaluate, pin_values, side_when, states,
                    when_text)
from .ngspice import CORNERS, IREF, ROOT, CheckError, parse, simulate

SHARE    = 0.05              # the arcs check's tolerance, a share of the table value
FLOOR    = 2e-3              # or 2 ps, in ns
TAIL_TOL = 0.10              # supply energy against VDD times IREF times the window
ENERGY_SHARE = 0.05          # an edge's energy against ngspice's, a share of ngspice's
ENERGY_FLOOR = 4e-4          # or this, in fJ
LEAK_TOL = 0.001             # leakage of a state against VDD times the VSS pin's current
POINTS   = ((0, 0), (1, 3), (2, 2), (3, 1), (4, 4))     # slew and load indices

# Grid points at which an item of a 'tool:' row of signoff/pending fails, compared besides the
# five: (cell, corner, constraint, data slew index, clock slew index).
TOOL_CONSTRAINTS = (("mcml_dlat_1", "typ_1p20V_25C", "hold", 0, 1),
                    ("mcml_dlat_1", "slow_1p08V_125C", "hold", 1, 0),
                    ("mcml_dlat_1", "slow_1p08V_125C", "hold", 0, 1))


class ArcError(CheckError):
    pass


def agrees(table, measured, share=SHARE, floor=FLOOR):
    return abs(table - measured) <= max(share * abs(table), floor)


def thresholds(path):
    # delay and slew thresholds as shares of each pin's own swing, from a library's percentages
    text = Path(path).read_text()
    found = {}
    for key in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                "slew_upper_threshold_pct"):
        values = set()
        for edge in ("rise", "fall"):
            match = re.search(rf"^\s*{key}_{edge}\s*:\s*([-+0-9.eE]+)\s*;", text, re.M)
            if match is None:
                raise ArcError(f"{Path(path).name} has no {key}_{edge}")
            values.add(float(match.group(1)) / 100)
        if len(values) != 1:
            raise ArcError(f"{Path(path).name}: {key} differs between rise and fall")
        found[key] = values.pop()
    shares = {"input": found["input_threshold_pct"], "output": found["output_threshold_pct"],
              "low": found["slew_lower_threshold_pct"], "high": found["slew_upper_threshold_pct"]}
    if not 0 < shares["low"] < shares["high"] < 1:
        raise ArcError(f"{Path(path).name}: slew thresholds {shares['low']:g} and"
                       f" {shares['high']:g} are not in order inside the swing")
    return shares


def on_levels(entry, pin, vdd, share):
    # a share of the way up an input's stated levels, in volts
    low, high = (level(x, vdd) for x in entry["levels"][pin])
    return low + share * (high - low)


def output_measures(pin, k, sense, shares, start, after=None):
    # ngspice measures of an output's delay level and slew on its own settled levels, the
    # level before `start` and the last of the run
    p = f"{pin.lower()}{k}"
    where = f" from={after:.4e}" if after is not None else ""
    lines = [f"meas tran first_{p} find v({pin.lower()}) at={start:.6e}",
             f"let last_{p} = v({pin.lower()})[length(v({pin.lower()})) - 1]"]
    for name in ("output", "low", "high"):
        lines.append(f"let {name}_{p} = first_{p} + {shares[name]:.6f} * (last_{p} - first_{p})")
    lines += [f"meas tran tout_{p} when v({pin.lower()})=$&output_{p} {sense}=1{where}",
              f"meas tran ta_{p} when v({pin.lower()})=$&low_{p} {sense}=1{where}",
              f"meas tran tb_{p} when v({pin.lower()})=$&high_{p} {sense}=1{where}"]
    return lines


def deck(cell, ports, entry, corner, netlists, logic, edge, points, levels_v, slews, loads,
         nodes, settle=SETTLE):
    _, vdd, _ = CORNERS[corner]
    inputs = [p for pair in logic.pairs for p in pair]
    before = pin_values(logic, edge.before)
    after = pin_values(logic, edge.after)
    lines = header(corner, f"arc check of {cell}, {describe(logic, edge)}")
    lines += bench(cell, ports, entry, corner, netlists)
    for pin in inputs:
        low, high = (level(x, vdd) for x in entry["levels"][pin])
        value = high if before[pin] else low
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {value:.6f} 1 {value:.6f})")
    for pin in logic.functions:
        lines.append(f"cload_{pin.lower()} {pin.lower()} 0 1f")
    lines += nodes + [OPTIONS, ".control", f"stop after {MAX_POINTS}"]

    # the ramp's full time is the slew over the share of the swing between the slew thresholds
    span = levels_v["high"] - levels_v["low"]
    names = []
    switching = logic.pairs[edge.pair]
    for k, (i, j) in enumerate(points):
        full = slews[i] * 1e-9 / span
        for pin in switching:
            low, high = (level(x, vdd) for x in entry["levels"][pin])
            first, second = (low, high) if after[pin] else (high, low)
            lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 {first:.6f} {START:.4e} {first:.6f}"
                         f" {START + full:.6e} {second:.6f} 1 {second:.6f} ]")
        for pin in logic.functions:
            lines.append(f"alter cload_{pin.lower()} = {loads[j] * 1e-15:.4e}")
        stop = stop_time(slews[i], loads[j], settle)
        lines.append(decks.tran(stop))
        lines += [f"meas tran charge{k} integ i(vdd_dut) from=0 to={stop:.6e}",
                  f"meas tran still{k} find i(vdd_dut) at=0",
                  f"let energy{k} = -{vdd} * charge{k} * 1e15",
                  f"let static{k} = -{vdd} * still{k} * {stop:.6e} * 1e15",
                  f"print energy{k} static{k}"]
        names += [f"energy{k}", f"static{k}"]
        source = switching[0]
        sense_in = "rise" if after[source] else "fall"
        lines.append(f"meas tran tin{k} when v({source.lower()})="
                     f"{on_levels(entry, source, vdd, levels_v['input']):.6f} {sense_in}=1")
        for pin in logic.functions:
            was, becomes = (evaluate(logic.functions[pin], v) for v in (before, after))
            if was == becomes:
                continue
            p, sense = pin.lower(), ("rise" if becomes else "fall")
            lines += output_measures(pin, k, sense, levels_v, START)
            lines += [f"let delay_{p}{k} = (tout_{p}{k} - tin{k}) * 1e9",
                      f"let slew_{p}{k} = (tb_{p}{k} - ta_{p}{k}) * 1e9",
                      f"print delay_{p}{k} slew_{p}{k}"]
            names += [f"delay_{p}{k}", f"slew_{p}{k}"]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def check(liberty_path, corner, work, config=CONFIG, extracted=EXTRACTED, largest=None):
    # every logic cell, every edge, at the five points; returns the lines of disagreement, and
    # the largest energy and leakage differences in `largest`
    liberty_path = Path(liberty_path)
    tables = lib.read_tables(liberty_path)
    leakages = lib.read_leakage(liberty_path)
    levels_v = thresholds(liberty_path)
    slews = loads = None
    cells, entries = read_config(config)
    netlists = [Path(extracted) / f"{c}.spice" for c in cells]
    failures, compared = [], 0
    for cell in cells:
        if cell in LATCHES:
            if cell not in tables:
                raise ArcError(f"{liberty_path.name} has no cell {cell}")
            found, count = latch_failures(cell, tables[cell], leakages[cell], entries[cell],
                                          corner, netlists, Path(work) / cell, levels_v,
                                          extracted, largest)
            failures += found
            compared += count
            continue
        if cell not in LOGIC:
            continue
        if cell not in tables:
            raise ArcError(f"{liberty_path.name} has no cell {cell}")
        logic, entry = LOGIC[cell], entries[cell]
        ports = subckt_ports(Path(extracted) / f"{cell}.spice", cell)
        ops = static_run(cell, ports, entry, corner, netlists, Path(work) / cell / "op", logic)
        start = {state: nodes for state, _, nodes, _ in ops}
        found, count = leakage_failures(cell, leakages[cell], entry, corner, netlists, ports, logic,
                                        Path(work) / cell / "leakage", largest)
        failures += found
        compared += count
        energies = {}
        for number, edge in enumerate(edges(logic)):
            arcs = tables[cell]
            some = next(iter(t for t in arcs.values() if "cell_rise" in t), None)
            if some is None:
                raise ArcError(f"{cell} has no timing table")
            slews, loads = some["cell_rise"][0], some["cell_rise"][1]
            text, names = deck(cell, ports, entry, corner, netlists, logic, edge, POINTS,
                               levels_v, slews, loads, start[edge.before])
            output = simulate(text, Path(work) / cell / f"edge{number}")
            values = parse(output, names)
            after = pin_values(logic, edge.after)
            for k, (i, j) in enumerate(POINTS):
                compared += 1
                failures += edge_energies(cell, logic, edge, values, k, i, j, slews, loads,
                                          CORNERS[corner][1], energies)
                for pin in logic.functions:
                    key = f"delay_{pin.lower()}{k}"
                    if key not in values:
                        continue
                    becomes = evaluate(logic.functions[pin], after)
                    side = {n: v for n, v in enumerate(edge.before) if n != edge.pair}
                    when = side_when(logic, side)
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
        found, count = energy_failures(cell, tables[cell], energies, POINTS, slews, loads,
                                       largest)
        failures += found
        compared += count
    if compared == 0:
        raise ArcError(f"{liberty_path.name}: nothing was compared")
    return compared, failures


def edge_energies(cell, logic, edge, values, k, i, j, slews, loads, vdd, energies,
                  settle=SETTLE, related=None):
    # the supply's energy against the tail's, and each switching output's share of the edge
    stop = stop_time(slews[i], loads[j], settle)
    where = f"{cell} {describe(logic, edge)} at slew {slews[i] * 1e3:g} ps, load {loads[j]:g} fF"
    before = pin_values(logic, edge.before)
    after = pin_values(logic, edge.after)
    changes = {}
    for pin, function in logic.functions.items():
        was, becomes = evaluate(function, before), evaluate(function, after)
        if was != becomes:
            changes[pin] = becomes
    return edge_energy(where, related or logic.pairs[edge.pair], changes, values, k, vdd, stop,
                       energies)


def edge_energy(where, related, changes, values, k, vdd, window, energies):
    # changes: output pin: True where it rises; window: seconds of the supply's integral;
    # energies gathers each output's share under (related pins, output, kind, point)
    hand = vdd * IREF * window * 1e15
    total, static = values[f"energy{k}"], values[f"static{k}"]
    found = []
    if abs(total - hand) > TAIL_TOL * hand:
        found.append(f"{where}: supply energy {total:.2f} fJ, VDD times IREF times"
                     f" {window * 1e9:.3f} ns gives {hand:.2f} fJ")
    if not changes:
        raise ArcError(f"{where}: no output switches")
    for pin, becomes in changes.items():
        kind = "rise_power" if becomes else "fall_power"
        energies.setdefault((tuple(related), pin, kind, k), []).append(
            (total - static) / len(changes))
    return found


def energy_agrees(table, measured, share=ENERGY_SHARE, floor=ENERGY_FLOOR):
    return abs(table - measured) <= max(share * abs(measured), floor)


def energy_failures(cell, arcs, energies, points, slews, loads, largest=None):
    # each table entry against the mean of the edges that it stands for, as the characteriser
    # defines it (the edges of every state of the other pairs)
    found, compared = [], 0
    for (related, pin, kind, k), shares in sorted(energies.items()):
        i, j = points[k]
        measured = sum(shares) / len(shares)
        for source in related:
            power = arcs.get((source, pin), {})
            if kind not in power:
                raise ArcError(f"{cell} has no {kind} from {source} on {pin}")
            table = power[kind][2][i][j]
            compared += 1
            if largest is not None:
                largest["energy_fj"] = max(largest.get("energy_fj", 0.0), abs(table - measured))
            if not energy_agrees(table, measured):
                found.append(f"{cell} {source}->{pin} {kind} at slew {slews[i] * 1e3:g} ps, load"
                             f" {loads[j]:g} fF: table {table:.4f} fJ, ngspice {measured:.4f} fJ"
                             f" (mean of {len(shares)} edges)")
    return found, compared


def leakage_deck(cell, ports, entry, corner, netlists, logic):
    # every static state's operating point, with the cell's VSS pin on a source of its own
    _, vdd, _ = CORNERS[corner]
    lines = header(corner, f"leakage check of {cell}")
    lines += bench(cell, ports, entry, corner, netlists, {"VSS": "vss_dut"})
    lines.append("vvss_dut vss_dut 0 0")
    inputs = [p for pair in logic.pairs for p in pair]
    for pin in inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {vdd}")
    lines += [OPTIONS, ".control", f"stop after {MAX_POINTS}"]
    names = []
    for k, state in enumerate(states(logic)):
        values = pin_values(logic, state)
        for pin in inputs:
            low, high = (level(x, vdd) for x in entry["levels"][pin])
            lines.append(f"alter @v{pin.lower()}[dc] = {high if values[pin] else low:.6f}")
        lines += ["op", f"let ground{k} = i(vvss_dut)", f"print ground{k}"]
        names.append(f"ground{k}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def leakage_failures(cell, stated, entry, corner, netlists, ports, logic, work, largest=None):
    # each state of the Liberty against VDD times the current out of the cell's VSS pin, which
    # carries its tail and the SG pull-down; the cell's figure against the mean of the states
    _, vdd, _ = CORNERS[corner]
    text, names = leakage_deck(cell, ports, entry, corner, netlists, logic)
    values = parse(simulate(text, work), names)
    found, powers = [], []
    for k, state in enumerate(states(logic)):
        when = when_text(logic, state)
        if when not in stated:
            raise ArcError(f"{cell} has no leakage_power when {when}")
        powers.append(vdd * values[f"ground{k}"] * 1e9)
        if largest is not None:
            largest["leakage_pct"] = max(largest.get("leakage_pct", 0.0),
                                         100 * abs(stated[when] / powers[-1] - 1))
        if abs(stated[when] - powers[-1]) > LEAK_TOL * abs(powers[-1]):
            found.append(f"{cell} leakage when {when}: Liberty {stated[when]:.1f} nW, VDD times"
                         f" the VSS pin's current {powers[-1]:.1f} nW")
    if "cell" not in stated:
        raise ArcError(f"{cell} has no cell_leakage_power")
    mean = sum(powers) / len(powers)
    if abs(stated["cell"] - mean) > LEAK_TOL * abs(mean):
        found.append(f"{cell} cell_leakage_power: Liberty {stated['cell']:.1f} nW, the mean of"
                     f" its states in ngspice {mean:.1f} nW")
    return found, len(powers) + 1


# ----------------------------------------------------------------------------------------------
# latches
# ----------------------------------------------------------------------------------------------
def clock_deck(cell, ports, entry, corner, netlists, latch, new, points, levels_v, slews, loads,
               nodes):
    # the characteriser's clock sequence, measured by ngspice: closed on the old data, the data
    # moves, and CLK opens the latch again at CLOCK_EDGE
    _, vdd, _ = CORNERS[corner]
    levels = entry["levels"]
    lines = header(corner, f"arc check of {cell}, {latch.clock[0]} rising with"
                   f" {latch.data[0]}={int(new)}")
    lines += bench(cell, ports, entry, corner, netlists)
    lines += latch_sources(latch, levels, vdd, not new)
    lines += nodes + [OPTIONS, ".control", f"stop after {MAX_POINTS}"]
    fast = FAST * 1e-9 / 0.6
    data = pair_waves(latch.data, levels, vdd, [(0.0, not new), (DATA_MOVE, not new),
                                                (DATA_MOVE + fast, new), (1.0, new)])
    for pin, steps in data.items():
        lines.append(f"alter @v{pin.lower()}[pwl] = {pwl(steps)}")

    # the ramp's full time is the slew over the share of the swing between the slew thresholds
    span = levels_v["high"] - levels_v["low"]
    names = []
    edge = f"{CLOCK_EDGE:.4e}"
    for k, (i, j) in enumerate(points):
        full = slews[i] * 1e-9 / span
        clock = pair_waves(latch.clock, levels, vdd,
                           [(0.0, True), (CLOCK_FALL, True), (CLOCK_FALL + fast, False),
                            (CLOCK_EDGE, False), (CLOCK_EDGE + full, True), (1.0, True)])
        for pin, steps in clock.items():
            lines.append(f"alter @v{pin.lower()}[pwl] = {pwl(steps)}")
        for pin in latch.outputs:
            lines.append(f"alter cload_{pin.lower()} = {loads[j] * 1e-15:.4e}")
        stop = clock_stop(slews[i], loads[j])
        lines.append(decks.tran(stop))
        lines += [f"meas tran charge{k} integ i(vdd_dut) from={edge} to={stop:.6e}",
                  f"meas tran still{k} find i(vdd_dut) at={edge}",
                  f"let energy{k} = -{vdd} * charge{k} * 1e15",
                  f"let static{k} = -{vdd} * still{k} * {stop - CLOCK_EDGE:.6e} * 1e15",
                  f"print energy{k} static{k}",
                  f"meas tran tin{k} when v({latch.clock[0].lower()})="
                  f"{on_levels(entry, latch.clock[0], vdd, levels_v['input']):.6f}"
                  f" rise=1 from={edge}"]
        names += [f"energy{k}", f"static{k}"]
        for pin, follows in latch.outputs.items():
            becomes = new if follows else not new
            p, sense = pin.lower(), ("rise" if becomes else "fall")
            lines += output_measures(pin, k, sense, levels_v, CLOCK_EDGE, CLOCK_EDGE)
            lines += [f"let delay_{p}{k} = (tout_{p}{k} - tin{k}) * 1e9",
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


def latch_failures(cell, arcs, stated, entry, corner, netlists, work, levels_v, extracted,
                   largest=None):
    # the data edges while transparent and the clock's opening edge, at the five points
    latch, logic = LATCHES[cell], LATCHES[cell].logic
    _, vdd, _ = CORNERS[corner]
    ports = subckt_ports(Path(extracted) / f"{cell}.spice", cell)
    some = next(iter(t for t in arcs.values() if "cell_rise" in t), None)
    if some is None:
        raise ArcError(f"{cell} has no timing table")
    slews, loads = some["cell_rise"][0], some["cell_rise"][1]
    ops = static_run(cell, ports, entry, corner, netlists, Path(work) / "op", logic)
    start = {state[0]: nodes for state, _, nodes, _ in ops if state[1]}
    failures, compared = leakage_failures(cell, stated, entry, corner, netlists, ports, logic,
                                          Path(work) / "leakage", largest)
    energies = {}

    for rising in (True, False):
        edge = Edge(0, (not rising, True), rising)
        text, names = deck(cell, ports, entry, corner, netlists, logic, edge, POINTS, levels_v,
                           slews, loads, start[not rising], SETTLE_LATCH)
        values = parse(simulate(text, Path(work) / f"data{int(rising)}"), names)
        for k, (i, j) in enumerate(POINTS):
            compared += 1
            failures += edge_energies(cell, logic, edge, values, k, i, j, slews, loads, vdd,
                                      energies, SETTLE_LATCH, latch.data[:1])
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
            window = clock_stop(slews[i], loads[j]) - CLOCK_EDGE
            where = (f"{cell} {latch.clock[0]} rising with {latch.data[0]}={int(new)} at slew"
                     f" {slews[i] * 1e3:g} ps, load {loads[j]:g} fF")
            failures += edge_energy(where, latch.clock[:1], changes, values, k, vdd, window,
                                    energies)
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
    found, count = energy_failures(cell, arcs, energies, POINTS, slews, loads, largest)
    failures += found
    compared += count
    points = [(kind, i, j) for name, where, kind, i, j in TOOL_CONSTRAINTS
              if (name, where) == (cell, corner)]
    found, count = constraint_failures(cell, arcs, entry, corner, netlists, ports, start,
                                       Path(work), points)
    return failures + found, compared + count


def constraint_failures(cell, arcs, entry, corner, netlists, ports, start, work, points):
    # the table's setup or hold simulated again at each (kind, data slew, clock slew index):
    # by the characteriser's criterion the latch passes at the table's value and fails one
    # search step short of it
    latch = LATCHES[cell]
    _, vdd, _ = CORNERS[corner]
    step = (SEARCH_RANGE[1] - SEARCH_RANGE[0]) / 2 ** SEARCH_STEPS
    found, compared = [], 0
    for kind, i, j in points:
        arc = arcs.get((latch.clock[0], latch.data[0], None, f"{kind}_falling"))
        if arc is None:
            raise ArcError(f"{cell} has no {kind}_falling table of {latch.data[0]}")
        for new in (True, False):
            name = "rise_constraint" if new else "fall_constraint"
            if name not in arc:
                raise ArcError(f"{cell} has no {name} in its {kind} of {latch.data[0]}")
            data_slew, clock_slew = arc[name][0][i], arc[name][1][j]
            table = arc[name][2][i][j]
            folder = Path(work) / f"{kind}{int(new)}_{i}_{j}"

            def trial(offset, number):
                path = decks.constraint_run(cell, ports, entry, corner, netlists,
                                            folder / f"step{number}", latch, kind, new, data_slew,
                                            clock_slew, offset, start[not new])
                return read_trial(path, latch, kind, new, vdd, offset, data_slew, clock_slew)

            reference = trial(SEARCH_RANGE[1], 0)
            at, short = (trial_passes(trial(offset, k), reference)
                         for k, offset in ((1, table), (2, table - step)))
            compared += 1
            where = (f"{cell} {kind} of {latch.data[0]}={int(new)} at data slew"
                     f" {data_slew * 1e3:g} ps, clock slew {clock_slew * 1e3:g} ps")
            if not at:
                found.append(f"{where}: the latch is disturbed at the table's"
                             f" {table * 1e3:.2f} ps")
            if short:
                found.append(f"{where}: the latch still passes {step * 1e3:.2f} ps short of the"
                             f" table's {table * 1e3:.2f} ps")
    return found, compared


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mcml.arccheck")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--work", default=str(ROOT / "build/arccheck"))
    args = parser.parse_args(argv)
    largest = {}
    try:
        compared, failures = check(args.liberty, args.corner, Path(args.work) / args.corner,
                                   largest=largest)
    except CheckError as error:
        print(f"arccheck: {error}", file=sys.stderr)
        return 1
    for line in failures:
        print(f"arccheck: FAIL {line}")
    print(f"arccheck: {args.corner}: {compared - len(failures)} of {compared} delays, slews,"
          f" energies, leakages and constraints agree with ngspice")
    print(f"arccheck: {args.corner}: largest differences: edge energy"
          f" {largest.get('energy_fj', math.nan):.5f} fJ, leakage"
          f" {largest.get('leakage_pct', math.nan):.4f} %")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
