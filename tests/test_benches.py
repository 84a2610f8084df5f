# ----------------------------------------------------------------------------------------------
# test_benches.py  swing, tail and delay figures of the cells
# ----------------------------------------------------------------------------------------------
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from mcml import benches, measure, ngspice, opcheck, schematic
from mcml.measure import MeasureError

ROOT   = Path(__file__).resolve().parent.parent
VDD    = 1.20
LEVEL  = 0.30                                      # MCML input swing of the driver's sources
LIMITS = {row["name"]: row for row in
          tomllib.loads((ROOT / "signoff/mcml.limits.toml").read_text())["spec"]}

STATE_TIMES = [i * 0.1e-9 for i in range(401)]     # 0 to 40 ns
DELAY_TIMES = [i * 1e-12 for i in range(18001)]    # 0 to 18 ns
XOR         = "mcml_xor2_1"
KIT         = benches.KIT_XOR
XOR_STATES  = [name for name, _, _ in benches.STATES[XOR]]
XOR_ARCS    = [name for name, _, _, _ in benches.XOR_ARCS]
LATCH       = "mcml_dlat_1"
LAT_STATES  = [name for name, _, _ in benches.STATES[LATCH]]


def write(path, columns, times):
    # wrdata's layout, a time column before every vector
    lines = [" ".join(f"{t:.6e} {column[i]:.9e}" for column in columns)
             for i, t in enumerate(times)]
    path.write_text("\n".join(lines) + "\n")
    return path


def in_state(t, first, second, slope=0.0):
    # first until the inputs switch at 20 ns, then second, moving by slope per ns
    if t < 20.05e-9:
        return first
    return second + slope * (t - 20e-9) * 1e9


def xor_state(t, values):
    # the value of the state of mcml_xor2_1 at t, its inputs switching at 10, 20 and 30 ns
    return values[min(3, max(0, int((t - 0.05e-9) // 10e-9)))]


def xor_swings(swings=None, cell=XOR):
    # V(Y) and V(Y_N) of a cell of four states with each state's swing in the sense that its
    # function gives
    swings = swings or {}
    signed = [sign * swings.get(name, 0.31) for name, sign, _ in benches.STATES[cell]]
    difference = [xor_state(t, signed) for t in STATE_TIMES]
    return ([VDD - 0.15 + d / 2 for d in difference], [VDD - 0.15 - d / 2 for d in difference])


# ----------------------------------------------------------------------------------------------
# picking
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("found, expected", [({"a_high": 0.30, "a_low": 0.32}, "a_high"),
                                             ({"a_high": 0.32, "a_low": 0.30}, "a_low")])
def test_least_either_order(found, expected):
    assert benches.least(found) == (expected, found[expected])


@pytest.mark.parametrize("found, expected", [({"fall": 50e-12, "rise": 70e-12}, "rise"),
                                             ({"fall": 70e-12, "rise": 50e-12}, "fall")])
def test_worst_either_order(found, expected):
    assert benches.worst(found) == (expected, found[expected])


@pytest.mark.parametrize("found, expected", [
    ({"a_high": 18e-6, "a_low": 22.5e-6}, "a_low"),
    ({"a_high": 22.5e-6, "a_low": 18e-6}, "a_high"),
    ({"a_high": 16.9e-6, "a_low": 23.05e-6}, "a_high"),
    ({"a_high": 23.05e-6, "a_low": 16.9e-6}, "a_low"),
    ({"a_high": 20.5e-6, "a_low": 19.0e-6}, "a_low"),
])
def test_farthest_either_side_either_order(found, expected):
    assert benches.farthest(found, 20e-6) == (expected, found[expected])


@pytest.mark.parametrize("pick", [benches.least, benches.worst,
                                  lambda found: benches.farthest(found, 20e-6)])
def test_pick_from_nothing_fails(pick):
    with pytest.raises(MeasureError, match="no value to pick from"):
        pick({})


# ----------------------------------------------------------------------------------------------
# swing
# ----------------------------------------------------------------------------------------------
def swing_file(folder, high=0.31, low=0.31, slope=0.0, xor=None, latch=None):
    # A high: Y at VDD and Y_N below it by high; A low: the other way round by low
    y = [in_state(t, VDD, VDD - low, slope) for t in STATE_TIMES]
    y_n = [in_state(t, VDD - high, VDD) for t in STATE_TIMES]
    vbp = [0.37 for _ in STATE_TIMES]
    return write(Path(folder) / benches.SWING_WAVES,
                 [y, y_n, vbp, *xor_swings(xor), *xor_swings(latch, LATCH)], STATE_TIMES)


@pytest.mark.parametrize("high, low", [(0.30, 0.32), (0.32, 0.30)])
def test_swing_least_either_order(tmp_path, high, low):
    swing_file(tmp_path, high, low)
    found = benches.swing_figures(tmp_path)
    assert found["mcml_buf_1_mv"] == pytest.approx(300.0)
    assert found["mcml_buf_1_a_high_mv"] == pytest.approx(high * 1e3)
    assert found["mcml_buf_1_a_low_mv"] == pytest.approx(low * 1e3)


@pytest.mark.parametrize("bound, past", [("min", -0.1), ("max", 0.1)])
def test_swing_just_past_limit(tmp_path, bound, past):
    # the least state just outside the specification's window, the other well inside or above
    limit = LIMITS["buf_1_swing"][bound]
    least = (limit + past) * 1e-3
    swing_file(tmp_path, least, least + 0.05)
    found = benches.swing_figures(tmp_path)["mcml_buf_1_mv"]
    assert found == pytest.approx(limit + past, abs=1e-6)
    row = LIMITS["buf_1_swing"]
    assert not row["min"] <= found <= row["max"]


@pytest.mark.parametrize("least", XOR_STATES)
def test_xor_swing_least_of_four(tmp_path, least):
    # one state 20 mV below the others, which differ among themselves
    swings = {name: 0.32 + 0.005 * i for i, name in enumerate(XOR_STATES)}
    swings[least] = 0.30
    swing_file(tmp_path, xor=swings)
    found = benches.swing_figures(tmp_path)
    assert found["mcml_xor2_1_mv"] == pytest.approx(300.0)
    for name, swing in swings.items():
        assert found[f"mcml_xor2_1_{name}_mv"] == pytest.approx(swing * 1e3)
    assert found["mcml_buf_1_mv"] == pytest.approx(310.0)


@pytest.mark.parametrize("bound, past", [("min", -0.1), ("max", 0.1)])
def test_xor_swing_just_past_limit(tmp_path, bound, past):
    limit = LIMITS["xor2_1_swing"][bound]
    least = (limit + past) * 1e-3
    swing_file(tmp_path, xor={name: least + 0.05 * (name != "a_low_b_low")
                              for name in XOR_STATES})
    found = benches.swing_figures(tmp_path)["mcml_xor2_1_mv"]
    assert found == pytest.approx(limit + past, abs=1e-6)
    row = LIMITS["xor2_1_swing"]
    assert not row["min"] <= found <= row["max"]


def test_swing_of_output_not_following_fails(tmp_path):
    swing_file(tmp_path, high=-0.31)
    with pytest.raises(MeasureError, match="with a_high, so Y does not follow A$"):
        benches.swing_figures(tmp_path)


@pytest.mark.parametrize("state", ["a_high_b_high", "a_high_b_low"])
def test_xor_swing_of_output_not_following_fails(tmp_path, state):
    # Y as the inverse of A ^ B in one state
    swing_file(tmp_path, xor={state: -0.31})
    with pytest.raises(MeasureError, match=f"of mcml_xor2_1 is .* with {state}, so Y does not"
                                           r" follow A \^ B"):
        benches.swing_figures(tmp_path)


@pytest.mark.parametrize("least", LAT_STATES)
def test_latch_swing_least_of_four(tmp_path, least):
    # one state, transparent or holding, 20 mV below the others
    swings = {name: 0.32 + 0.005 * i for i, name in enumerate(LAT_STATES)}
    swings[least] = 0.30
    swing_file(tmp_path, latch=swings)
    found = benches.swing_figures(tmp_path)
    assert found["mcml_dlat_1_mv"] == pytest.approx(300.0)
    for name, swing in swings.items():
        assert found[f"mcml_dlat_1_{name}_mv"] == pytest.approx(swing * 1e3)


@pytest.mark.parametrize("bound, past", [("min", -0.1), ("max", 0.1)])
def test_latch_swing_just_past_limit(tmp_path, bound, past):
    limit = LIMITS["dlat_1_swing"][bound]
    least = (limit + past) * 1e-3
    swing_file(tmp_path, latch={name: least + 0.05 * (name != "clk_low_q_high")
                                for name in LAT_STATES})
    found = benches.swing_figures(tmp_path)["mcml_dlat_1_mv"]
    assert found == pytest.approx(limit + past, abs=1e-6)
    row = LIMITS["dlat_1_swing"]
    assert not row["min"] <= found <= row["max"]


@pytest.mark.parametrize("state", ["clk_low_q_high", "clk_low_q_low", "clk_high_d_low"])
def test_latch_swing_of_output_not_holding_fails(tmp_path, state):
    # Q flips while CLK is low, or fails to follow D while it is high
    swing_file(tmp_path, latch={state: -0.31})
    with pytest.raises(MeasureError, match=f"of mcml_dlat_1 is .* with {state}, so Y does not"
                                           " follow D, latched while CLK is low"):
        benches.swing_figures(tmp_path)


@pytest.mark.parametrize("slope, fails", [(0.4e-3, False), (0.6e-3, True)])
def test_swing_settled(tmp_path, slope, fails):
    # the two 2 ns windows' means differ by twice the slope per ns, against 1 mV
    swing_file(tmp_path, slope=slope)
    if fails:
        with pytest.raises(MeasureError, match=r"V\(Y\) - V\(Y_N\) of mcml_buf_1 \(a_low\)"
                                               " moves by .* has not settled"):
            benches.swing_figures(tmp_path)
    else:
        assert benches.swing_figures(tmp_path)["mcml_buf_1_a_low_mv"] < 310.0


# ----------------------------------------------------------------------------------------------
# tail
# ----------------------------------------------------------------------------------------------
def tail_file(folder, high=20e-6, low=20e-6, slope=0.0, xor=None, latch=None):
    current = [in_state(t, high, low, slope) for t in STATE_TIMES]
    xor, latch = xor or {}, latch or {}
    xor_current = [xor_state(t, [xor.get(name, 20e-6) for name in XOR_STATES])
                   for t in STATE_TIMES]
    lat_current = [xor_state(t, [latch.get(name, 20e-6) for name in LAT_STATES])
                   for t in STATE_TIMES]
    return write(Path(folder) / benches.TAIL_WAVES, [current, xor_current, lat_current],
                 STATE_TIMES)


@pytest.mark.parametrize("high, low, expected", [(18.0, 22.5, 22.5), (22.5, 18.0, 22.5),
                                                 (19.0, 20.5, 19.0), (20.5, 19.0, 19.0)])
def test_tail_farthest_either_order(tmp_path, high, low, expected):
    tail_file(tmp_path, high * 1e-6, low * 1e-6)
    found = benches.tail_figures(tmp_path)
    assert found["mcml_buf_1_ua"] == pytest.approx(expected)
    assert found["mcml_buf_1_a_high_ua"] == pytest.approx(high)
    assert found["mcml_buf_1_a_low_ua"] == pytest.approx(low)


@pytest.mark.parametrize("bound, past", [("min", -0.1), ("max", 0.1)])
def test_tail_just_past_limit(tmp_path, bound, past):
    limit = LIMITS["buf_1_tail"][bound]
    tail_file(tmp_path, 20e-6, (limit + past) * 1e-6)
    found = benches.tail_figures(tmp_path)["mcml_buf_1_ua"]
    assert found == pytest.approx(limit + past, abs=1e-6)
    row = LIMITS["buf_1_tail"]
    assert not row["min"] <= found <= row["max"]


@pytest.mark.parametrize("farthest, value", [(name, value) for name in XOR_STATES
                                             for value in (17.5, 22.5)])
def test_xor_tail_farthest_of_four(tmp_path, farthest, value):
    # one state 2.5 uA from 20 uA on either side, the others nearer on both sides
    currents = dict(zip(XOR_STATES, (19.0, 21.0, 19.5, 20.8)))
    currents[farthest] = value
    tail_file(tmp_path, xor={name: current * 1e-6 for name, current in currents.items()})
    found = benches.tail_figures(tmp_path)
    assert found["mcml_xor2_1_ua"] == pytest.approx(value)
    for name, current in currents.items():
        assert found[f"mcml_xor2_1_{name}_ua"] == pytest.approx(current)


@pytest.mark.parametrize("bound, past", [("min", -0.1), ("max", 0.1)])
def test_xor_tail_just_past_limit(tmp_path, bound, past):
    limit = LIMITS["xor2_1_tail"][bound]
    tail_file(tmp_path, xor={"a_low_b_low": (limit + past) * 1e-6})
    found = benches.tail_figures(tmp_path)["mcml_xor2_1_ua"]
    assert found == pytest.approx(limit + past, abs=1e-6)
    row = LIMITS["xor2_1_tail"]
    assert not row["min"] <= found <= row["max"]


@pytest.mark.parametrize("farthest, value", [(name, value) for name in LAT_STATES
                                             for value in (17.5, 22.5)])
def test_latch_tail_farthest_of_four(tmp_path, farthest, value):
    currents = dict(zip(LAT_STATES, (19.0, 21.0, 19.5, 20.8)))
    currents[farthest] = value
    tail_file(tmp_path, latch={name: current * 1e-6 for name, current in currents.items()})
    found = benches.tail_figures(tmp_path)
    assert found["mcml_dlat_1_ua"] == pytest.approx(value)
    for name, current in currents.items():
        assert found[f"mcml_dlat_1_{name}_ua"] == pytest.approx(current)


@pytest.mark.parametrize("bound, past", [("min", -0.1), ("max", 0.1)])
def test_latch_tail_just_past_limit(tmp_path, bound, past):
    limit = LIMITS["dlat_1_tail"][bound]
    tail_file(tmp_path, latch={"clk_low_q_low": (limit + past) * 1e-6})
    found = benches.tail_figures(tmp_path)["mcml_dlat_1_ua"]
    assert found == pytest.approx(limit + past, abs=1e-6)
    row = LIMITS["dlat_1_tail"]
    assert not row["min"] <= found <= row["max"]


@pytest.mark.parametrize("slope, fails", [(0.04e-6, False), (0.06e-6, True)])
def test_tail_settled(tmp_path, slope, fails):
    tail_file(tmp_path, slope=slope)
    if fails:
        with pytest.raises(MeasureError, match=r"I\(VDD\) of mcml_buf_1 \(a_low\) moves by .* has"
                                               " not settled"):
            benches.tail_figures(tmp_path)
    else:
        assert benches.tail_figures(tmp_path)["mcml_buf_1_ua"] > 20.0


# ----------------------------------------------------------------------------------------------
# delay
# ----------------------------------------------------------------------------------------------
def ramp(t, start, first, last, length=40e-12):
    if t <= start:
        return first
    if t >= start + length:
        return last
    return first + (last - first) * (t - start) / length


def levels(t, first, events, length=40e-12):
    # first, then each (start, level) of events in turn, reached by a ramp of length
    value = first
    for start, level in events:
        if t <= start:
            break
        value = ramp(t, start, value, level, length)
    return value


def xor_events(delays, high, low, output_length=40e-12):
    # A, B and Y of either XOR2 over the arcs, Y later than its input by each arc's delay
    events = {"a": [], "b": [], "y": []}
    state = {"a": True, "b": True}
    for i, (name, pin, rising, _) in enumerate(benches.XOR_ARCS):
        start = benches.ARC_SPACING * (i + 1)
        state[pin] = rising
        events[pin].append((start, high if rising else low))
        events["y"].append((start + 20e-12 + delays.get(name, 60e-12) - output_length / 2,
                            high if state["a"] != state["b"] else low))
    return events


def latch_events(delays, high, low, output_length=40e-12):
    # D, CLK and Q of the latch over its arcs, Q later than D or CLK by each arc's delay
    events = {"d": [(2e-9, low), (4e-9, high), (7e-9, low), (11e-9, high)],
              "clk": [(6e-9, low), (8e-9, high), (10e-9, low), (12e-9, high)], "q": []}
    for name, start, level in (("d_fall", 2e-9, low), ("d_rise", 4e-9, high),
                               ("clk_rise_q_fall", 8e-9, low), ("clk_rise_q_rise", 12e-9, high)):
        events["q"].append((start + 20e-12 + delays.get(name, 80e-12) - output_length / 2, level))
    return events


def delay_file(folder, fall=50e-12, rise=60e-12, follows=True, xor=None, kit=None,
               kit_vdd=VDD, kit_output=40e-12, latch=None):
    # A falls from 2 ns and rises from 4 ns; Y follows each edge later by fall or rise. The
    # XOR2s take their arcs with the delays of xor and kit, 60 ps and 30 ps unless given.
    low = VDD - LEVEL
    a = [ramp(t, 2e-9, VDD, low) if t < 3e-9 else ramp(t, 4e-9, low, VDD) for t in DELAY_TIMES]
    y = [ramp(t, 2e-9 + fall, VDD, low) if t < 3e-9 else ramp(t, 4e-9 + rise, low, VDD)
         for t in DELAY_TIMES]
    if not follows:
        y = [2 * VDD - LEVEL - v for v in y]
    columns = [a, [2 * VDD - LEVEL - v for v in a], y, [2 * VDD - LEVEL - v for v in y]]

    events = xor_events(xor or {}, VDD, low)
    for pin in ("a", "b", "y"):
        first = low if pin == "y" else VDD
        wave = [levels(t, first, events[pin]) for t in DELAY_TIMES]
        columns += [wave, [2 * VDD - LEVEL - v for v in wave]]

    events = xor_events({name: 30e-12 for name in XOR_ARCS} | (kit or {}), kit_vdd, 0.0,
                        kit_output)
    for pin in ("a", "b", "y"):
        first = 0.0 if pin == "y" else kit_vdd
        length = kit_output if pin == "y" else 40e-12
        columns.append([levels(t, first, events[pin], length) for t in DELAY_TIMES])
    columns.append([kit_vdd for _ in DELAY_TIMES])

    events = latch_events(latch or {}, VDD, low)
    for pin in ("d", "clk", "q"):
        wave = [levels(t, VDD, events[pin]) for t in DELAY_TIMES]
        columns += [wave, [2 * VDD - LEVEL - v for v in wave]]
    return write(Path(folder) / benches.DELAY_WAVES, columns, DELAY_TIMES)


@pytest.mark.parametrize("fall, rise", [(50, 70), (70, 50)])
def test_delay_worst_either_order(tmp_path, fall, rise):
    delay_file(tmp_path, fall * 1e-12, rise * 1e-12)
    found = benches.delay_figures(tmp_path)
    assert found["mcml_buf_1_ps"] == pytest.approx(70.0, abs=1e-6)
    assert found["mcml_buf_1_fall_ps"] == pytest.approx(fall, abs=1e-6)
    assert found["mcml_buf_1_rise_ps"] == pytest.approx(rise, abs=1e-6)


@pytest.mark.parametrize("cell", [XOR, KIT])
@pytest.mark.parametrize("worst", [XOR_ARCS[0], XOR_ARCS[3], XOR_ARCS[-1]],
                         ids=["first arc", "middle arc", "last arc"])
def test_xor_delay_worst_of_eight(tmp_path, cell, worst):
    # every arc its own delay, the worst 20 ps above the next
    delays = {name: (40 + 2 * i) * 1e-12 for i, name in enumerate(XOR_ARCS)}
    delays[worst] = 80e-12
    delay_file(tmp_path, **{"xor" if cell == XOR else "kit": delays})
    found = benches.delay_figures(tmp_path)
    assert found[f"{cell}_ps"] == pytest.approx(80.0, abs=1e-6)
    for name, delay in delays.items():
        assert found[f"{cell}_{name}_ps"] == pytest.approx(delay * 1e12, abs=1e-6)
    other = KIT if cell == XOR else XOR
    assert found[f"{other}_ps"] == pytest.approx(60.0 if other == XOR else 30.0, abs=1e-6)


@pytest.mark.parametrize("kit_vdd", [1.20, 1.08])
def test_kit_delay_at_half_its_supply(tmp_path, kit_vdd):
    # an output edge of 100 ps crosses half the supply at its middle, so it reads 30 ps at
    # 1.08 V only if the threshold follows the supply
    delay_file(tmp_path, kit_vdd=kit_vdd, kit_output=100e-12)
    found = benches.delay_figures(tmp_path)
    for name in XOR_ARCS:
        assert found[f"{KIT}_{name}_ps"] == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("row, cell, past", [("buf_1_delay", "mcml_buf_1", 0.1),
                                             ("xor2_1_delay", XOR, 0.1),
                                             ("kit_xor2_delay", KIT, 0.1)])
def test_delay_just_past_limit(tmp_path, row, cell, past):
    limit = LIMITS[row]["max"]
    late = (limit + past) * 1e-12
    if cell == "mcml_buf_1":
        delay_file(tmp_path, 50e-12, late)
    else:
        delay_file(tmp_path, **{"xor" if cell == XOR else "kit": {"b_rise_a_low": late}})
    found = benches.delay_figures(tmp_path)[f"{cell}_ps"]
    assert found == pytest.approx(limit + past, abs=1e-6)
    assert found > limit


def test_delay_of_output_not_switching_fails(tmp_path):
    delay_file(tmp_path)
    times, waves = measure.read_columns(tmp_path / benches.DELAY_WAVES, benches.DELAY_COLUMNS)
    waves["y"], waves["y_n"] = [VDD] * len(times), [VDD - LEVEL] * len(times)
    with pytest.raises(MeasureError, match=r"V\(Y\) - V\(Y_N\) \(fall\) never crosses"):
        benches.edge_delays(times, waves, benches.EDGES["mcml_buf_1"])


def test_delay_of_inverted_output_fails(tmp_path):
    # the output's edge in the right sense comes only with the next input edge
    delay_file(tmp_path, follows=False)
    with pytest.raises(MeasureError, match=r"V\(Y\) - V\(Y_N\) \(fall\) has already switched"
                                           r" when V\(A\) - V\(A_N\) crosses 0 V at 2\.0"):
        benches.delay_figures(tmp_path)


@pytest.mark.parametrize("cell, label", [(XOR, r"V\(XOR_Y\) - V\(XOR_Y_N\)"),
                                         (KIT, r"V\(KIT_X\) - VDD/2")])
def test_xor_delay_of_inverted_output_fails(tmp_path, cell, label):
    # Y as the inverse of A ^ B: its first edge, at 2 ns, falls where the arc's output rises
    delay_file(tmp_path)
    times, waves = measure.read_columns(tmp_path / benches.DELAY_WAVES, benches.DELAY_COLUMNS)
    waves["kit_half"] = [v / 2 for v in waves["vdd_kit"]]
    if cell == XOR:
        waves["xor_y"], waves["xor_y_n"] = waves["xor_y_n"], waves["xor_y"]
    else:
        waves["kit_x"] = [VDD - v for v in waves["kit_x"]]
    with pytest.raises(MeasureError, match=label + r" \(a_fall_b_high\) has already switched"):
        benches.edge_delays(times, waves, benches.EDGES[cell])


def test_delay_after_edge_end_fails(tmp_path):
    delay_file(tmp_path)
    times, waves = measure.read_columns(tmp_path / benches.DELAY_WAVES, benches.DELAY_COLUMNS)
    edges = (("fall", ("a", "a_n"), ("y", "y_n"), False, False, 2e-9, 2.05e-9),)
    with pytest.raises(MeasureError, match=r"V\(Y\) - V\(Y_N\) \(fall\) crosses 0 V at 2\.070"):
        benches.edge_delays(times, waves, edges)


@pytest.mark.parametrize("worst", ["d_fall", "d_rise", "clk_rise_q_fall", "clk_rise_q_rise"])
def test_latch_delay_worst_of_four(tmp_path, worst):
    # one arc 30 ps slower than the others, which differ among themselves
    delays = dict(zip(("d_fall", "d_rise", "clk_rise_q_fall", "clk_rise_q_rise"),
                      (70e-12, 75e-12, 85e-12, 90e-12)))
    delays[worst] = 120e-12
    delay_file(tmp_path, latch=delays)
    found = benches.delay_figures(tmp_path)
    assert found["mcml_dlat_1_ps"] == pytest.approx(120.0, abs=0.5)
    for name, delay in delays.items():
        assert found[f"mcml_dlat_1_{name}_ps"] == pytest.approx(delay * 1e12, abs=0.5)


@pytest.mark.parametrize("arc", ["d_rise", "clk_rise_q_fall"])
def test_latch_delay_just_past_limit(tmp_path, arc):
    limit = LIMITS["dlat_1_delay"]["max"]
    delay_file(tmp_path, latch={arc: (limit + 0.1) * 1e-12})
    found = benches.delay_figures(tmp_path)["mcml_dlat_1_ps"]
    assert found == pytest.approx(limit + 0.1, abs=1e-6)
    assert found > limit


def test_latch_transparent_while_clk_low_fails(tmp_path):
    # Q follows D when it falls at 7 ns with CLK low, so it has fallen before CLK rises at 8 ns
    delay_file(tmp_path)
    times, waves = measure.read_columns(tmp_path / benches.DELAY_WAVES, benches.DELAY_COLUMNS)
    low = VDD - LEVEL
    events = latch_events({}, VDD, low)["q"]
    events[2] = (7e-9 + 80e-12, low)
    waves["lat_q"] = [levels(t, VDD, events) for t in times]
    waves["lat_q_n"] = [2 * VDD - LEVEL - v for v in waves["lat_q"]]
    with pytest.raises(MeasureError, match=r"V\(LAT_Q\) - V\(LAT_Q_N\) \(clk_rise_q_fall\) has"
                                           r" already switched when V\(LAT_CLK\)"):
        benches.edge_delays(times, waves, benches.EDGES["mcml_dlat_1"])


def test_latch_holding_through_clk_fails(tmp_path):
    # Q never follows CLK rising at 12 ns
    delay_file(tmp_path)
    times, waves = measure.read_columns(tmp_path / benches.DELAY_WAVES, benches.DELAY_COLUMNS)
    events = latch_events({}, VDD, VDD - LEVEL)["q"][:3]
    waves["lat_q"] = [levels(t, VDD, events) for t in times]
    waves["lat_q_n"] = [2 * VDD - LEVEL - v for v in waves["lat_q"]]
    with pytest.raises(MeasureError, match=r"\(clk_rise_q_rise\) never crosses"):
        benches.edge_delays(times, waves, benches.EDGES["mcml_dlat_1"])


def test_xor_arcs_cover_every_arc_once():
    # each input switching both ways with the other held at both levels, and Y = A ^ B
    state, seen = {"a": True, "b": True}, set()
    for name, pin, rising, output_rising in benches.XOR_ARCS:
        other = "b" if pin == "a" else "a"
        assert state[pin] != rising
        state[pin] = rising
        assert name == f"{pin}_{'rise' if rising else 'fall'}_{other}_" + \
            ("high" if state[other] else "low")
        assert output_rising == (state["a"] != state["b"])
        seen.add((pin, rising, state[other]))
    assert len(seen) == 8


# ----------------------------------------------------------------------------------------------
# the waveform files
# ----------------------------------------------------------------------------------------------
FILES = {"swing": (benches.SWING_WAVES, len(benches.SWING_COLUMNS), benches.swing_figures),
         "tail":  (benches.TAIL_WAVES, len(benches.TAIL_COLUMNS), benches.tail_figures),
         "delay": (benches.DELAY_WAVES, len(benches.DELAY_COLUMNS), benches.delay_figures)}


def rows(count, times):
    return "".join(" ".join(f"{t:.6e} 1.0" for _ in range(count)) + "\n" for t in times)


def short_row(count):
    # a last row that lost its last number
    return " ".join((["2e-9", "1.0"] * count)[:-1]) + "\n"


@pytest.mark.parametrize("bench", sorted(FILES))
def test_missing_file(tmp_path, bench):
    name, _, figures = FILES[bench]
    with pytest.raises(MeasureError, match=f"{name} is missing"):
        figures(tmp_path)


@pytest.mark.parametrize("bench", sorted(FILES))
@pytest.mark.parametrize("kind, message", [
    ("empty", "holds no waveform"),
    ("garbled", "garbled line"),
    ("short row", "numbers, expected"),
    ("not finite", "not finite"),
    ("cut off", "ends at 1.0 ns"),
])
def test_bad_file(tmp_path, bench, kind, message):
    name, count, figures = FILES[bench]
    good = rows(count, [0.0, 0.5e-9, 1e-9])
    text = {"empty":      "",
            "garbled":    good.replace("1.0", "1.x", 1),
            "short row":  good + short_row(count),
            "not finite": good.replace("1.0", "nan", 1),
            "cut off":    good}[kind]
    (tmp_path / name).write_text(text)
    with pytest.raises(MeasureError, match=message):
        figures(tmp_path)


def test_swing_file_cut_mid_state(tmp_path):
    # a run that stopped after the first state
    swing_file(tmp_path)
    lines = (tmp_path / benches.SWING_WAVES).read_text().splitlines()
    (tmp_path / benches.SWING_WAVES).write_text("\n".join(lines[:300]) + "\n")
    with pytest.raises(MeasureError, match="ends at 29.9 ns, before 40.0 ns"):
        benches.swing_figures(tmp_path)


# ----------------------------------------------------------------------------------------------
# the post scripts as signoff runs them
# ----------------------------------------------------------------------------------------------
def posted(unit, buf_names, xor_names, kit=False, latch_names=()):
    names = [f"mcml_buf_1_{unit}"] + [f"mcml_buf_1_{name}_{unit}" for name in buf_names]
    for cell in [XOR] + [KIT] * kit:
        names += [f"{cell}_{unit}"] + [f"{cell}_{name}_{unit}" for name in xor_names]
    if latch_names:
        names += [f"{LATCH}_{unit}"] + [f"{LATCH}_{name}_{unit}" for name in latch_names]
    return names


POSTED = {"swing": (swing_file, posted("mv", ["a_high", "a_low"], XOR_STATES,
                                       latch_names=LAT_STATES)),
          "tail":  (tail_file, posted("ua", ["a_high", "a_low"], XOR_STATES,
                                      latch_names=LAT_STATES)),
          "delay": (delay_file, posted("ps", ["fall", "rise"], XOR_ARCS, kit=True,
                                       latch_names=[edge[0] for edge in
                                                    benches.EDGES[LATCH]]))}


def post(bench, env):
    return subprocess.run([sys.executable, str(ROOT / f"benches/{bench}/post.py")], env=env,
                          capture_output=True, text=True)


@pytest.mark.parametrize("bench", sorted(POSTED))
def test_post_prints_figures(tmp_path, bench):
    make, names = POSTED[bench]
    make(tmp_path)
    result = post(bench, {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == names


@pytest.mark.parametrize("bench", sorted(POSTED))
def test_post_fails_without_waves(tmp_path, bench):
    result = post(bench, {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert f"{bench} post: " in result.stderr and "is missing" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("bench", sorted(POSTED))
def test_post_fails_without_folder(bench):
    result = post(bench, {})
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


# ----------------------------------------------------------------------------------------------
# second values from ngspice: extracted netlists at typ_1p20V_25C (tt, 1.2 V, 25 C)
# ----------------------------------------------------------------------------------------------
CORNER     = "typ_1p20V_25C"
EXTRACTED  = [ROOT / "build/extracted/mcml_bias.spice", ROOT / "build/extracted/mcml_buf_1.spice"]
# the decks also hold mcml_xor2_1, mcml_dlat_1 and the kit's XOR2, which these tests do not
# judge, so their schematics serve
PASSENGERS = [ROOT / "cells/mcml_xor2_1/mcml_xor2_1.spice",
              ROOT / "cells/mcml_dlat_1/mcml_dlat_1.spice",
              ngspice.PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
SWING_TOL  = 0.15          # swing against the tail times one load's resistance
DELAY_TOL  = 0.35          # delay against 0.69 R C


def bench_template(bench, folder):
    # the bench's deck with the placeholders of mcml/opcheck.py in place of signoff's header
    lines = (ROOT / f"benches/{bench}/{bench}.sp").read_text().splitlines()
    header = [lines[0], ".lib {LIB} {CORNER}", ".lib {RES} {RES_CORNER}", ".temp {TEMP}",
              "{NETLISTS}"]
    body = "\n".join(lines[1:]).replace("{vdd", "{VDD")
    path = Path(folder) / f"{bench}.sp"
    path.write_text("\n".join(header) + "\n" + body + "\n")
    return path


def wire_capacitance(netlist, net):
    # extracted coupling capacitors on net, each taken to ground, and the one to the opposite
    # output twice, because that output moves the other way
    opposite = {"Y": "Y_N", "Y_N": "Y"}[net]
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].upper().startswith("C") and net in words[1:3]:
            other = words[2] if words[1] == net else words[1]
            total += float(words[3]) * (2 if other == opposite else 1)
    if total <= 0.0:
        raise MeasureError(f"{Path(netlist).name} holds no capacitor on {net}")
    return total


@pytest.fixture(scope="module")
def bench_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    for bench in ("swing", "tail", "delay"):
        opcheck.run(bench_template(bench, folder), CORNER, EXTRACTED + PASSENGERS, (),
                    folder / bench)
    return folder


@pytest.mark.ngspice
def test_swing_against_load_alone(bench_runs, tmp_path):
    # each state's swing against its tail times the resistance of one load PMOS, run alone at
    # the bench's VBP with its drain swept, at that tail (extracted netlists, typ_1p20V_25C)
    times, waves = measure.read_columns(bench_runs / "swing" / benches.SWING_WAVES,
                                        benches.SWING_COLUMNS)
    swings = benches.state_swings(times, waves, "mcml_buf_1")
    vbp = benches.settled(times, waves["vbp"], benches.STATES["mcml_buf_1"][0][2],
                          benches.SWING_DRIFT)
    tails = benches.state_tails(*measure.read_columns(bench_runs / "tail" / benches.TAIL_WAVES,
                                                      benches.TAIL_COLUMNS), "mcml_buf_1")
    load = schematic.read(opcheck.BUFFER).device("XML1")
    assert (load.model, load.w, load.l) == ("sg13_lv_pmos", 0.6, 0.2)
    opcheck.run(ROOT / "tests/cases/case_load_dc.sp", CORNER, [], (), tmp_path,
                values={"VBP": vbp, "W_LOAD": load.w * 1e-6, "L_LOAD": load.l * 1e-6})
    drains, currents = measure.read_columns(tmp_path / "load_dc.txt", ("i_vd",))
    vdd = opcheck.CORNERS[CORNER][1]
    for state, swing in swings.items():
        tail = tails[state]
        drop = vdd - measure.crossing(drains, currents["i_vd"], tail, False, name="load current")
        resistance = drop / tail
        hand = tail * resistance
        print(f"{state}: swing {swing * 1e3:.1f} mV, tail {tail * 1e6:.3f} uA, VBP {vbp:.4f} V,"
              f" load {resistance * 1e-3:.2f} kOhm, hand {hand * 1e3:.1f} mV")
        assert abs(swing / hand - 1.0) <= SWING_TOL


def without_wires(netlist, folder):
    # a copy of the extracted cell without its wire capacitors
    lines = [line for line in Path(netlist).read_text().splitlines()
             if not line.upper().startswith("CW")]
    path = Path(folder) / f"{Path(netlist).stem}_devices.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.ngspice
def test_delay_against_rc(bench_runs, tmp_path):
    # the worst delay against 0.69 R C (extracted netlists, typ_1p20V_25C). R is the bench's
    # swing over its tail. C on Y is the extracted wire capacitance, the cell's own devices by AC
    # at the middle of the swing, and the load's input capacitance from the charge that ideal
    # sources give its A and A_N over the MCML swing.
    swing = benches.swing_figures(bench_runs / "swing")["mcml_buf_1_mv"] * 1e-3
    tail = benches.tail_figures(bench_runs / "tail")["mcml_buf_1_ua"] * 1e-6
    delay = benches.delay_figures(bench_runs / "delay")["mcml_buf_1_ps"] * 1e-12
    vdd = opcheck.CORNERS[CORNER][1]

    # the load's input
    opcheck.run(ROOT / "tests/cases/case_input_cap.sp", CORNER, EXTRACTED, (), tmp_path / "in")
    times, waves = measure.read_columns(tmp_path / "in/input_cap.txt", ("i_va", "i_van"))
    inputs = []
    for name in ("i_va", "i_van"):
        static = measure.average(times, waves[name], 0.5e-9, 0.9e-9)
        for start in (0.9e-9, 2.9e-9):
            inputs.append(measure.charge_over_swing(times, waves[name], start, start + 2e-9,
                                                    LEVEL, static))
    load = sum(inputs) / len(inputs)

    # the cell's own devices and wires
    devices = opcheck.run(ROOT / "tests/cases/case_output_cap.sp", CORNER,
                          [EXTRACTED[0], without_wires(EXTRACTED[1], tmp_path)],
                          ("c_high", "c_low"), tmp_path / "out", values={"YMID": vdd - swing / 2})
    own = (devices["c_high"] + devices["c_low"]) / 2
    wire = wire_capacitance(EXTRACTED[1], "Y")

    resistance = swing / tail
    hand = 0.69 * resistance * (wire + own + load)
    print(f"delay {delay * 1e12:.1f} ps, R {resistance * 1e-3:.2f} kOhm, wire {wire * 1e15:.3f}"
          f" fF, own devices {own * 1e15:.3f} fF, load input {load * 1e15:.3f} fF,"
          f" hand {hand * 1e12:.1f} ps, without the own devices"
          f" {0.69 * resistance * (wire + load) * 1e12:.1f} ps")
    assert abs(delay / hand - 1.0) <= DELAY_TOL
