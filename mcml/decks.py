# ----------------------------------------------------------------------------------------------
# decks.py  ngspice decks and runs of the characteriser
# ----------------------------------------------------------------------------------------------
import re
import threading
import time
from pathlib import Path

from .gates import CharacteriseError, describe, pin_values, states
from .ngspice import CORNERS, MODELS
from .ngspice import simulate as run_ngspice
from .ngspice import parse

SWING     = 0.3                                   # stated MCML swing below VDD
SLEWS     = (0.01, 0.04, 0.08, 0.16, 0.32)         # ns, 20 % to 80 % of the swing
LOADS     = (0.5, 1.0, 2.5, 5.0, 10.0)             # fF on each output of a pair
START     = 0.1e-9                                # input ramps start here
SETTLE    = 2.0e-9                                # run on after the ramp ends
SETTLE_FF = 0.3e-9                                # and this much more for each fF of load
STEP      = 10e-12                                # print step of every transient
MAX_STEP  = 50e-12                                # largest internal time step
QUIET     = 0.5e-3                                # settled: last 0.3 ns within 0.5 mV
MOVED     = 0.05                                  # least swing of an output that switches
TAIL      = 0.3e-9
AC_HZ     = 10e6                                  # frequency of the pin capacitance runs
MAX_POINTS = 100000
# trtol=1 (against ngspice's 7) keeps the solver's own step short through every edge, and MAX_STEP
# then bounds only the settled tail
OPTIONS   = (".option klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-17 vntol=1e-6"
             " trtol=1")
AC_OPTIONS = ".option reltol=1e-4 abstol=1e-12 vntol=1e-6"     # KLU fails ac with rppd

# latches
CONSTRAINT_SLEWS = (0.01, 0.08, 0.32)             # ns, data and clock slews of setup and hold
CONSTRAINT_LOAD  = 2.5                            # fF on each output while setup and hold run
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


def simulate(text, folder, label=("other", "other")):
    # label: (cell, kind of deck)
    begin = time.perf_counter()
    try:
        return run_ngspice(text, folder)
    finally:
        with RUN_LOCK:
            spent, count = RUN_SECONDS.get(label, (0.0, 0))
            RUN_SECONDS[label] = (spent + time.perf_counter() - begin, count + 1)


# ----------------------------------------------------------------------------------------------
# levels and sources
# ----------------------------------------------------------------------------------------------
def level(text, vdd):
    # "vdd - 0.3" or a number
    match = re.fullmatch(r"\s*vdd\s*(?:-\s*([0-9.]+))?\s*", str(text))
    if match:
        return vdd - float(match.group(1) or 0)
    try:
        return float(text)
    except ValueError:
        raise CharacteriseError(f"cannot read level '{text}'") from None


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


def tran(stop):
    return f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}"


def pwl(points):
    return "[ " + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + " ]"


def ramp(low, high, rising, slew):
    # a straight ramp whose 20 % to 80 % time is slew
    full = slew / 0.6
    first, second = (low, high) if rising else (high, low)
    return [(0.0, first), (START, first), (START + full, second), (1.0, second)]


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
    output = simulate("\n".join(lines) + "\n", folder, (cell, "op"))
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
    output = simulate("\n".join(lines) + "\n", folder, (cell, "pins"))
    values = parse(output, [f"cap_{p.lower()}" for p in pins])
    return {p: values[f"cap_{p.lower()}"] for p in pins}


# ----------------------------------------------------------------------------------------------
# transients of one edge over the whole grid
# ----------------------------------------------------------------------------------------------
def grid_run(lines, folder, label):
    # the deck's transients of every grid point, each written to point_I_J.txt
    lines = lines + ["quit", ".endc", ".end"]
    simulate("\n".join(lines) + "\n", folder, label)
    return [[Path(folder) / f"point_{i}_{j}.txt" for j in range(len(LOADS))]
            for i in range(len(SLEWS))]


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
            lines += [tran(stop),
                      f"wrdata point_{i}_{j}.txt {vectors}",
                      "destroy all"]
    return grid_run(lines, folder, (cell, "edge"))


# ----------------------------------------------------------------------------------------------
# latches: clock arcs and setup and hold trials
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
            lines += [tran(clock_stop(slew, load)),
                      f"wrdata point_{i}_{j}.txt {vectors}",
                      "destroy all"]
    return grid_run(lines, folder, (cell, "clock"))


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
    lines += [tran(stop), f"wrdata trial.txt {vectors}",
              "quit", ".endc", ".end"]
    simulate("\n".join(lines) + "\n", folder, (cell, "constraint"))
    return Path(folder) / "trial.txt"


def run_times():
    # ngspice seconds and runs of each kind of deck
    with RUN_LOCK:
        return dict(RUN_SECONDS)
