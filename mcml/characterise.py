# ----------------------------------------------------------------------------------------------
# characterise.py  NLDM Liberty of the library from ngspice
# ----------------------------------------------------------------------------------------------
import argparse
import itertools
import re
import shutil
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import liberty as lib
from . import measure
from .opcheck import CORNERS, IREF, MODELS, ROOT, CheckError, parse
from .opcheck import simulate as run_ngspice

CONFIG    = ROOT / "signoff/mcml.toml"
EXTRACTED = ROOT / "build/extracted"
SCHEMATIC = ROOT / "cells"
LEF       = ROOT / "lef"
GENERATOR = "mcml/characterise.py (ngspice on the netlists of signoff extract)"
TRIAL     = "mcml/characterise.py (ngspice on the schematic netlists, a trial)"

SWING     = 0.3                                   # stated MCML swing below VDD
SLEWS     = (0.01, 0.04, 0.08, 0.16, 0.32)         # ns, 20 % to 80 % of the swing
LOADS     = (0.5, 1.0, 2.5, 5.0, 10.0)             # fF on each output of a pair
START     = 0.1e-9                                # input ramps start here
SETTLE    = 2.0e-9                                # run on after the ramp ends
SETTLE_FF = 0.3e-9                                # and this much more for each fF of load
STEP      = 1e-12                                 # print step of every transient
MAX_STEP  = 4e-12                                 # largest internal time step
QUIET     = 0.5e-3                                # settled: last 0.3 ns within 0.5 mV
MOVED     = 0.05                                  # least swing of an output that switches
TAIL      = 0.3e-9
AC_HZ     = 10e6                                  # frequency of the pin capacitance runs
MAX_POINTS = 100000
OPTIONS   = ".option klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-17 vntol=1e-6"
AC_OPTIONS = ".option reltol=1e-4 abstol=1e-12 vntol=1e-6"     # KLU fails ac with rppd

# latches
CONSTRAINT_SLEWS = (0.01, 0.08, 0.32)             # ns, data and clock slews of setup and hold
CONSTRAINT_LOAD  = 2.5                            # fF on each output while setup and hold run
SEARCH_RANGE     = (-0.4, 0.8)                    # ns, setup or hold searched
SEARCH_STEPS     = 9                              # bisection steps, 2.3 ps apart at the end
PUSH_OUT         = 0.10                           # setup: data-to-output delay growth allowed
PUSH_FLOOR       = 2e-12                          # or this, whichever is greater
DISTURB          = 0.10                           # hold: added excursion, share of the swing
FAST             = 0.01                           # ns, slew of the edges that set a state
CLOCK_FALL       = 0.1e-9                         # clock arcs: the latch closes here,
DATA_MOVE        = 0.4e-9                         # its data moves to the new value here,
CLOCK_EDGE       = 1.4e-9                         # and the clock opens it again here

# Every deck of the latch runs on 1 ns longer after its last edge than a logic cell's. Each
# output carries the hold pair's drains and gates besides the data device, so the falling output
# settles with a time constant of about 0.3 ns at tt against 0.1 ns in the buffer, and after 2 ns
# it still moved 0.63 mV in the last 0.3 ns.
SETTLE_LATCH     = 3.0e-9

# The data settles for 1 ns before the clock opens the latch: the data pair's common source
# settles slowly while the clock pair is off, and 0.4 ns made CLK-to-Q 3.5 ps slower at tt.
CLOSE            = 1.2e-9                         # setup and hold: the clock's midpoint


# ----------------------------------------------------------------------------------------------
# ngspice time, summed over threads
# ----------------------------------------------------------------------------------------------
RUN_SECONDS = {}
RUN_LOCK    = threading.Lock()


def simulate(text, folder, label="other"):
    begin = time.perf_counter()
    try:
        return run_ngspice(text, folder)
    finally:
        with RUN_LOCK:
            spent, count = RUN_SECONDS.get(label, (0.0, 0))
            RUN_SECONDS[label] = (spent + time.perf_counter() - begin, count + 1)


class CharacteriseError(CheckError):
    pass


# ----------------------------------------------------------------------------------------------
# cells
# ----------------------------------------------------------------------------------------------
@dataclass
class Logic:
    pairs: tuple                 # (true, complement) input pins
    functions: dict              # output pin: Liberty function of the true inputs


LOGIC = {
    "mcml_buf_1":  Logic(pairs=(("A", "A_N"),), functions={"Y": "A", "Y_N": "A_N"}),
    "mcml_xor2_1": Logic(pairs=(("A", "A_N"), ("B", "B_N")),
                         functions={"Y": "A ^ B", "Y_N": "A_N ^ B"}),
}


@dataclass
class Latch:
    data: tuple                  # (true, complement) data pins
    clock: tuple                 # (true, complement), transparent while the true pin is high
    outputs: dict                # output pin: True if it follows the data's true pin

    @property
    def logic(self):
        # the latch while transparent, its data pair first
        return Logic(pairs=(self.data, self.clock),
                     functions={pin: self.data[0 if follows else 1]
                                for pin, follows in self.outputs.items()})


LATCHES = {
    "mcml_dlat_1": Latch(data=("D", "D_N"), clock=("CLK", "CLK_N"),
                         outputs={"Q": True, "Q_N": False}),
}


def evaluate(function, values):
    # Liberty's ! & | ^ and parentheses, over pins named in values
    text = re.sub(r"[A-Za-z_]\w*", lambda m: _pin(m.group(0), values), function)
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    text = text.replace("^", " != ")
    if re.search(r"[^ ()TFnotadr!=]", text.replace("True", "T").replace("False", "F")):
        raise CharacteriseError(f"cannot evaluate function '{function}'")
    try:
        return bool(eval(text, {"__builtins__": {}}, {}))
    except SyntaxError:
        raise CharacteriseError(f"cannot evaluate function '{function}'") from None


def _pin(name, values):
    if name not in values:
        raise CharacteriseError(f"function names pin '{name}', which has no value")
    return "True" if values[name] else "False"


def pin_values(logic, state):
    # state: one truth value for each pair's true pin
    values = {}
    for (true, complement), level in zip(logic.pairs, state):
        values[true], values[complement] = level, not level
    return values


def states(logic):
    return list(itertools.product((False, True), repeat=len(logic.pairs)))


@dataclass
class Edge:
    pair: int                    # index of the switching pair
    before: tuple                # state of every pair before the edge
    rising: bool                 # sense of the pair's true pin

    @property
    def after(self):
        return tuple(not v if i == self.pair else v for i, v in enumerate(self.before))


def edges(logic):
    found = []
    for pair in range(len(logic.pairs)):
        for before in states(logic):
            found.append(Edge(pair, before, not before[pair]))
    return found


# ----------------------------------------------------------------------------------------------
# configuration
# ----------------------------------------------------------------------------------------------
def read_config(path=CONFIG):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"configuration {path} is missing")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    cells = config.get("library", {}).get("cells")
    if not cells:
        raise CharacteriseError(f"{path.name} names no library cells")
    entries = {entry["name"]: entry for entry in config.get("cell", [])}
    return cells, entries


def subckt_ports(netlist, cell):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"netlist {netlist} is missing; run make extract")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacteriseError(f"{netlist.name} has no subcircuit {cell}")


def cell_area(cell, lef_dir=LEF):
    path = Path(lef_dir) / f"{cell}.lef"
    if not path.is_file():
        raise CharacteriseError(f"LEF {path} is missing")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if match is None:
        raise CharacteriseError(f"{path.name} has no SIZE")
    return float(match.group(1)) * float(match.group(2))


def level(text, vdd):
    # "vdd - 0.3" or a number
    match = re.fullmatch(r"\s*vdd\s*(?:-\s*([0-9.]+))?\s*", str(text))
    if match:
        return vdd - float(match.group(1) or 0)
    try:
        return float(text)
    except ValueError:
        raise CharacteriseError(f"cannot read level '{text}'") from None


# ----------------------------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------------------------
def header(corner, title):
    model, vdd, temp = CORNERS[corner]
    models = MODELS / "models"
    return [f"* {title} at {corner}",
            f".lib {models / 'cornerMOSlv.lib'} {model}",
            f".lib {models / 'cornerRES.lib'} res_typ",
            f".lib {models / 'cornerCAP.lib'} cap_typ",
            f".temp {temp}",
            f".param vdd={vdd}"]


def bench(cell, ports, entry, corner, netlists, pin_nodes=None):
    # the cell on its own VDD and SLEEP_N sources inside the fixture of its [[cell]] entry
    _, vdd, _ = CORNERS[corner]
    lines = [f".include {Path(n).resolve()}" for n in netlists]
    defaults = {"VDD": "vdd_dut", "VSS": "0", "SLEEP_N": "sleep_dut"}
    nodes = {p: (pin_nodes or {}).get(p, defaults.get(p, p.lower())) for p in ports}
    lines.append("xdut " + " ".join(nodes[p] for p in ports) + f" {cell}")
    lines += [f"vdd_dut vdd_dut 0 {vdd}", f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
              f"vsleep sleep_n 0 {vdd}"]
    if "SLEEP_N" in ports:
        lines.append(f"vsleep_dut sleep_dut 0 {vdd}")
    fixture = entry.get("fixture", "")
    lines += [line for line in fixture.splitlines() if line.strip()]
    return lines


def stop_time(slew, load, settle=SETTLE):
    # end of one grid point's transient: ramp, then time for the loaded output to settle
    return START + slew * 1e-9 / 0.6 + settle + SETTLE_FF * load


def pwl(points):
    return "[ " + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + " ]"


def ramp(low, high, rising, slew):
    # a straight ramp whose 20 % to 80 % time is slew
    full = slew / 0.6
    first, second = (low, high) if rising else (high, low)
    return [(0.0, first), (START, first), (START + full, second), (1.0, second)]


# ----------------------------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------------------------
# ----------------------------------------------------------------------------------------------
# operating points, leakage and bias pin capacitance
# ----------------------------------------------------------------------------------------------
def static_run(cell, ports, entry, corner, netlists, folder, logic, extra=(), probes=()):
    # every static state's operating point, once per corner; the transients start from these
    _, vdd, _ = CORNERS[corner]
    levels = entry.get("levels", {})
    lines = header(corner, f"operating points of {cell}")
    lines += bench(cell, ports, entry, corner, netlists) + list(extra)
    inputs = [p for pair in (logic.pairs if logic else ()) for p in pair]
    for pin in inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {vdd}")
    lines += [OPTIONS, ".control", f"stop after {MAX_POINTS}"]
    names = []
    for k, state in enumerate(states(logic) if logic else [()]):
        values = pin_values(logic, state) if logic else {}
        for pin in inputs:
            low, high = (level(x, vdd) for x in levels[pin])
            lines.append(f"alter @v{pin.lower()}[dc] = {high if values[pin] else low:.6f}")
        lines += ["op", f"let supply{k} = -i(vdd_dut)", f"print supply{k}"]
        names.append(f"supply{k}")
        if "SLEEP_N" in ports:
            lines += [f"let sleep{k} = -i(vsleep_dut)", f"print sleep{k}"]
            names.append(f"sleep{k}")
        for node in probes:
            lines += [f"let {node}{k} = v({node})", f"print {node}{k}"]
            names.append(f"{node}{k}")
        lines.append(f"wrnodev op{k}.nodes")
    lines += ["quit", ".endc", ".end"]
    output = simulate("\n".join(lines) + "\n", folder, "op")
    values = parse(output, names)
    result = []
    for k, state in enumerate(states(logic) if logic else [()]):
        power = vdd * values[f"supply{k}"] + vdd * values.get(f"sleep{k}", 0.0)
        nodes = nodesets(Path(folder) / f"op{k}.nodes")
        probed = {node: values[f"{node}{k}"] for node in probes}
        result.append((state, power, nodes, probed))
    return result


def nodesets(path):
    # wrnodev writes .ic lines, taken here as .nodeset so that each analysis still solves
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing; ngspice wrote no node voltages")
    # Nodes inside the fixture are left out: KLU refuses a node set between two of the kit's
    # resistor subcircuits of the schematic netlist, and the fixture's nodes solve alone.
    kept = [".nodeset" + line[3:] for line in path.read_text().splitlines()
            if line.lower().startswith(".ic ")
            and not re.match(r"\.ic\s+v\((?!xdut\.)[^)]*\.", line.lower())]
    if not kept:
        raise CharacteriseError(f"{path.name} holds no node voltage")
    return kept


def pin_capacitance(cell, ports, entry, corner, netlists, folder, pins, nodes, extra=(),
                    logic=None, state=()):
    # small-signal capacitance of bias and sleep pins at the awake operating point of state
    _, vdd, _ = CORNERS[corner]
    lines = header(corner, f"bias pin capacitance of {cell}")
    renamed = {p: f"probe_{p.lower()}" for p in pins}
    lines += bench(cell, ports, entry, corner, netlists, renamed) + list(extra)

    # the data inputs held at the state's levels, since a floating gate settles mid-rail
    values = pin_values(logic, state) if logic else {}
    for pin, high in values.items():
        low_level, high_level = (level(x, vdd) for x in entry["levels"][pin])
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {high_level if high else low_level:.6f}")
    for pin in pins:
        source = "sleep_dut" if pin == "SLEEP_N" else pin.lower()
        lines.append(f"vprobe_{pin.lower()} probe_{pin.lower()} {source} dc 0 ac 0")
    lines += nodes
    lines += [AC_OPTIONS, ".control", f"stop after {MAX_POINTS}"]
    for pin in pins:
        name = pin.lower()
        for other in pins:
            lines.append(f"alter @vprobe_{other.lower()}[acmag] = {1 if other == pin else 0}")
        lines += [f"ac lin 1 {AC_HZ:.0f} {AC_HZ:.0f}",
                  f"let cap_{name} = abs(imag(i(vprobe_{name}))) / (2 * pi * {AC_HZ:.0f}) * 1e15",
                  f"print cap_{name}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    output = simulate("\n".join(lines) + "\n", folder, "pins")
    values = parse(output, [f"cap_{p.lower()}" for p in pins])
    return {p: values[f"cap_{p.lower()}"] for p in pins}


# ----------------------------------------------------------------------------------------------
# transients of one edge over the whole grid
# ----------------------------------------------------------------------------------------------
def edge_run(cell, ports, entry, corner, netlists, folder, logic, edge, nodes, settle=SETTLE):
    _, vdd, _ = CORNERS[corner]
    levels = entry.get("levels", {})
    outputs = list(logic.functions)
    inputs = [p for pair in logic.pairs for p in pair]
    before = pin_values(logic, edge.before)
    lines = header(corner, f"{cell}, {describe(logic, edge)}")
    lines += bench(cell, ports, entry, corner, netlists)
    for pin in inputs:
        low, high = (level(x, vdd) for x in levels[pin])
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {high if before[pin] else low:.6f}"
                     f" 1 {high if before[pin] else low:.6f})")
    for pin in outputs:
        lines.append(f"cload_{pin.lower()} {pin.lower()} 0 1f")
    lines += nodes
    lines += [OPTIONS, ".control", f"stop after {MAX_POINTS}"]
    switching = logic.pairs[edge.pair]
    vectors = " ".join([f"v({p.lower()})" for p in inputs + outputs]
                       + ["i(vdd_dut)"] + [f"i(v{p.lower()})" for p in inputs])
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            for pin, rising in ((switching[0], edge.rising), (switching[1], not edge.rising)):
                low, high = (level(x, vdd) for x in levels[pin])
                lines.append(f"alter @v{pin.lower()}[pwl] = "
                             + pwl(ramp(low, high, rising, slew * 1e-9)))
            for pin in outputs:
                lines.append(f"alter cload_{pin.lower()} = {load * 1e-15:.4e}")
            stop = stop_time(slew, load, settle)
            lines += [f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
                      f"wrdata point_{i}_{j}.txt {vectors}",
                      "destroy all"]
    lines += ["quit", ".endc", ".end"]
    simulate("\n".join(lines) + "\n", folder, "edge")
    return [[Path(folder) / f"point_{i}_{j}.txt" for j in range(len(LOADS))]
            for i in range(len(SLEWS))]


def describe(logic, edge):
    true = logic.pairs[edge.pair][0]
    others = [f"{pair[0]}={int(v)}" for k, (pair, v) in enumerate(zip(logic.pairs, edge.before))
              if k != edge.pair]
    return f"{true} {'rising' if edge.rising else 'falling'}" + \
        (f" with {' '.join(others)}" if others else "")


@dataclass
class Point:
    delays: dict                 # (input pin, output pin): ns
    slews: dict                  # output pin: ns
    energy: float                # fJ beyond the static supply current
    capacitance: dict            # input pin: fF


def input_levels(levels, pin, vdd):
    # delay, lower and upper slew level of an input, on its stated levels
    low, high = (level(x, vdd) for x in levels[pin])
    return tuple(low + share * (high - low) for share in lib.SHARES)


def output_levels(times, wave, start, name):
    # the same levels of an output, on its settled levels before `start` and at the run's end
    first, last = measure.value_at(times, wave, start), wave[-1]
    if abs(last - first) < MOVED:
        raise CharacteriseError(f"{name} moves by {abs(last - first) * 1e3:.2f} mV only, from"
                                f" {first:.4f} V to {last:.4f} V")
    middle, lower, upper = (first + share * (last - first) for share in lib.SHARES)
    return middle, min(lower, upper), max(lower, upper)


def measure_point(path, logic, edge, vdd, slew, load, levels, settle=SETTLE):
    inputs = [p for pair in logic.pairs for p in pair]
    outputs = list(logic.functions)
    names = [p.lower() for p in inputs + outputs] + ["idd"] + [f"i_{p.lower()}" for p in inputs]
    stop = stop_time(slew, load, settle)
    times, waves = measure.read_columns(path, names, stop=stop)
    before, after = pin_values(logic, edge.before), pin_values(logic, edge.after)

    # the cell must have settled before the next edge could come
    for pin in outputs:
        wave = waves[pin.lower()]
        end = measure.value_at(times, wave, times[-1])
        if abs(end - measure.value_at(times, wave, times[-1] - TAIL)) > QUIET:
            raise CharacteriseError(f"{path.name}: {pin} has not settled by"
                                    f" {times[-1] * 1e9:.2f} ns")

    delays, slews = {}, {}
    switching = logic.pairs[edge.pair]
    for pin in outputs:
        was, becomes = evaluate(logic.functions[pin], before), \
            evaluate(logic.functions[pin], after)
        if was == becomes:
            continue
        wave = waves[pin.lower()]
        mid, low, high = output_levels(times, wave, START, pin)
        t_out = measure.crossing(times, wave, mid, becomes, START, pin)
        slews[pin] = measure.transition(times, wave, low, high, becomes, START, pin) * 1e9
        for source in switching:
            t_in = measure.crossing(times, waves[source.lower()],
                                    input_levels(levels, source, vdd)[0], after[source], 0.0,
                                    source)
            delays[(source, pin)] = (t_out - t_in) * 1e9

    supply = [-i for i in waves["idd"]]
    energy = measure.switching_energy(times, supply, 0.0, times[-1], vdd, supply[0]) * 1e15
    capacitance = {}
    for pin in switching:
        current = [-i for i in waves[f"i_{pin.lower()}"]]
        capacitance[pin] = measure.charge_over_swing(times, current, 0.0, times[-1], SWING,
                                                     current[0]) * 1e15
    return Point(delays, slews, energy, capacitance)


# ----------------------------------------------------------------------------------------------
# a whole cell at one corner
# ----------------------------------------------------------------------------------------------
def worst(tables):
    # entry by entry, the largest of several tables
    if not tables:
        raise CharacteriseError("no table to take the worst of")
    return [[max(t[i][j] for t in tables) for j in range(len(tables[0][0]))]
            for i in range(len(tables[0]))]


def mean_table(tables):
    return [[sum(t[i][j] for t in tables) / len(tables) for j in range(len(tables[0][0]))]
            for i in range(len(tables[0]))]


def logic_cell(cell, ports, entry, corner, netlists, folder, logic, jobs, lef=LEF):
    _, vdd, _ = CORNERS[corner]
    levels = entry.get("levels", {})
    folder = Path(folder)
    ops = static_run(cell, ports, entry, corner, netlists, folder / "op", logic)
    start = {state: nodes for state, _, nodes, _ in ops}
    bias_pins = [p for p in ports if p not in ("VDD", "VSS")
                 and p not in [q for pair in logic.pairs for q in pair]
                 and p not in logic.functions]

    work = edges(logic)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        capacitance_job = pool.submit(pin_capacitance, cell, ports, entry, corner, netlists,
                                      folder / "pins", bias_pins, start[states(logic)[0]], (),
                                      logic, states(logic)[0])
        files = list(pool.map(lambda k: edge_run(cell, ports, entry, corner, netlists,
                                                 folder / f"edge{k}", logic, work[k],
                                                 start[work[k].before]),
                              range(len(work))))
        bias_capacitance = capacitance_job.result()

    # points of every edge
    grids = []
    for edge, grid in zip(work, files):
        grids.append([[measure_point(path, logic, edge, vdd, slew, load, levels)
                       for path, load in zip(row, LOADS)] for row, slew in zip(grid, SLEWS)])

    pins = []
    inputs = [p for pair in logic.pairs for p in pair]
    for pin in inputs:
        values = [point.capacitance[pin] for edge, grid in zip(work, grids) for row in grid
                  for point in row if pin in point.capacitance]
        pins.append(lib.Pin(pin, "input", capacitance=sum(values) / len(values)))
    for pin in bias_pins:
        pins.append(lib.Pin(pin, "input", capacitance=bias_capacitance[pin]))

    for pin, function in logic.functions.items():
        output = lib.Pin(pin, "output", function=function)
        for related in inputs:
            pair = next(k for k, p in enumerate(logic.pairs) if related in p)
            for side in sides(logic, pair):
                arc = side_arc(logic, work, grids, related, pin, pair, side)
                if arc is not None:
                    output.timing.append(arc)

            # the edge's energy is shared by the outputs that switch in it
            energies = {"rise_power": [], "fall_power": []}
            for edge, grid in zip(work, grids):
                if edge.pair != pair or (related, pin) not in grid[0][0].delays:
                    continue
                kind = "rise_power" if evaluate(function, pin_values(logic, edge.after)) \
                    else "fall_power"
                share = len(grid[0][0].slews)
                energies[kind].append([[p.energy / share for p in row] for row in grid])
            if all(energies.values()):
                output.power.append(lib.Power(related, {k: mean_table(v)
                                                        for k, v in energies.items()}))
        pins.append(output)

    leakage = [(when_text(logic, state), power * 1e9) for state, power, _, _ in ops]
    total = sum(value for _, value in leakage) / len(leakage)
    return lib.Cell(cell, cell_area(cell, lef), total, leakage, pins)


def sides(logic, pair):
    # every state of the pairs other than `pair`, as {pair index: level}
    others = [k for k in range(len(logic.pairs)) if k != pair]
    return [dict(zip(others, levels))
            for levels in itertools.product((False, True), repeat=len(others))]


def side_arc(logic, work, grids, related, pin, pair, side):
    # one timing arc of related to pin with the other pairs held at side
    function = logic.functions[pin]
    tables, senses = {}, set()
    for becomes, delay_kind, slew_kind in ((True, "cell_rise", "rise_transition"),
                                           (False, "cell_fall", "fall_transition")):
        delays, slews = [], []
        for edge, grid in zip(work, grids):
            if edge.pair != pair or any(edge.before[k] != v for k, v in side.items()):
                continue
            after = pin_values(logic, edge.after)
            if evaluate(function, after) != becomes or (related, pin) not in grid[0][0].delays:
                continue
            senses.add(after[related] == becomes)
            delays.append([[p.delays[(related, pin)] for p in row] for row in grid])
            slews.append([[p.slews[pin] for p in row] for row in grid])
        if not delays:
            return None
        tables[delay_kind] = worst(delays)
        tables[slew_kind] = worst(slews)
    if len(senses) != 1:
        raise CharacteriseError(f"{related} to {pin} is not unate with the other inputs held")
    sense_name = "positive_unate" if senses == {True} else "negative_unate"
    return lib.Timing(related, sense_name, tables, side_when(logic, side))


def side_when(logic, side):
    # Liberty's when of the other pairs, None for a cell of one pair
    return " & ".join(f"{'' if level else '!'}{logic.pairs[k][0]} & "
                      f"{'!' if level else ''}{logic.pairs[k][1]}"
                      for k, level in side.items()) or None


def when_text(logic, state):
    values = pin_values(logic, state)
    return " & ".join(p if values[p] else f"!{p}" for pair in logic.pairs for p in pair)


def plain_cell(cell, ports, entry, corner, netlists, folder, lef=LEF):
    # a cell with no logic (the bias cell): pins, area, leakage and input capacitance
    if "IREF" not in ports:
        raise CharacteriseError(f"{cell} has no logic and no IREF pin")
    folder = Path(folder)
    ops = static_run(cell, ports, entry, corner, netlists, folder / "op", None,
                     [f"iref_src vdd iref {IREF:.3e}"], ["iref"])
    _, power, nodes, probed = ops[0]

    # IREF held at its own operating voltage, so that the probe sees the cell alone
    inputs = [p for p in ports if p not in ("VDD", "VSS", "VBN", "VBP")]
    capacitance = pin_capacitance(cell, ports, entry, corner, netlists, folder / "pins", inputs,
                                  nodes, [f"viref_src iref 0 {probed['iref']:.6f}"])
    pins = [lib.Pin(p, "input", capacitance=capacitance[p]) for p in inputs]
    pins += [lib.Pin(p, "output") for p in ports if p in ("VBN", "VBP")]
    return lib.Cell(cell, cell_area(cell, lef), power * 1e9, [], pins)


# ----------------------------------------------------------------------------------------------
# latches: clock arcs, setup and hold
# ----------------------------------------------------------------------------------------------
def clock_stop(slew, load):
    return CLOCK_EDGE + slew * 1e-9 / 0.6 + SETTLE_LATCH + SETTLE_FF * load


def constraint_stop(offset, data_slew, clock_slew, load=CONSTRAINT_LOAD):
    # offset in ns: the later of the two edges, then time to settle
    later = max(CLOSE + abs(offset) * 1e-9 + data_slew * 1e-9 / 1.2,
                CLOSE + clock_slew * 1e-9 / 1.2)
    return later + SETTLE_LATCH + SETTLE_FF * load


def centred(low, high, rising, slew, middle):
    # a straight ramp whose 20 % to 80 % time is slew and whose midpoint lies at middle
    full = slew / 0.6
    first, second = (low, high) if rising else (high, low)
    return [(0.0, first), (middle - full / 2, first), (middle + full / 2, second),
            (1.0, second)]


def latch_sources(latch, levels, vdd, old):
    # sources of the data and clock pairs, transparent with the data at old, and the loads
    lines = []
    for pin in latch.data + latch.clock:
        low, high = (level(x, vdd) for x in levels[pin])
        on = old if pin == latch.data[0] else not old if pin == latch.data[1] else \
            pin == latch.clock[0]
        value = high if on else low
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {value:.6f} 1 {value:.6f})")
    for pin in latch.outputs:
        lines.append(f"cload_{pin.lower()} {pin.lower()} 0 1f")
    return lines


def pair_waves(pair, levels, vdd, points):
    # pwl of both pins of a pair from the true pin's (time, high) steps
    waves = {}
    for k, pin in enumerate(pair):
        low, high = (level(x, vdd) for x in levels[pin])
        steps = []
        for t, up in points:
            steps.append((t, high if up != bool(k) else low))
        waves[pin] = steps
    return waves


def latch_vectors(latch):
    pins = list(latch.data + latch.clock) + list(latch.outputs)
    vectors = [f"v({p.lower()})" for p in pins] + ["i(vdd_dut)"] + \
        [f"i(v{p.lower()})" for p in latch.clock]
    names = [p.lower() for p in pins] + ["idd"] + [f"i_{p.lower()}" for p in latch.clock]
    return " ".join(vectors), names


def clock_run(cell, ports, entry, corner, netlists, folder, latch, new, nodes):
    # the latch closes on the old data, the data moves to new, and the clock edge under test
    # opens it again, at every point of the grid
    _, vdd, _ = CORNERS[corner]
    levels = entry.get("levels", {})
    lines = header(corner, f"{cell}, {latch.clock[0]} rising with {latch.data[0]}={int(new)}")
    lines += bench(cell, ports, entry, corner, netlists)
    lines += latch_sources(latch, levels, vdd, not new)
    lines += nodes + [OPTIONS, ".control", f"stop after {MAX_POINTS}"]
    fast = FAST * 1e-9 / 0.6
    data = pair_waves(latch.data, levels, vdd,
                      [(0.0, not new), (DATA_MOVE, not new), (DATA_MOVE + fast, new), (1.0, new)])
    for pin, points in data.items():
        lines.append(f"alter @v{pin.lower()}[pwl] = {pwl(points)}")
    vectors, _ = latch_vectors(latch)
    for i, slew in enumerate(SLEWS):
        full = slew * 1e-9 / 0.6
        clock = pair_waves(latch.clock, levels, vdd,
                           [(0.0, True), (CLOCK_FALL, True), (CLOCK_FALL + fast, False),
                            (CLOCK_EDGE, False), (CLOCK_EDGE + full, True), (1.0, True)])
        for pin, points in clock.items():
            lines.append(f"alter @v{pin.lower()}[pwl] = {pwl(points)}")
        for j, load in enumerate(LOADS):
            for pin in latch.outputs:
                lines.append(f"alter cload_{pin.lower()} = {load * 1e-15:.4e}")
            lines += [f"tran {STEP:.3e} {clock_stop(slew, load):.6e} 0 {MAX_STEP:.3e}",
                      f"wrdata point_{i}_{j}.txt {vectors}",
                      "destroy all"]
    lines += ["quit", ".endc", ".end"]
    simulate("\n".join(lines) + "\n", folder, "clock")
    return [[Path(folder) / f"point_{i}_{j}.txt" for j in range(len(LOADS))]
            for i in range(len(SLEWS))]


def settled(path, times, waves, pins):
    for pin in pins:
        wave = waves[pin.lower()]
        end = measure.value_at(times, wave, times[-1])
        if abs(end - measure.value_at(times, wave, times[-1] - TAIL)) > QUIET:
            return False
    return True


def measure_clock_point(path, latch, new, vdd, slew, load, levels):
    _, names = latch_vectors(latch)
    times, waves = measure.read_columns(path, names, stop=clock_stop(slew, load))
    if not settled(path, times, waves, latch.outputs):
        raise CharacteriseError(f"{path.name}: an output has not settled by"
                                f" {times[-1] * 1e9:.2f} ns")

    delays, slews = {}, {}
    for pin, follows in latch.outputs.items():
        becomes = new if follows else not new
        wave = waves[pin.lower()]

        # the latch must hold its old value until the clock opens it
        held = measure.value_at(times, wave, CLOCK_EDGE)
        if (held > vdd - 0.5 * SWING) == becomes:
            raise CharacteriseError(f"{path.name}: {pin} did not hold its old value while"
                                    f" {latch.clock[0]} was low")
        mid, low, high = output_levels(times, wave, CLOCK_EDGE, pin)
        t_out = measure.crossing(times, wave, mid, becomes, CLOCK_EDGE, pin)
        slews[pin] = measure.transition(times, wave, low, high, becomes, CLOCK_EDGE, pin) * 1e9
        t_in = measure.crossing(times, waves[latch.clock[0].lower()],
                                input_levels(levels, latch.clock[0], vdd)[0], True, CLOCK_EDGE,
                                latch.clock[0])
        delays[(latch.clock[0], pin)] = (t_out - t_in) * 1e9

    supply = [-i for i in waves["idd"]]
    still = measure.value_at(times, supply, CLOCK_EDGE)
    energy = measure.switching_energy(times, supply, CLOCK_EDGE, times[-1], vdd, still) * 1e15
    capacitance = {}
    for pin in latch.clock:
        current = [-i for i in waves[f"i_{pin.lower()}"]]
        still = measure.value_at(times, current, CLOCK_EDGE)
        capacitance[pin] = measure.charge_over_swing(times, current, CLOCK_EDGE, times[-1],
                                                     SWING, still) * 1e15
    return Point(delays, slews, energy, capacitance)


def constraint_run(cell, ports, entry, corner, netlists, folder, latch, kind, new, data_slew,
                   clock_slew, offset, nodes):
    # one setup or hold trial: the data moves from old to new `offset` ns before (setup) or
    # after (hold) the clock's midpoint, as the latch closes
    _, vdd, _ = CORNERS[corner]
    levels = entry.get("levels", {})
    middle = CLOSE - offset * 1e-9 if kind == "setup" else CLOSE + offset * 1e-9
    lines = header(corner, f"{cell}, {kind} of {latch.data[0]}={int(new)} at {offset:.4f} ns")
    lines += bench(cell, ports, entry, corner, netlists)
    lines += latch_sources(latch, levels, vdd, not new)
    lines += nodes + [OPTIONS, ".control", f"stop after {MAX_POINTS}"]
    for k, pin in enumerate(latch.data):
        low, high = (level(x, vdd) for x in levels[pin])
        rises = new != bool(k)
        lines.append(f"alter @v{pin.lower()}[pwl] = "
                     + pwl(centred(low, high, rises, data_slew * 1e-9, middle)))
    for k, pin in enumerate(latch.clock):
        low, high = (level(x, vdd) for x in levels[pin])
        lines.append(f"alter @v{pin.lower()}[pwl] = "
                     + pwl(centred(low, high, bool(k), clock_slew * 1e-9, CLOSE)))
    for pin in latch.outputs:
        lines.append(f"alter cload_{pin.lower()} = {CONSTRAINT_LOAD * 1e-15:.4e}")
    vectors, _ = latch_vectors(latch)
    stop = constraint_stop(offset, data_slew, clock_slew)
    lines += [f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}", f"wrdata trial.txt {vectors}",
              "quit", ".endc", ".end"]
    simulate("\n".join(lines) + "\n", folder, "constraint")
    return Path(folder) / "trial.txt"


@dataclass
class Trial:
    kind: str                    # setup or hold
    offset: float                # ns
    settled: bool
    ends: dict                   # output pin: True if it ends on its new value's side
    delays: dict                 # output pin: data midpoint to output midpoint, s, or None
    excursion: dict              # output pin: greatest departure from its first value, V


def read_trial(path, latch, kind, new, vdd, offset, data_slew, clock_slew):
    # the figures of one setup or hold trial that its pass criterion needs
    _, names = latch_vectors(latch)
    times, waves = measure.read_columns(path, names,
                                        stop=constraint_stop(offset, data_slew, clock_slew))
    mid = vdd - 0.5 * SWING
    middle = CLOSE - offset * 1e-9 if kind == "setup" else CLOSE + offset * 1e-9
    t_data = measure.crossing(times, waves[latch.data[0].lower()], mid, new, 0.0, latch.data[0])
    if abs(t_data - middle) > 2 * STEP:
        raise CharacteriseError(f"{path.name}: the data crosses its midpoint at"
                                f" {t_data * 1e12:.1f} ps, not at {middle * 1e12:.1f} ps")
    ends, delays, excursion = {}, {}, {}
    for pin, follows in latch.outputs.items():
        becomes = new if follows else not new
        wave = waves[pin.lower()]
        ends[pin] = (wave[-1] > mid) == becomes
        try:
            delays[pin] = measure.crossing(times, wave, mid, becomes, 0.0, pin) - t_data
        except measure.MeasureError:
            delays[pin] = None
        excursion[pin] = max(abs(v - wave[0]) for v in wave)
    return Trial(kind, offset, settled(path, times, waves, latch.outputs), ends, delays,
                 excursion)


def trial_passes(trial, reference):
    # setup: every output ends on its new side within 10 % (or 2 ps) of the reference's
    # data-to-output delay; hold: every output ends on its old side and departs from its first
    # level by at most 10 % of the swing more than in the reference
    if not trial.settled:
        return False
    if trial.kind == "setup":
        for pin, delay in trial.delays.items():
            allowed = reference.delays[pin] + max(PUSH_OUT * abs(reference.delays[pin]),
                                                  PUSH_FLOOR)
            if not trial.ends[pin] or delay is None or delay > allowed:
                return False
        return True
    # The held level moves by about 25 mV as the data flips in the closed latch, since the
    # clock pair's 0.3 V does not steer the whole tail; the reference holds that shift.
    return all(not trial.ends[pin]
               and excursion <= reference.excursion[pin] + DISTURB * SWING
               for pin, excursion in trial.excursion.items())


def search(passes, low, high, steps):
    # least passing value by bisection over a fixed count of steps; a range that holds no
    # passing point, or whose low end passes already, leaves the limit undecided
    if steps < 1 or not low < high:
        raise CharacteriseError(f"search of {steps} steps over {low} to {high} is not valid")
    if not passes(high):
        raise CharacteriseError(f"no passing point up to {high:g} ns")
    if passes(low):
        raise CharacteriseError(f"it passes at {low:g} ns already, so the limit lies below the"
                                f" searched range")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def constraint(cell, ports, entry, corner, netlists, folder, latch, kind, new, data_slew,
               clock_slew, nodes):
    # setup or hold of one data edge at one pair of slews, in ns
    _, vdd, _ = CORNERS[corner]
    trials = {}

    def trial(offset):
        if offset not in trials:
            path = constraint_run(cell, ports, entry, corner, netlists,
                                  Path(folder) / f"step{len(trials)}", latch, kind, new,
                                  data_slew, clock_slew, offset, nodes)
            trials[offset] = read_trial(path, latch, kind, new, vdd, offset, data_slew,
                                        clock_slew)
        return trials[offset]

    low, high = SEARCH_RANGE
    reference = trial(high)
    if kind == "setup" and (not reference.settled or not all(reference.ends.values())
                            or None in reference.delays.values()):
        raise CharacteriseError(f"{cell}: the data does not reach the outputs {high:g} ns"
                                f" before the clock closes ({folder})")
    try:
        return search(lambda offset: trial_passes(trial(offset), reference), low, high,
                      SEARCH_STEPS)
    except CharacteriseError as error:
        raise CharacteriseError(f"{cell} {kind} of {latch.data[0]}={int(new)} at data slew"
                                f" {data_slew:g} ns, clock slew {clock_slew:g} ns: {error}"
                                ) from None


def latch_cell(cell, ports, entry, corner, netlists, folder, latch, jobs, lef=LEF):
    _, vdd, _ = CORNERS[corner]
    levels = entry.get("levels", {})
    folder = Path(folder)
    logic = latch.logic
    ops = static_run(cell, ports, entry, corner, netlists, folder / "op", logic)

    # only the transparent states have a single operating point
    start = {state[0]: nodes for state, _, nodes, _ in ops if state[1]}
    bias_pins = [p for p in ports if p not in ("VDD", "VSS")
                 and p not in latch.data + latch.clock and p not in latch.outputs]
    work = [Edge(0, (not rising, True), rising) for rising in (True, False)]
    searches = [(kind, new, i, j) for kind in ("setup", "hold") for new in (True, False)
                for i in range(len(CONSTRAINT_SLEWS)) for j in range(len(CONSTRAINT_SLEWS))]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        capacitance_job = pool.submit(pin_capacitance, cell, ports, entry, corner, netlists,
                                      folder / "pins", bias_pins, start[False], (), logic,
                                      (False, True))
        data_jobs = [pool.submit(edge_run, cell, ports, entry, corner, netlists,
                                 folder / f"data{k}", logic, edge, start[edge.before[0]],
                                 SETTLE_LATCH)
                     for k, edge in enumerate(work)]
        clock_jobs = [pool.submit(clock_run, cell, ports, entry, corner, netlists,
                                  folder / f"clock{int(new)}", latch, new, start[not new])
                      for new in (True, False)]
        search_jobs = [pool.submit(constraint, cell, ports, entry, corner, netlists,
                                   folder / f"{kind}{int(new)}_{i}_{j}", latch, kind, new,
                                   CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j], start[not new])
                       for kind, new, i, j in searches]
        bias_capacitance = capacitance_job.result()
        data_files = [job.result() for job in data_jobs]
        clock_files = [job.result() for job in clock_jobs]
        limits = {key: job.result() for key, job in zip(searches, search_jobs)}

    # transparent arcs from the data pair
    grids = [[[measure_point(path, logic, edge, vdd, slew, load, levels, SETTLE_LATCH)
               for path, load in zip(row, LOADS)] for row, slew in zip(grid, SLEWS)]
             for edge, grid in zip(work, data_files)]
    clock_grids = {new: [[measure_clock_point(path, latch, new, vdd, slew, load, levels)
                          for path, load in zip(row, LOADS)] for row, slew in zip(grid, SLEWS)]
                   for new, grid in zip((True, False), clock_files)}

    pins = []
    for pin in latch.data:
        values = [p.capacitance[pin] for grid in grids for row in grid for p in row]
        pins.append(lib.Pin(pin, "input", capacitance=sum(values) / len(values)))
    for pin in latch.clock:
        values = [p.capacitance[pin] for grid in clock_grids.values() for row in grid
                  for p in row]
        pins.append(lib.Pin(pin, "input", capacitance=sum(values) / len(values)))
    for pin in bias_pins:
        pins.append(lib.Pin(pin, "input", capacitance=bias_capacitance[pin]))

    # setup and hold of both data pins against the clock's closing edge
    for k, pin in enumerate(latch.data):
        for kind in ("setup", "hold"):
            tables = {}
            for name, rises in (("rise_constraint", True), ("fall_constraint", False)):
                new = rises != bool(k)
                tables[name] = [[limits[(kind, new, i, j)] for j in range(len(CONSTRAINT_SLEWS))]
                                for i in range(len(CONSTRAINT_SLEWS))]
            pins[k].timing.append(lib.Timing(latch.clock[0], None, tables,
                                             kind=f"{kind}_falling"))

    functions = {pin: "IQ" if follows else "IQN" for pin, follows in latch.outputs.items()}
    for pin, follows in latch.outputs.items():
        output = lib.Pin(pin, "output", function=functions[pin])
        for related in latch.data:
            arc = side_arc(logic, work, grids, related, pin, 0, {1: True})
            arc.when = None
            output.timing.append(arc)

        # the clock's edge: the output rises where the new data makes it rise
        tables = {}
        for new in (True, False):
            becomes = new if follows else not new
            grid = clock_grids[new]
            delay_kind, slew_kind = ("cell_rise", "rise_transition") if becomes else \
                ("cell_fall", "fall_transition")
            tables[delay_kind] = [[p.delays[(latch.clock[0], pin)] for p in row] for row in grid]
            tables[slew_kind] = [[p.slews[pin] for p in row] for row in grid]
        output.timing.append(lib.Timing(latch.clock[0], "non_unate", tables, kind="rising_edge"))

        # each edge's energy is shared by the two outputs that switch in it
        for related, source in ((latch.data[0], grids), (latch.clock[0], None)):
            energies = {"rise_power": [], "fall_power": []}
            for new in (True, False):
                becomes = new if follows else not new
                grid = clock_grids[new] if source is None else \
                    source[[e.rising for e in work].index(new)]
                energies["rise_power" if becomes else "fall_power"].append(
                    [[p.energy / len(latch.outputs) for p in row] for row in grid])
            output.power.append(lib.Power(related, {k: mean_table(v)
                                                    for k, v in energies.items()}))
        pins.append(output)

    leakage = [(when_text(logic, state), power * 1e9) for state, power, _, _ in ops]
    total = sum(value for _, value in leakage) / len(leakage)
    return lib.Cell(cell, cell_area(cell, lef), total, leakage, pins,
                    latch=lib.Latch(latch.clock[0], latch.data[0]))


# ----------------------------------------------------------------------------------------------
# library
# ----------------------------------------------------------------------------------------------
def netlist_paths(cells, source, extracted=EXTRACTED, schematic=SCHEMATIC):
    # the extracted netlists of signoff extract, or the schematics for a trial
    if source == "extracted":
        return {c: Path(extracted) / f"{c}.spice" for c in cells}
    if source == "schematic":
        return {c: Path(schematic) / c / f"{c}.spice" for c in cells}
    raise CharacteriseError(f"unknown netlist source '{source}'")


def characterise(corner, out, work, jobs=1, config=CONFIG, extracted=EXTRACTED, source="extracted",
                 only=None, lef=LEF):
    if corner not in CORNERS:
        raise CharacteriseError(f"unknown corner '{corner}'")
    model, vdd, temp = CORNERS[corner]
    cells, entries = read_config(config)
    chosen = list(only) if only else list(cells)
    for cell in chosen:
        if cell not in cells and cell not in entries:
            raise CharacteriseError(f"{cell} is neither a library cell nor a [[cell]] entry")
    paths = netlist_paths(list(dict.fromkeys(list(cells) + chosen)), source, extracted)
    for netlist in paths.values():
        if not netlist.is_file():
            raise CharacteriseError(f"netlist {netlist} is missing"
                                    + ("; run make extract" if source == "extracted" else ""))
    netlists = list(paths.values())
    library = lib.Library(f"mcml_{corner}", model.split("_")[-1], vdd, temp, SLEWS,
                          LOADS, GENERATOR if source == "extracted" else TRIAL)
    work = Path(work) / corner
    if work.exists():
        shutil.rmtree(work)
    for cell in chosen:
        entry = entries.get(cell, {})
        ports = subckt_ports(paths[cell], cell)
        if cell in LOGIC:
            library.cells.append(logic_cell(cell, ports, entry, corner, netlists, work / cell,
                                            LOGIC[cell], jobs, lef))
        elif cell in LATCHES:
            library.constraint_slews = CONSTRAINT_SLEWS
            library.cells.append(latch_cell(cell, ports, entry, corner, netlists, work / cell,
                                            LATCHES[cell], jobs, lef))
        elif "bench" in entry:
            library.cells.append(plain_cell(cell, ports, entry, corner, netlists, work / cell,
                                            lef))
        else:
            raise CharacteriseError(f"{cell} has neither logic nor a bench to stand in")
    lib.write(library, out)
    return library


def run_times():
    # ngspice seconds and runs of each kind of deck
    with RUN_LOCK:
        return dict(RUN_SECONDS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mcml.characterise")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default=str(ROOT / "build/characterise"))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--netlist", choices=("extracted", "schematic"), default="extracted")
    parser.add_argument("--cell", action="append", help="these cells only (default: the library)")
    parser.add_argument("--lef", default=str(LEF), help="folder of the LEF files (cell area)")
    args = parser.parse_args(argv)
    begin = time.perf_counter()
    try:
        characterise(args.corner, args.out, args.work, max(1, args.jobs), source=args.netlist,
                     only=args.cell, lef=Path(args.lef))
    except CheckError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for label, (seconds, runs) in sorted(run_times().items()):
        print(f"characterise: {label} decks: {runs} ngspice runs, {seconds:.1f} core-seconds")
    print(f"characterise: wrote {args.out} in {time.perf_counter() - begin:.1f} s of wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
