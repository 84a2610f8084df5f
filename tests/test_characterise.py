# ----------------------------------------------------------------------------------------------
# test_characterise.py  arcs, tables and measurements of the characteriser
# ----------------------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from mcml import arccheck, constraints, decks, gates, points
from mcml import characterise as ch
from mcml import liberty as lib
from mcml.ngspice import IREF, CheckError

ROOT = Path(__file__).resolve().parent.parent
BUF = gates.LOGIC["mcml_buf_1"]
XOR = gates.Logic(pairs=(("A", "A_N"), ("B", "B_N")), functions={"Y": "A ^ B", "Y_N": "!(A ^ B)"})
LEVELS = {p: ["vdd - 0.3", "vdd"] for p in ("A", "A_N", "Y", "Y_N")}


# ----------------------------------------------------------------------------------------------
# functions and arcs
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("function, values, result", [
    ("A", {"A": True}, True),
    ("!A", {"A": True}, False),
    ("A & B", {"A": True, "B": False}, False),
    ("A | B", {"A": False, "B": True}, True),
    ("A ^ B", {"A": True, "B": True}, False),
    ("!(A ^ B)", {"A": True, "B": False}, False),
    ("A_N", {"A_N": False}, False),
])
def test_evaluate(function, values, result):
    assert gates.evaluate(function, values) is result


@pytest.mark.parametrize("function, message", [
    ("C", "pin 'C'"),
    ("A +", "cannot evaluate"),
    ("A & (", "cannot evaluate"),
    ("__import__", "pin '__import__'"),
])
def test_evaluate_refuses(function, message):
    with pytest.raises(gates.CharacteriseError, match=message):
        gates.evaluate(function, {"A": True})


def test_edges_of_one_and_two_pairs():
    assert [(e.pair, e.before, e.rising) for e in gates.edges(BUF)] == \
        [(0, (False,), True), (0, (True,), False)]
    xor = gates.edges(XOR)
    assert len(xor) == 8
    assert all(e.after[e.pair] != e.before[e.pair] for e in xor)
    assert all(e.after[1 - e.pair] == e.before[1 - e.pair] for e in xor)


def fake_grids(logic, work, base):
    # one 1 by 1 grid for each edge: delay base + 0.001 k, slew twice that
    grids = []
    for k, edge in enumerate(work):
        before, after = gates.pin_values(logic, edge.before), gates.pin_values(logic, edge.after)
        delays, slews = {}, {}
        for pin, function in logic.functions.items():
            if gates.evaluate(function, before) != gates.evaluate(function, after):
                slews[pin] = 2 * (base + 0.001 * k)
                for source in logic.pairs[edge.pair]:
                    delays[(source, pin)] = base + 0.001 * k
        grids.append([[points.Point(delays, slews, 0.0, {})]])
    return grids


def test_sides():
    assert gates.sides(BUF, 0) == [{}]
    assert gates.sides(XOR, 0) == [{1: False}, {1: True}]
    assert gates.sides(XOR, 1) == [{0: False}, {0: True}]


@pytest.mark.parametrize("related, pin, side, sense, when", [
    ("A", "Y", {}, "positive_unate", None),
    ("A_N", "Y", {}, "negative_unate", None),
    ("A", "Y_N", {}, "negative_unate", None),
])
def test_side_arc_of_the_buffer(related, pin, side, sense, when):
    work = gates.edges(BUF)
    arc = points.side_arc(BUF, work, fake_grids(BUF, work, 0.05), related, pin, 0, side)
    assert (arc.sense, arc.when) == (sense, when)


@pytest.mark.parametrize("related, pin, pair, side, sense, when", [
    ("A", "Y", 0, {1: False}, "positive_unate", "!B & B_N"),
    ("A", "Y", 0, {1: True}, "negative_unate", "B & !B_N"),
    ("A_N", "Y", 0, {1: False}, "negative_unate", "!B & B_N"),
    ("B", "Y", 1, {0: True}, "negative_unate", "A & !A_N"),
    ("B_N", "Y_N", 1, {0: False}, "positive_unate", "!A & A_N"),
])
def test_side_arc_of_the_xor(related, pin, pair, side, sense, when):
    work = gates.edges(XOR)
    arc = points.side_arc(XOR, work, fake_grids(XOR, work, 0.05), related, pin, pair, side)
    assert (arc.sense, arc.when) == (sense, when)


def test_side_arc_takes_its_own_edges():
    # rise and fall come from the two edges of that side state, not from the other side
    work = gates.edges(XOR)
    grids = fake_grids(XOR, work, 0.05)
    low = points.side_arc(XOR, work, grids, "A", "Y", 0, {1: False})
    high = points.side_arc(XOR, work, grids, "A", "Y", 0, {1: True})
    index = {(e.pair, e.before): k for k, e in enumerate(work)}
    assert low.tables["cell_rise"][0][0] == pytest.approx(0.05 + 0.001 * index[(0, (False, False))])
    assert low.tables["cell_fall"][0][0] == pytest.approx(0.05 + 0.001 * index[(0, (True, False))])
    assert high.tables["cell_rise"][0][0] == pytest.approx(0.05 + 0.001 * index[(0, (True, True))])
    assert high.tables["cell_fall"][0][0] == pytest.approx(0.05 + 0.001 * index[(0, (False, True))])


def test_side_arc_of_an_unrelated_pin():
    logic = gates.Logic(pairs=(("A", "A_N"), ("B", "B_N")), functions={"Y": "A"})
    work = gates.edges(logic)
    grids = fake_grids(logic, work, 0.05)
    assert points.side_arc(logic, work, grids, "B", "Y", 1, {0: True}) is None


def test_when_text():
    assert gates.when_text(BUF, (True,)) == "A & !A_N"
    assert gates.when_text(XOR, (False, True)) == "!A & A_N & B & !B_N"


# ----------------------------------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------------------------------
def test_worst_takes_each_entry_in_either_order():
    low = [[1.0, 5.0], [3.0, 2.0]]
    high = [[2.0, 4.0], [3.5, 1.0]]
    expected = [[2.0, 5.0], [3.5, 2.0]]
    assert points.worst([low, high]) == expected
    assert points.worst([high, low]) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(gates.CharacteriseError, match="no table"):
        points.worst([])


def test_mean_table():
    assert points.mean_table([[[1.0, -2.0]], [[3.0, 2.0]]]) == [[2.0, 0.0]]


# ----------------------------------------------------------------------------------------------
# levels, ramps and configuration
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [("vdd", 1.2), ("vdd - 0.3", 0.9), ("vdd-0.25", 0.95),
                                         ("0.7", 0.7), (0.5, 0.5)])
def test_level(text, value):
    assert decks.level(text, 1.2) == pytest.approx(value)


def test_level_garbled():
    with pytest.raises(gates.CharacteriseError, match="cannot read level"):
        decks.level("vdd * 2", 1.2)


@pytest.mark.parametrize("rising", [True, False])
def test_ramp_slew_is_its_20_to_80_percent_time(rising):
    points = decks.ramp(0.9, 1.2, rising, 40e-12)
    (t0, v0), (t1, v1) = points[1], points[2]
    at = [t0 + (t1 - t0) * s for s in (0.2, 0.8)]
    assert at[1] - at[0] == pytest.approx(40e-12)
    assert (v0, v1) == ((0.9, 1.2) if rising else (1.2, 0.9))
    assert t0 == decks.START


def test_subckt_ports(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* x\n.subckt other P Q\n.ends\n.subckt cell A Y VDD VSS\n.ends\n")
    assert ch.subckt_ports(netlist, "cell") == ["A", "Y", "VDD", "VSS"]
    with pytest.raises(gates.CharacteriseError, match="no subcircuit missing"):
        ch.subckt_ports(netlist, "missing")
    with pytest.raises(gates.CharacteriseError, match="make extract"):
        ch.subckt_ports(tmp_path / "none.spice", "cell")


def test_cell_area(tmp_path):
    (tmp_path / "cell.lef").write_text("MACRO cell\n  SIZE 12.960 BY 3.780 ;\nEND cell\n")
    assert ch.cell_area("cell", tmp_path) == pytest.approx(48.9888)
    (tmp_path / "bare.lef").write_text("MACRO bare\nEND bare\n")
    with pytest.raises(gates.CharacteriseError, match="no SIZE"):
        ch.cell_area("bare", tmp_path)
    with pytest.raises(gates.CharacteriseError, match="missing"):
        ch.cell_area("none", tmp_path)


def test_read_config(tmp_path):
    config = tmp_path / "lib.toml"
    config.write_text('[library]\ncells = ["a", "b"]\n[[cell]]\nname = "a"\nlegal = "x"\n')
    cells, entries = ch.read_config(config)
    assert cells == ["a", "b"] and entries["a"]["legal"] == "x"
    config.write_text('[library]\ncells = []\n')
    with pytest.raises(gates.CharacteriseError, match="names no library cells"):
        ch.read_config(config)
    with pytest.raises(gates.CharacteriseError, match="is missing"):
        ch.read_config(tmp_path / "none.toml")


def test_nodesets(tmp_path):
    path = tmp_path / "op.nodes"
    path.write_text("* Recorded at simulation time: 0\n.ic v(xdut.cs) = 0.5\n.ic v(y) = 1.1\n")
    assert decks.nodesets(path) == [".nodeset v(xdut.cs) = 0.5", ".nodeset v(y) = 1.1"]
    path.write_text("* nothing\n")
    with pytest.raises(gates.CharacteriseError, match="holds no node voltage"):
        decks.nodesets(path)
    with pytest.raises(gates.CharacteriseError, match="wrote no node voltages"):
        decks.nodesets(tmp_path / "none.nodes")


# ----------------------------------------------------------------------------------------------
# one grid point from a waveform file
# ----------------------------------------------------------------------------------------------
VDD, SLEW, LOAD = 1.2, 0.04, 2.5      # V, ns, fF
FULL = SLEW * 1e-9 / 0.6
DELAY, TAU = 30e-12, 25e-12           # output edge: start after the input's midpoint, RC
STATIC, BUMP = 20e-6, 1e-18           # supply current and the charge of its bump


def output(t, rising, delay=DELAY, tau=TAU, swing=0.3):
    # an RC edge between VDD - swing and VDD that starts `delay` after the input's midpoint
    start = decks.START + FULL / 2 + delay - tau * math.log(2)
    low, high = VDD - swing, VDD
    if t <= start:
        return low if rising else high
    settled = 1 - math.exp(-(t - start) / tau)
    return low + swing * settled if rising else high - swing * settled


def write_point(path, rising=True, delay=DELAY, stop=None, unsettled=False, tau=TAU, drift=0.0,
                swing=0.3):
    # drift: volts added to Y over the last TAIL of the run, in a straight line
    stop = stop if stop is not None else decks.stop_time(SLEW, LOAD)
    rows = []
    steps = int(round(stop / 1e-12))
    for n in range(steps + 1):
        t = n * 1e-12
        share = min(max((t - decks.START) / FULL, 0.0), 1.0)
        a = VDD - 0.3 + 0.3 * (share if rising else 1 - share)
        a_n = 2 * VDD - 0.3 - a
        y = output(t, rising, delay, tau, swing) + (10e-3 * t / stop if unsettled else 0.0)
        y += drift * min(max((t - stop + decks.TAIL) / decks.TAIL, 0.0), 1.0)
        y_n = 2 * VDD - swing - y
        idd = -(STATIC + (BUMP / 10e-12 if 200e-12 <= t < 210e-12 else 0.0))
        ia = -2.5e-15 * 0.3 / FULL if decks.START <= t < decks.START + FULL else 0.0
        values = [a, a_n, y, y_n, idd, ia if rising else -ia, -ia if rising else ia]
        rows.append(" ".join(f"{t:.6e} {v:.9e}" for v in values))
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("rising", [True, False])
def test_measure_point(tmp_path, rising):
    path = tmp_path / "point.txt"
    write_point(path, rising)
    edge = gates.Edge(0, (not rising,), rising)
    point = points.measure_point(path, BUF, edge, VDD, SLEW, LOAD, LEVELS)
    for source in ("A", "A_N"):
        assert point.delays[(source, "Y")] == pytest.approx(DELAY * 1e9, abs=2e-4)
        assert point.delays[(source, "Y_N")] == pytest.approx(DELAY * 1e9, abs=2e-4)
    assert point.slews["Y"] == pytest.approx(TAU * math.log(4) * 1e9, rel=0.02)
    assert point.energy == pytest.approx(VDD * BUMP * 1e15, rel=0.02)
    assert point.capacitance["A"] == pytest.approx(2.5, rel=0.02)


def test_measure_point_delay_is_not_swapped(tmp_path):
    # a later output gives a longer delay, so input and output are not taken the other way
    short, long = tmp_path / "short.txt", tmp_path / "long.txt"
    write_point(short, delay=20e-12)
    write_point(long, delay=60e-12)
    edge = gates.Edge(0, (False,), True)
    assert points.measure_point(short, BUF, edge, VDD, SLEW, LOAD, LEVELS).delays[("A", "Y")] < \
        points.measure_point(long, BUF, edge, VDD, SLEW, LOAD, LEVELS).delays[("A", "Y")]


def test_measure_point_unsettled(tmp_path):
    path = tmp_path / "point.txt"
    write_point(path, unsettled=True)
    with pytest.raises(gates.CharacteriseError, match="has not settled"):
        points.measure_point(path, BUF, gates.Edge(0, (False,), True), VDD, SLEW, LOAD, LEVELS)


@pytest.mark.parametrize("drift, settles", [
    (0.98 * decks.QUIET, True), (1.02 * decks.QUIET, False),
    (-0.98 * decks.QUIET, True), (-1.02 * decks.QUIET, False),
])
def test_measure_point_settling_limit(tmp_path, drift, settles):
    path = tmp_path / "point.txt"
    write_point(path, drift=drift)
    edge = gates.Edge(0, (False,), True)
    if settles:
        points.measure_point(path, BUF, edge, VDD, SLEW, LOAD, LEVELS)
    else:
        with pytest.raises(gates.CharacteriseError, match="Y has not settled by"):
            points.measure_point(path, BUF, edge, VDD, SLEW, LOAD, LEVELS)


@pytest.mark.parametrize("rising", [True, False])
def test_measure_point_in_the_latch_window(tmp_path, rising):
    # an output of 0.45 ns time constant settles within the latch's window but not a logic cell's
    edge = gates.Edge(0, (not rising,), rising)
    latch, logic = tmp_path / "latch.txt", tmp_path / "logic.txt"
    slow = {"delay": 400e-12, "tau": 450e-12}
    write_point(latch, rising, stop=decks.stop_time(SLEW, LOAD, decks.SETTLE_LATCH), **slow)
    write_point(logic, rising, **slow)
    points.measure_point(latch, BUF, edge, VDD, SLEW, LOAD, LEVELS, decks.SETTLE_LATCH)
    with pytest.raises(gates.CharacteriseError, match="has not settled"):
        points.measure_point(logic, BUF, edge, VDD, SLEW, LOAD, LEVELS)


def test_latch_window_is_the_longer():
    # the data, clock and constraint decks of the latch all run on SETTLE_LATCH after their edge
    assert decks.SETTLE_LATCH > decks.SETTLE
    latch = decks.stop_time(SLEW, LOAD, decks.SETTLE_LATCH)
    assert latch - decks.stop_time(SLEW, LOAD) == pytest.approx(decks.SETTLE_LATCH - decks.SETTLE)
    assert decks.clock_stop(SLEW, LOAD) - decks.CLOCK_EDGE == pytest.approx(latch - decks.START)
    later = decks.CLOSE + 0.2e-9 + SLEW * 1e-9 / 1.2
    assert decks.constraint_stop(0.2, SLEW, SLEW, LOAD) - later == \
        pytest.approx(decks.SETTLE_LATCH + decks.SETTLE_FF * LOAD)


def test_measure_point_output_never_moves(tmp_path):
    path = tmp_path / "point.txt"
    write_point(path, delay=10e-9)
    with pytest.raises(CheckError, match="Y moves by 0.00 mV only"):
        points.measure_point(path, BUF, gates.Edge(0, (False,), True), VDD, SLEW, LOAD, LEVELS)


@pytest.mark.parametrize("moved, fails", [(1.02 * decks.MOVED, False), (0.98 * decks.MOVED, True)],
                         ids=["just enough", "just short"])
def test_output_levels_least_swing(moved, fails):
    times = [0.0, 1e-10, 2e-10, 3e-10]
    wave = [1.2, 1.2, 1.2 - moved, 1.2 - moved]
    if fails:
        with pytest.raises(gates.CharacteriseError, match="moves by"):
            points.output_levels(times, wave, 1e-10, "Y")
    else:
        mid, low, high = points.output_levels(times, wave, 1e-10, "Y")
        assert mid == pytest.approx(1.2 - moved / 2)
        assert (low, high) == pytest.approx((1.2 - 0.8 * moved, 1.2 - 0.2 * moved))


@pytest.mark.parametrize("rising", [True, False])
def test_output_levels_are_its_own(rising):
    # an output that ends 20 mV short of the stated swing is measured on the levels it reached
    times = [0.0, 1e-10, 2e-10, 3e-10]
    wave = [0.92, 0.92, 1.2, 1.2] if rising else [1.2, 1.2, 0.92, 0.92]
    mid, low, high = points.output_levels(times, wave, 1e-10, "Y")
    assert mid == pytest.approx(1.06)
    assert (low, high) == pytest.approx((0.976, 1.144))


def test_input_levels_are_the_stated_ones():
    assert points.input_levels({"A": ["vdd - 0.25", "vdd"]}, "A", 1.08) == \
        pytest.approx((0.955, 0.88, 1.03))


def test_measure_point_on_its_own_swing(tmp_path):
    # Y settles 10 mV beyond the stated swing: the delay is taken at the midpoint of the levels
    # it reached, and the RC edge's 20 % to 80 % time is still tau ln 4
    path = tmp_path / "point.txt"
    write_point(path, swing=0.31)
    point = points.measure_point(path, BUF, gates.Edge(0, (False,), True), VDD, SLEW, LOAD, LEVELS)
    assert point.delays[("A", "Y")] == pytest.approx(DELAY * 1e9, abs=2e-4)
    assert point.slews["Y"] == pytest.approx(TAU * math.log(4) * 1e9, rel=0.02)


@pytest.mark.parametrize("damage, message", [
    ("missing", "is missing"),
    ("empty", "holds no waveform"),
    ("truncated", "ends at"),
    ("garbled", "garbled line"),
])
def test_measure_point_bad_file(tmp_path, damage, message):
    path = tmp_path / "point.txt"
    write_point(path)
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "truncated":
        path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    else:
        lines[10] = lines[10].replace("e", "x", 3)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CheckError, match=message):
        points.measure_point(path, BUF, gates.Edge(0, (False,), True), VDD, SLEW, LOAD, LEVELS)


# ----------------------------------------------------------------------------------------------
# the committed tables against hand values
# ----------------------------------------------------------------------------------------------
def cell_leakage(path, cell):
    text = path.read_text()
    body = text[text.index(f"cell ({cell})"):]
    return float(body.split("cell_leakage_power :")[1].split(";")[0])


@pytest.mark.parametrize("corner, vdd", [("typ_1p20V_25C", 1.20), ("slow_1p08V_125C", 1.08)])
def test_leakage_against_vdd_times_tail(corner, vdd):
    # a constant-current cell burns VDD times its tail, which mirrors IREF 1:1
    leakage = cell_leakage(ROOT / f"lib/mcml_{corner}.lib", "mcml_buf_1") * 1e-9
    assert leakage == pytest.approx(vdd * IREF, rel=0.15)


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_committed_tables(corner):
    cells = lib.read_tables(ROOT / f"lib/mcml_{corner}.lib")
    arcs = cells["mcml_buf_1"]
    assert set(arcs) == {("A", "Y"), ("A_N", "Y"), ("A", "Y_N"), ("A_N", "Y_N")}
    for arc in arcs.values():
        rows = arc["cell_rise"][2]
        assert len(rows) == 5 and all(len(r) == 5 for r in rows)
        # delay grows with load at every slew
        assert all(r == sorted(r) for r in rows)


# ----------------------------------------------------------------------------------------------
# the own arc check
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("table, measured, result", [
    (0.100, 0.1049, True), (0.100, 0.1051, False), (0.100, 0.0951, True), (0.100, 0.0949, False),
    (0.020, 0.0219, True), (0.020, 0.0221, False), (0.020, 0.0181, True), (0.020, 0.0179, False),
])
def test_agrees(table, measured, result):
    assert arccheck.agrees(table, measured) is result


THRESHOLDS = ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
              "slew_upper_threshold_pct")


def threshold_lines(values, fall=None):
    lines = []
    for edge in ("rise", "fall"):
        for key, value in zip(THRESHOLDS, fall if edge == "fall" and fall else values):
            lines.append(f"  {key}_{edge} : {value};")
    return "library (a) {\n" + "\n".join(lines) + "\n}\n"


def test_thresholds(tmp_path):
    path = tmp_path / "a.lib"
    path.write_text(threshold_lines((50, 50, 20, 80)))
    assert arccheck.thresholds(path) == {"input": 0.5, "output": 0.5, "low": 0.2, "high": 0.8}


@pytest.mark.parametrize("values, fall, message", [
    ((50, 50, 20, 80), (50, 50, 30, 70), "slew_lower_threshold_pct differs"),
    ((50, 50, 80, 20), None, "not in order"),
    ((50, 50, 0, 80), None, "not in order"),
    ((50, 50, 20, 100), None, "not in order"),
], ids=["rise and fall differ", "swapped", "bottom", "top"])
def test_thresholds_refused(tmp_path, values, fall, message):
    path = tmp_path / "a.lib"
    path.write_text(threshold_lines(values, fall))
    with pytest.raises(arccheck.ArcError, match=message):
        arccheck.thresholds(path)


def test_thresholds_missing(tmp_path):
    path = tmp_path / "a.lib"
    path.write_text(threshold_lines((50, 50, 20, 80)).replace("  input_threshold_pct_fall : 50;\n",
                                                              ""))
    with pytest.raises(arccheck.ArcError, match="no input_threshold_pct_fall"):
        arccheck.thresholds(path)


def power_arcs(rise, fall, related=("A", "A_N")):
    # 1 by 1 energy tables of Y from every related pin, and those of Y_N the other way round,
    # since Y_N falls in the edge in which Y rises
    table = ([0.01], [0.5], [[rise]])
    other = ([0.01], [0.5], [[fall]])
    return {(source, pin): {"rise_power": up, "fall_power": down}
            for source in related for pin, up, down in (("Y", table, other),
                                                        ("Y_N", other, table))}


@pytest.mark.parametrize("total, static, failures", [
    (1.0, 1.0, 0), (1.099, 1.0, 0), (1.101, 1.0, 1), (0.901, 0.901, 0), (0.899, 0.899, 1),
    (2.0, 2.0, 1)],
    ids=["tail", "just inside 10 %", "just past", "low just inside", "low just past", "twice"])
def test_edge_energy_against_the_tail(total, static, failures):
    # supply energies as shares of VDD IREF T
    slews, loads = [0.01], [0.5]
    hand = 1.2 * IREF * decks.stop_time(slews[0], loads[0]) * 1e15
    values = {"energy0": total * hand, "static0": static * hand}
    found = arccheck.edge_energies("mcml_buf_1", BUF, gates.Edge(0, (False,), True), values, 0, 0,
                                   0, slews, loads, 1.2, {})
    assert len(found) == failures


@pytest.mark.parametrize("settle, failures", [(decks.SETTLE_LATCH, 0), (decks.SETTLE, 1)],
                         ids=["latch window", "logic window"])
def test_edge_energy_in_the_latch_window(settle, failures):
    # supply energy of a latch deck's window, judged over that window and over a logic cell's
    slews, loads = [0.01], [0.5]
    hand = 1.2 * IREF * decks.stop_time(slews[0], loads[0], decks.SETTLE_LATCH) * 1e15
    values = {"energy0": hand, "static0": hand}
    found = arccheck.edge_energies("mcml_buf_1", BUF, gates.Edge(0, (False,), True), values, 0, 0,
                                   0, slews, loads, 1.2, {}, settle)
    assert len(found) == failures


def test_edge_energy_shared_by_the_switching_outputs():
    # the edge's energy beyond the static part, halved between Y rising and Y_N falling
    energies = {}
    values = {"energy0": 60.12, "static0": 60.0}
    arccheck.edge_energies("mcml_buf_1", BUF, gates.Edge(0, (False,), True), values, 0, 0, 0,
                           [0.01], [0.5], 1.2, energies)
    assert energies == {(("A", "A_N"), "Y", "rise_power", 0): [pytest.approx(0.06)],
                        (("A", "A_N"), "Y_N", "fall_power", 0): [pytest.approx(0.06)]}


@pytest.mark.parametrize("table, measured, result", [
    (0.0, 0.0, True), (0.105, 0.1, True), (0.1051, 0.1, False), (0.0949, 0.1, False),
    (-0.105, -0.1, True), (-0.1051, -0.1, False), (0.0, 0.00039, True), (0.0, 0.00041, False),
    (0.0, -0.00041, False), (0.02, 0.01, False), (0.01, 0.02, False), (0.0, 0.01, False)],
    ids=["both zero", "5 %", "just past 5 %", "just past below", "negative 5 %",
         "negative just past", "floor", "just past the floor", "negative past the floor",
         "twice", "half", "zeros"])
def test_energy_agrees(table, measured, result):
    assert arccheck.energy_agrees(table, measured) is result


def buffer_energies(rise, fall):
    # per-output shares of a rising and a falling edge of A at one point
    return {(("A", "A_N"), "Y", "rise_power", 0): [rise],
            (("A", "A_N"), "Y_N", "fall_power", 0): [rise],
            (("A", "A_N"), "Y", "fall_power", 0): [fall],
            (("A", "A_N"), "Y_N", "rise_power", 0): [fall]}


@pytest.mark.parametrize("tables, failures", [
    ((-0.032, 0.037), 0), ((0.0, 0.0), 8), ((-0.064, 0.074), 8), ((0.037, -0.032), 8),
    ((-0.032 * 1.06, 0.037), 4)],
    ids=["true", "zeros", "twice", "rise and fall swapped", "rise 6 % off"])
def test_energy_failures_of_the_buffer(tables, failures):
    found, compared = arccheck.energy_failures("mcml_buf_1", power_arcs(*tables),
                                               buffer_energies(-0.032, 0.037), [(0, 0)], [0.01],
                                               [0.5])
    assert compared == 8 and len(found) == failures


@pytest.mark.parametrize("edges", [(-0.02, -0.06), (-0.06, -0.02)], ids=["in order", "reversed"])
def test_energy_failures_take_the_mean_of_the_side_states(edges):
    # the table stands for the mean of the edges of every state of the other pair
    energies = {(("A", "A_N"), "Y", "rise_power", 0): list(edges)}
    arcs = power_arcs(-0.04, 0.0)
    assert arccheck.energy_failures("mcml_xor2_1", arcs, energies, [(0, 0)], [0.01], [0.5]) \
        == ([], 2)
    for each in edges:
        found, _ = arccheck.energy_failures("mcml_xor2_1", power_arcs(each, 0.0), energies,
                                            [(0, 0)], [0.01], [0.5])
        assert len(found) == 2


def test_energy_failures_lack_a_table():
    energies = {(("CLK",), "Q", "rise_power", 0): [0.01]}
    with pytest.raises(arccheck.ArcError, match="no rise_power from CLK on Q"):
        arccheck.energy_failures("mcml_dlat_1", power_arcs(0.01, 0.01), energies, [(0, 0)],
                                 [0.01], [0.5])


def test_edge_energy_with_no_switching_output():
    with pytest.raises(arccheck.ArcError, match="no output switches"):
        arccheck.edge_energy("here", ("A",), {}, {"energy0": 1.0, "static0": 1.0}, 0, 1.2, 1e-9,
                             {})


# ----------------------------------------------------------------------------------------------
# the own leakage check
# ----------------------------------------------------------------------------------------------
XOR_STATES = {"!A & A_N & !B & B_N": 24484.0, "!A & A_N & B & !B_N": 24484.0,
              "A & !A_N & !B & B_N": 24484.0, "A & !A_N & B & !B_N": 24484.0, "cell": 24484.0}


def leakage_run(monkeypatch, tmp_path, stated, grounds, vdd_corner="typ_1p20V_25C"):
    output = "".join(f"ground{k} = {amps:.9e}\n" for k, amps in enumerate(grounds))
    monkeypatch.setattr(arccheck, "simulate", lambda text, folder: output)
    ports = ["A", "A_N", "B", "B_N", "Y", "Y_N", "VBN", "VBP", "SLEEP_N", "VDD", "VSS"]
    entry = {"levels": {p: ["vdd - 0.3", "vdd"] for p in ("A", "A_N", "B", "B_N")}}
    return arccheck.leakage_failures("mcml_xor2_1", stated, entry, vdd_corner, [], ports,
                                     gates.LOGIC["mcml_xor2_1"], tmp_path)


@pytest.mark.parametrize("share, failures", [(1.0, 0), (1.00099, 0), (1.00101, 1), (0.99901, 0),
                                             (0.99899, 1), (0.0, 2), (2.0, 2)],
                         ids=["equal", "just inside", "just past", "low just inside",
                              "low just past", "zero", "twice"])
def test_leakage_failures_of_one_state(monkeypatch, tmp_path, share, failures):
    # the third state's figure as a share of VDD times the VSS pin's current; the cell's figure
    # is the states' mean and fails beside them once it is more than 0.1 % off
    amps = 24484.0e-9 / 1.2
    stated = dict(XOR_STATES)
    stated["A & !A_N & !B & B_N"] = 24484.0 * share
    stated["cell"] = sum(v for k, v in stated.items() if k != "cell") / 4
    found, compared = leakage_run(monkeypatch, tmp_path, stated, [amps] * 4)
    assert compared == 5 and len(found) == failures


@pytest.mark.parametrize("order", [(1.0, 1.002), (1.002, 1.0)], ids=["in order", "reversed"])
def test_leakage_failures_tell_the_states_apart(monkeypatch, tmp_path, order):
    # two states 0.2 % apart in ngspice, stated the same: one of them fails, in either order
    amps = 24484.0e-9 / 1.2
    found, _ = leakage_run(monkeypatch, tmp_path, XOR_STATES,
                           [amps * order[0], amps * order[1], amps, amps])
    wrong = "!A & A_N & !B & B_N" if order[0] > 1 else "!A & A_N & B & !B_N"
    assert len(found) == 1 and f"when {wrong}:" in found[0]


def test_leakage_failures_refuse_a_missing_state(monkeypatch, tmp_path):
    stated = {k: v for k, v in XOR_STATES.items() if k != "A & !A_N & B & !B_N"}
    with pytest.raises(arccheck.ArcError, match="no leakage_power when A & !A_N & B & !B_N"):
        leakage_run(monkeypatch, tmp_path, stated, [2e-5] * 4)
    stated = {k: v for k, v in XOR_STATES.items() if k != "cell"}
    with pytest.raises(arccheck.ArcError, match="no cell_leakage_power"):
        leakage_run(monkeypatch, tmp_path, stated, [24484.0e-9 / 1.2] * 4)


def test_leakage_failures_refuse_a_missing_figure(monkeypatch, tmp_path):
    with pytest.raises(CheckError, match="no value for ground3"):
        leakage_run(monkeypatch, tmp_path, XOR_STATES, [2e-5] * 3)


def test_leakage_deck_grounds_the_cell_alone():
    text, names = arccheck.leakage_deck("mcml_buf_1", ["A", "A_N", "Y", "Y_N", "VBN", "VBP",
                                                       "SLEEP_N", "VDD", "VSS"],
                                        {"levels": LEVELS}, "slow_1p08V_125C", [], BUF)
    lines = text.splitlines()
    assert "xdut a a_n y y_n vbn vbp sleep_dut vdd_dut vss_dut mcml_buf_1" in lines
    assert "vvss_dut vss_dut 0 0" in lines
    assert names == ["ground0", "ground1"]
    first = lines.index("op")
    assert "alter @va[dc] = 0.780000" in lines[:first] and \
        "alter @va_n[dc] = 1.080000" in lines[:first]


# ----------------------------------------------------------------------------------------------
# latch: setup and hold search
# ----------------------------------------------------------------------------------------------
LATCH = gates.LATCHES["mcml_dlat_1"]
LATCH_LEVELS = {p: ["vdd - 0.3", "vdd"] for p in ("D", "D_N", "CLK", "CLK_N", "Q", "Q_N")}
LOW_HIGH = constraints.SEARCH_RANGE
LOW, HIGH = LOW_HIGH
RESOLUTION = (HIGH - LOW) / 2 ** constraints.SEARCH_STEPS


def counted(limit):
    calls = []

    def passes(value):
        calls.append(value)
        return value >= limit
    return passes, calls


@pytest.mark.parametrize("limit", [0.1, 0.1 + 1e-6, 0.8 - RESOLUTION / 2, -0.4 + 1e-6],
                         ids=["on a step", "just past a step", "near the high end",
                              "just past the low end"])
def test_search_finds_the_least_passing_step(limit):
    passes, calls = counted(limit)
    found = constraints.search(passes, *constraints.SEARCH_RANGE, constraints.SEARCH_STEPS)
    assert limit <= found < limit + RESOLUTION
    assert len(calls) == constraints.SEARCH_STEPS + 2


def test_search_just_past_the_high_end_fails():
    passes, calls = counted(0.8 + 1e-9)
    with pytest.raises(gates.CharacteriseError, match="no passing point up to 0.8 ns"):
        constraints.search(passes, *constraints.SEARCH_RANGE, constraints.SEARCH_STEPS)
    assert calls == [0.8]


@pytest.mark.parametrize("limit", [-0.4, -5.0], ids=["on the low end", "below it"])
def test_search_passing_at_the_low_end_is_undecided(limit):
    passes, _ = counted(limit)
    with pytest.raises(gates.CharacteriseError, match="limit lies below the searched range"):
        constraints.search(passes, *constraints.SEARCH_RANGE, constraints.SEARCH_STEPS)


def test_search_that_never_passes_fails():
    with pytest.raises(gates.CharacteriseError, match="no passing point"):
        constraints.search(lambda value: False, *constraints.SEARCH_RANGE, constraints.SEARCH_STEPS)


@pytest.mark.parametrize("low, high, steps", [(0.8, -0.4, 9), (0.1, 0.1, 9), (-0.4, 0.8, 0)])
def test_search_bad_range(low, high, steps):
    with pytest.raises(gates.CharacteriseError, match="is not valid"):
        constraints.search(lambda value: True, low, high, steps)


@pytest.mark.parametrize("limit", [0.1, 0.0537, -0.4 + 1e-6, 0.8 - RESOLUTION / 2],
                         ids=["on a step", "between steps", "at the low end", "near the high end"])
@pytest.mark.parametrize("offset", [0.0, 0.005, -0.015, 8.5 * RESOLUTION, -8.5 * RESOLUTION, 0.5,
                                    None],
                         ids=["on it", "a little above", "a little below", "just past above",
                              "just past below", "far off", "no guess"])
def test_search_near_finds_what_search_finds(limit, offset):
    full, _ = counted(limit)
    near, _ = counted(limit)
    guess = None if offset is None else limit + offset
    assert constraints.search_near(near, guess, *LOW_HIGH, constraints.SEARCH_STEPS) == \
        pytest.approx(constraints.search(full, *LOW_HIGH, constraints.SEARCH_STEPS), abs=1e-12)


@pytest.mark.parametrize("offset, inside", [(0.0, True), (7.5 * RESOLUTION, True),
                                            (-7.5 * RESOLUTION, True), (8.5 * RESOLUTION, False),
                                            (-8.5 * RESOLUTION, False)],
                         ids=["on it", "just inside above", "just inside below",
                              "just past above", "just past below"])
def test_search_near_runs(offset, inside):
    # two bracket ends and four bisections inside it, or those two and the whole search
    passes, calls = counted(0.1)
    constraints.search_near(passes, 0.1 + offset, *LOW_HIGH, constraints.SEARCH_STEPS)
    if inside:
        assert len(set(calls)) == 6
    else:
        assert len(set(calls)) >= constraints.SEARCH_STEPS + 2


def test_search_near_that_never_passes_fails():
    passes, _ = counted(0.9)
    with pytest.raises(gates.CharacteriseError, match="no passing point up to 0.8"):
        constraints.search_near(passes, 0.79, *LOW_HIGH, constraints.SEARCH_STEPS)


def trial(kind="setup", settled=True, ends=None, delays=None, excursion=None):
    ends = ends or {"Q": kind == "setup", "Q_N": kind == "setup"}
    return constraints.Trial(kind, 0.1, settled, ends, delays or {"Q": 50e-12, "Q_N": 50e-12},
                             excursion or {"Q": 0.025, "Q_N": 0.01})


@pytest.mark.parametrize("delay, passes", [(55e-12, True), (55.01e-12, False),
                                           (51e-12, True), (None, False)],
                         ids=["at 10 %", "just past 10 %", "within", "never crosses"])
def test_setup_push_out(delay, passes):
    assert constraints.trial_passes(trial(delays={"Q": 50e-12, "Q_N": delay}), trial()) is passes


@pytest.mark.parametrize("reference, delay, passes", [(5e-12, 7e-12, True),
                                                      (5e-12, 7.01e-12, False),
                                                      (-30e-12, -27e-12, True),
                                                      (-30e-12, -26.99e-12, False)],
                         ids=["floor", "just past the floor", "negative at 10 %",
                              "negative just past 10 %"])
def test_setup_push_out_floor(reference, delay, passes):
    base = trial(delays={"Q": reference, "Q_N": reference})
    assert constraints.trial_passes(trial(delays={"Q": delay, "Q_N": reference}), base) is passes


def test_setup_fails_on_the_old_side_or_unsettled():
    assert not constraints.trial_passes(trial(ends={"Q": True, "Q_N": False}), trial())
    assert not constraints.trial_passes(trial(settled=False), trial())


@pytest.mark.parametrize("extra, passes", [(0.03, True), (0.0301, False), (0.0, True)],
                         ids=["at 10 % of the swing", "just past", "none"])
def test_hold_excursion(extra, passes):
    reference = trial("hold")
    found = trial("hold", excursion={"Q": 0.025, "Q_N": 0.01 + extra})
    assert constraints.trial_passes(found, reference) is passes


def test_hold_fails_on_the_new_side_or_unsettled():
    mixed = trial("hold", ends={"Q": False, "Q_N": True})
    assert not constraints.trial_passes(mixed, trial("hold"))
    assert not constraints.trial_passes(trial("hold", settled=False), trial("hold"))


# synthetic trials: the latch's outputs follow a data edge that comes before the limit
SETUP_LIMIT, HOLD_LIMIT, LATCH_DELAY = 0.0537, -0.0213, 50e-12
TRIAL_STEP = 2e-12


def write_trial(path, kind, new, offset, data_slew, clock_slew, limit, delay=LATCH_DELAY):
    stop = decks.constraint_stop(offset, data_slew, clock_slew)
    middle = decks.CLOSE - offset * 1e-9 if kind == "setup" else decks.CLOSE + offset * 1e-9
    data_full, clock_full = data_slew * 1e-9 / 0.6, clock_slew * 1e-9 / 0.6
    caught = offset >= limit if kind == "setup" else offset < limit
    rows = []
    for n in range(math.ceil(stop / TRIAL_STEP) + 1):
        t = n * TRIAL_STEP
        share = min(max((t - middle + data_full / 2) / data_full, 0.0), 1.0)
        d = VDD - 0.3 + 0.3 * (share if new else 1 - share)
        share = min(max((t - decks.CLOSE + clock_full / 2) / clock_full, 0.0), 1.0)
        clk = VDD - 0.3 * share
        moved = 0.0
        if caught:
            moved = min(max((t - middle - delay) / 20e-12 + 0.5, 0.0), 1.0)
        q = VDD - 0.3 + 0.3 * (moved if new else 1 - moved)
        values = [d, 2 * VDD - 0.3 - d, clk, 2 * VDD - 0.3 - clk, q, 2 * VDD - 0.3 - q,
                  -20e-6, 0.0, 0.0]
        rows.append(" ".join(f"{t:.6e} {v:.9e}" for v in values))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(rows) + "\n")


def fake_runs(monkeypatch, limit, damage=None):
    calls = []

    def run(cell, ports, entry, corner, netlists, folder, latch, kind, new, data_slew,
            clock_slew, offset, nodes):
        calls.append(offset)
        path = Path(folder) / "trial.txt"
        write_trial(path, kind, new, offset, data_slew, clock_slew, limit)
        if damage is not None and len(calls) == 3:
            damage(path)
        return path
    monkeypatch.setattr(decks, "constraint_run", run)
    return calls


def search_latch(tmp_path, kind, new=True):
    return constraints.constraint("mcml_dlat_1", [], {"levels": LATCH_LEVELS}, "typ_1p20V_25C", [],
                                  tmp_path, LATCH, kind, new, 0.04, 0.04, [])


@pytest.mark.parametrize("kind, limit", [("setup", SETUP_LIMIT), ("hold", HOLD_LIMIT)])
@pytest.mark.parametrize("new", [True, False], ids=["data rises", "data falls"])
def test_constraint_search_of_synthetic_trials(tmp_path, monkeypatch, kind, limit, new):
    calls = fake_runs(monkeypatch, limit)
    found = search_latch(tmp_path, kind, new)
    assert limit <= found < limit + RESOLUTION
    assert len(calls) == constraints.SEARCH_STEPS + 2
    assert calls[:2] == [constraints.SEARCH_RANGE[1], constraints.SEARCH_RANGE[0]]


def test_constraint_setup_that_never_passes_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, constraints.SEARCH_RANGE[1] + 1e-6)
    with pytest.raises(gates.CharacteriseError, match="does not reach the outputs"):
        search_latch(tmp_path, "setup")


def test_constraint_hold_that_never_passes_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, constraints.SEARCH_RANGE[1] + 1e-6)
    with pytest.raises(gates.CharacteriseError, match="hold of D=1 .* no passing point"):
        search_latch(tmp_path, "hold")


@pytest.mark.parametrize("damage, message", [
    (lambda p: p.write_text(p.read_text().replace("e", "x", 5)), "garbled line"),
    (lambda p: p.write_text(""), "holds no waveform"),
    (lambda p: p.unlink(), "is missing"),
    (lambda p: p.write_text("\n".join(p.read_text().splitlines()[:100]) + "\n"), "ends at"),
], ids=["garbled", "empty", "missing", "truncated"])
def test_constraint_search_bad_trial_file(tmp_path, monkeypatch, damage, message):
    fake_runs(monkeypatch, SETUP_LIMIT, damage)
    with pytest.raises(CheckError, match=message):
        search_latch(tmp_path, "setup")


def test_read_trial_data_edge_misplaced(tmp_path):
    path = tmp_path / "trial.txt"
    write_trial(path, "setup", True, 0.2, 0.04, 0.04, SETUP_LIMIT)
    with pytest.raises(gates.CharacteriseError, match="the data crosses its midpoint"):
        constraints.read_trial(path, LATCH, "setup", True, VDD, -0.2, 0.04, 0.04)


# ----------------------------------------------------------------------------------------------
# netlist source and node sets
# ----------------------------------------------------------------------------------------------
def test_netlist_paths(tmp_path):
    assert ch.netlist_paths(["mcml_dlat_1"], "extracted", tmp_path) == \
        {"mcml_dlat_1": tmp_path / "mcml_dlat_1.spice"}
    assert ch.netlist_paths(["mcml_dlat_1"], "schematic", tmp_path, ROOT / "cells") == \
        {"mcml_dlat_1": ROOT / "cells/mcml_dlat_1/mcml_dlat_1.spice"}
    with pytest.raises(gates.CharacteriseError, match="unknown netlist source 'layout'"):
        ch.netlist_paths(["mcml_dlat_1"], "layout")


def test_characterise_missing_netlist(tmp_path):
    with pytest.raises(gates.CharacteriseError, match="spice is missing; run make extract"):
        ch.characterise("typ_1p20V_25C", tmp_path / "x.lib", tmp_path, extracted=tmp_path,
                        only=["mcml_dlat_1"])


def test_characterise_unknown_cell(tmp_path):
    with pytest.raises(gates.CharacteriseError, match="neither a library cell nor"):
        ch.characterise("typ_1p20V_25C", tmp_path / "x.lib", tmp_path, only=["mcml_nand9_1"])


def test_nodesets_leave_the_fixture_out(tmp_path):
    path = tmp_path / "op.nodes"
    path.write_text(".ic v(xdut.cs) = 0.5\n.ic v(xbias.ra) = 1.1\n.ic v(xbias.xrr1.dt) = 0\n"
                    ".ic v(q) = 0.9\n")
    assert decks.nodesets(path) == [".nodeset v(xdut.cs) = 0.5", ".nodeset v(q) = 0.9"]


# ----------------------------------------------------------------------------------------------
# latch: CLK-to-Q against a second simulation of the schematic netlist
# ----------------------------------------------------------------------------------------------
CLOCK_CASE = ROOT / "tests/cases/case_dlat_clk_to_q.sp"
CLOCK_TOL, CLOCK_FLOOR = 0.05, 2e-3          # share of the delay, or ns


@pytest.mark.ngspice
@pytest.mark.parametrize("new", [True, False], ids=["Q rises", "Q falls"])
def test_clock_to_q_against_a_plain_deck(tmp_path, monkeypatch, new):
    # Rise and fall differ by about 170 ps and the other clock edge lies 1.2 ns away, so a
    # margin of 5 % or 2 ps catches a swapped edge or sense.
    from mcml import opcheck
    corner, cell = "typ_1p20V_25C", "mcml_dlat_1"
    cells, entries = ch.read_config()
    paths = ch.netlist_paths(list(dict.fromkeys(cells + [cell])), "schematic")
    netlists = list(paths.values())
    ports = ch.subckt_ports(paths[cell], cell)
    entry = entries[cell]
    monkeypatch.setattr(decks, "SLEWS", (0.04,))
    monkeypatch.setattr(decks, "LOADS", (2.5,))

    ops = decks.static_run(cell, ports, entry, corner, netlists, tmp_path / "op", LATCH.logic)
    start = {state[0]: nodes for state, _, nodes, _ in ops if state[1]}
    grid = decks.clock_run(cell, ports, entry, corner, netlists, tmp_path / "clock", LATCH, new,
                           start[not new])
    point = points.measure_clock_point(grid[0][0], LATCH, new, 1.2, 0.04, 2.5, entry["levels"])
    found = point.delays[("CLK", "Q")]

    plain = opcheck.run(CLOCK_CASE, corner, [paths["mcml_bias"], paths[cell]], ["clk_to_q"],
                        tmp_path / "plain", values={"NEW": "1" if new else "0",
                                "SENSE": "rise" if new else "fall"})
    second = plain["clk_to_q"] * 1e9
    print(f"CLK to Q {'rise' if new else 'fall'}: characteriser {found * 1e3:.2f} ps,"
          f" plain deck {second * 1e3:.2f} ps")
    assert abs(found - second) <= max(CLOCK_TOL * abs(second), CLOCK_FLOOR)


def test_arccheck_latch_missing_from_the_liberty(tmp_path):
    config = tmp_path / "mcml.toml"
    config.write_text('[library]\ncells = ["mcml_dlat_1"]\n[[cell]]\nname = "mcml_dlat_1"\n')
    # the committed file with the latch renamed, so that it holds no mcml_dlat_1
    text = (ROOT / "lib/mcml_typ_1p20V_25C.lib").read_text()
    liberty = tmp_path / "without_latch.lib"
    liberty.write_text(text.replace("cell (mcml_dlat_1)", "cell (mcml_dlat_2)"))
    with pytest.raises(arccheck.ArcError, match="has no cell mcml_dlat_1"):
        arccheck.check(liberty, "typ_1p20V_25C", tmp_path, config=config, extracted=tmp_path)


CLOCK_ARC = {"cell_rise": ([0.04], [2.5], [[0.100]]), "rise_transition": ([0.04], [2.5], [[0.050]])}


@pytest.mark.parametrize("delay, slew, failures", [(0.105, 0.050, 0), (0.10501, 0.050, 1),
                                                   (0.0951, 0.0524, 0), (0.100, 0.05251, 1),
                                                   (0.0949, 0.0474, 2)],
                         ids=["delay at 5 %", "delay just past", "both within",
                              "slew just past 5 %", "both out"])
def test_arccheck_compare(delay, slew, failures):
    values = {"delay_q0": delay, "slew_q0": slew}
    count, found = arccheck.compare("mcml_dlat_1", "CLK", "Q", CLOCK_ARC, True, values, "q0", 0,
                                    0, 0, [0.04], [2.5])
    assert count == 2 and len(found) == failures


def test_arccheck_compare_lacks_table():
    with pytest.raises(arccheck.ArcError, match="no cell_fall from CLK to Q"):
        arccheck.compare("mcml_dlat_1", "CLK", "Q", CLOCK_ARC, False,
                         {"delay_q0": 0.1, "slew_q0": 0.05}, "q0", 0, 0, 0, [0.04], [2.5])




# ----------------------------------------------------------------------------------------------
# the own arc check of setup and hold at the points of a 'tool:' row
# ----------------------------------------------------------------------------------------------
STEP_NS = RESOLUTION


def hold_arcs(value):
    grid = [[value] * 3 for _ in range(3)]
    axes = list(decks.CONSTRAINT_SLEWS)
    return {("CLK", "D", None, "hold_falling"): {"rise_constraint": (axes, axes, grid),
                                                 "fall_constraint": (axes, axes, grid)}}


@pytest.mark.parametrize("share, failures", [(1.0, 0), (1.06, 2), (0.94, 2)],
                         ids=["the search's value", "6 % long", "6 % short"])
def test_constraint_failures_at_a_tool_point(tmp_path, monkeypatch, share, failures):
    # a hold of 0.1 ns, where 6 % (6 ps) exceeds the search's step of 2.3 ps
    limit = 0.1
    fake_runs(monkeypatch, limit)
    found, compared = arccheck.constraint_failures(
        "mcml_dlat_1", hold_arcs(limit * share), {"levels": LATCH_LEVELS}, "typ_1p20V_25C", [],
        [], {True: [], False: []}, tmp_path, [("hold", 1, 0)])
    assert compared == 2 and len(found) == failures


def test_constraint_failures_one_step_either_side(tmp_path, monkeypatch):
    # just inside the step passes; just past it fails as too long
    limit = 0.1
    fake_runs(monkeypatch, limit)
    for extra, failures in ((0.99 * STEP_NS, 0), (1.01 * STEP_NS, 2)):
        found, _ = arccheck.constraint_failures(
            "mcml_dlat_1", hold_arcs(limit + extra), {"levels": LATCH_LEVELS}, "typ_1p20V_25C",
            [], [], {True: [], False: []}, tmp_path / f"{extra}", [("hold", 1, 0)])
        assert len(found) == failures


def test_constraint_failures_lack_a_table(tmp_path, monkeypatch):
    fake_runs(monkeypatch, 0.1)
    with pytest.raises(arccheck.ArcError, match="no setup_falling table of D"):
        arccheck.constraint_failures("mcml_dlat_1", hold_arcs(0.1), {"levels": LATCH_LEVELS},
                                     "typ_1p20V_25C", [], [], {True: [], False: []}, tmp_path,
                                     [("setup", 1, 0)])


def test_constraint_failures_garbled_trial(tmp_path, monkeypatch):
    fake_runs(monkeypatch, 0.1, lambda p: p.write_text(p.read_text().replace("e", "x", 5)))
    with pytest.raises(CheckError, match="garbled line"):
        arccheck.constraint_failures("mcml_dlat_1", hold_arcs(0.1), {"levels": LATCH_LEVELS},
                                     "typ_1p20V_25C", [], [], {True: [], False: []}, tmp_path,
                                     [("hold", 1, 0)])


def test_tool_points_cover_the_constraint_rows_of_the_pending_list():
    # every setup or hold item of a 'tool:' row has its grid point in the own check
    rows = [line.split(None, 1) for line in (ROOT / "signoff/pending").read_text().splitlines()
            if line.strip()]
    named = set()
    for key, reason in rows:
        match = re.fullmatch(r"mcml:arcs:(\w+)/(\w+)/(setup|hold)/.*", key)
        if match and reason.startswith("tool:"):
            slews = re.search(r"slews CLK (\d+) ps, D (\d+) ps", reason)
            assert slews, f"{key} quotes no slews"
            clock, data = (decks.CONSTRAINT_SLEWS.index(int(x) / 1000) for x in slews.groups())
            named.add((*match.groups(), data, clock))
    assert named <= set(arccheck.TOOL_CONSTRAINTS)
