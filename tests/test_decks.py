# ----------------------------------------------------------------------------------------------
# test_decks.py  ngspice decks of the characteriser and the own arc check
# ----------------------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from mcml import arccheck, decks, gates, ngspice, points
from mcml import characterise as ch
from mcml import liberty as lib
from mcml.ngspice import CORNERS

ROOT      = Path(__file__).resolve().parent.parent
FAKE      = ROOT / "tests/cases/fake_cells.spice"
BUF       = gates.LOGIC["mcml_buf_1"]
XOR       = gates.LOGIC["mcml_xor2_1"]
LATCH     = gates.LATCHES["mcml_dlat_1"]
PAIRS     = ("A", "A_N", "B", "B_N", "D", "D_N", "CLK", "CLK_N")
OUTPUTS   = ("Y", "Y_N", "Q", "Q_N")
ENTRY     = {"levels": {**{p: ["vdd - 0.3", "vdd"] for p in PAIRS},
                        **{p: ["vdd - 0.2", "vdd - 0.1"] for p in OUTPUTS}},
             "fixture": "xbias IREF SLEEP_N VBN VBP VDD VSS mcml_bias\niref VDD IREF 20u"}
BUF_PORTS = ["A", "A_N", "Y", "Y_N", "VBN", "VBP", "SLEEP_N", "VDD", "VSS"]
XOR_PORTS = ["A", "A_N", "B", "B_N", "Y", "Y_N", "VBN", "VBP", "SLEEP_N", "VDD", "VSS"]
LAT_PORTS = ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VBN", "VBP", "SLEEP_N", "VDD", "VSS"]
NODES     = [".nodeset v(xdut.cs) = 0.4321"]
SHARES    = {"input": 0.5, "output": 0.5, "low": 0.2, "high": 0.8}
CORNER_VDD = [("typ_1p20V_25C", 1.20), ("slow_1p08V_125C", 1.08)]
EXACT     = 1e-15                                 # s, a ramp's time against its stated slew


# ----------------------------------------------------------------------------------------------
# reading a written deck
# ----------------------------------------------------------------------------------------------
def captured(monkeypatch, module=decks, output=""):
    # the decks handed to ngspice, which is not run
    written = []

    def simulate(text, folder, *args, **kwargs):
        written.append(text)
        return output
    monkeypatch.setattr(module, "simulate", simulate)
    return written


def numbers(text):
    return [float(x) for x in text.split()]


def pairs(values):
    return list(zip(values[0::2], values[1::2]))


def sources(deck):
    # each input source's first waveform, from its element line
    found = {}
    for line in deck.splitlines():
        match = re.match(r"v(\w+) \w+ 0 pwl\((.*)\)$", line)
        if match:
            found[match.group(1)] = pairs(numbers(match.group(2)))
    return found


def transients(deck):
    # (waveform of every source, load of every output, stop time) as each tran line runs
    waves, loads, runs = sources(deck), {}, []
    for line in deck.splitlines():
        match = re.match(r"alter @v(\w+)\[pwl\] = \[(.*)\]$", line)
        if match:
            waves[match.group(1)] = pairs(numbers(match.group(2)))
        match = re.match(r"alter cload_(\w+) = (\S+)$", line)
        if match:
            loads[match.group(1)] = float(match.group(2))
        if line.startswith("tran "):
            runs.append((dict(waves), dict(loads), float(line.split()[2])))
    return runs


def at(wave, t):
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    raise AssertionError(f"{t} lies outside the waveform")


def crossing(wave, level, rising, after=0.0):
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if t1 < after:
            continue
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError(f"the waveform never crosses {level}")


def edge_time(wave, low, high, rising, after=0.0):
    # 20 % to 80 % time of the edge after `after`, and the time of its midpoint
    first, second = (0.2, 0.8) if rising else (0.8, 0.2)
    start = crossing(wave, low + first * (high - low), rising, after)
    end = crossing(wave, low + second * (high - low), rising, after)
    return end - start, crossing(wave, (low + high) / 2, rising, after)


# ----------------------------------------------------------------------------------------------
# the deck readers themselves
# ----------------------------------------------------------------------------------------------
def test_edge_time_of_a_known_ramp():
    wave = [(0.0, 0.9), (1e-10, 0.9), (2e-10, 1.2), (1.0, 1.2)]
    assert edge_time(wave, 0.9, 1.2, True) == pytest.approx((0.6e-10, 1.5e-10))
    with pytest.raises(AssertionError, match="never crosses"):
        edge_time(wave, 0.9, 1.2, False)


def test_transients_keep_earlier_alters():
    deck = ("va a 0 pwl(0 1 1 1)\nvb b 0 pwl(0 2 1 2)\nalter @va[pwl] = [ 0 1 1 0 ]\n"
            "alter cload_y = 1e-15\ntran 1e-12 2e-9 0 4e-12\nalter cload_y = 2e-15\n"
            "tran 1e-12 3e-9 0 4e-12\n")
    first, second = transients(deck)
    assert first == ({"a": [(0, 1), (1, 0)], "b": [(0, 2), (1, 2)]}, {"y": 1e-15}, 2e-9)
    assert second[0] == first[0] and second[1] == {"y": 2e-15} and second[2] == 3e-9


# ----------------------------------------------------------------------------------------------
# characteriser: one edge over the whole grid
# ----------------------------------------------------------------------------------------------
def edge_deck(monkeypatch, tmp_path, cell, ports, logic, edge, corner, settle=decks.SETTLE):
    written = captured(monkeypatch)
    decks.edge_run(cell, ports, ENTRY, corner, [], tmp_path, logic, edge, NODES, settle)
    return written[0]


def check_edge(deck, logic, edge, vdd, grid, settle=decks.SETTLE, slew_of=lambda i, slew: slew):
    before, after = gates.pin_values(logic, edge.before), gates.pin_values(logic, edge.after)
    switching = logic.pairs[edge.pair]
    runs = transients(deck)
    assert len(runs) == len(grid)
    for (waves, loads, stop), (i, j) in zip(runs, grid):
        slew = slew_of(i, decks.SLEWS[i]) * 1e-9
        middles = []
        for pin in [p for pair in logic.pairs for p in pair]:
            wave, low, high = waves[pin.lower()], vdd - 0.3, vdd
            assert wave[0][1] == pytest.approx(high if before[pin] else low)
            assert wave[-1][1] == pytest.approx(high if after[pin] else low)
            if pin in switching:
                found, middle = edge_time(wave, low, high, after[pin])
                assert found == pytest.approx(slew, abs=EXACT)
                middles.append(middle)
        assert middles[0] == pytest.approx(middles[1], abs=EXACT)
        assert set(loads) == {p.lower() for p in logic.functions}
        assert all(load == pytest.approx(decks.LOADS[j] * 1e-15) for load in loads.values())
        assert stop == pytest.approx(decks.stop_time(decks.SLEWS[i], decks.LOADS[j], settle))


GRID = [(i, j) for i in range(len(decks.SLEWS)) for j in range(len(decks.LOADS))]


@pytest.mark.parametrize("corner, vdd", CORNER_VDD)
@pytest.mark.parametrize("number", range(8))
def test_edge_run_of_the_xor(monkeypatch, tmp_path, corner, vdd, number):
    # every ramp lasts its stated slew from 20 % to 80 %, both pins of the pair cross their
    # midpoint together, and every input starts in the edge's own state
    edge = gates.edges(XOR)[number]
    deck = edge_deck(monkeypatch, tmp_path, "mcml_xor2_1", XOR_PORTS, XOR, edge, corner)
    check_edge(deck, XOR, edge, vdd, GRID)
    assert NODES[0] in deck.splitlines()


@pytest.mark.parametrize("rising", [True, False])
def test_edge_run_of_the_latch_window(monkeypatch, tmp_path, rising):
    edge = gates.Edge(0, (not rising, True), rising)
    deck = edge_deck(monkeypatch, tmp_path, "mcml_dlat_1", LAT_PORTS, LATCH.logic, edge,
                     "typ_1p20V_25C", decks.SETTLE_LATCH)
    check_edge(deck, LATCH.logic, edge, 1.2, GRID, decks.SETTLE_LATCH)


@pytest.mark.parametrize("wrong", ["half slew", "other state", "other slew"])
def test_edge_run_check_catches_a_wrong_deck(monkeypatch, tmp_path, wrong):
    # the same check on a deck of another edge or with halved ramps fails
    edge = gates.edges(BUF)[0]
    deck = edge_deck(monkeypatch, tmp_path, "mcml_buf_1", BUF_PORTS, BUF, edge, "typ_1p20V_25C")
    with pytest.raises(AssertionError):
        if wrong == "half slew":
            check_edge(deck, BUF, edge, 1.2, GRID, slew_of=lambda i, slew: 2 * slew)
        elif wrong == "other state":
            check_edge(deck, BUF, gates.edges(BUF)[1], 1.2, GRID)
        else:
            check_edge(deck, BUF, edge, 1.2, GRID, slew_of=lambda i, slew: slew * 1.01)


@pytest.mark.parametrize("corner, vdd", CORNER_VDD)
def test_bench_supplies(corner, vdd):
    # the cell alone on vdd_dut and sleep_dut, the fixture on sources of its own
    lines = decks.bench("mcml_buf_1", BUF_PORTS, ENTRY, corner, [])
    assert lines[0] == "xdut a a_n y y_n vbn vbp sleep_dut vdd_dut 0 mcml_buf_1"
    assert f"vdd_dut vdd_dut 0 {vdd}" in lines and f"vsleep_dut sleep_dut 0 {vdd}" in lines
    assert f"vvdd vdd 0 {vdd}" in lines and f"vsleep sleep_n 0 {vdd}" in lines
    assert "xbias IREF SLEEP_N VBN VBP VDD VSS mcml_bias" in lines
    assert CORNERS[corner][1] == vdd


# ----------------------------------------------------------------------------------------------
# characteriser: the latch's clock and constraint decks
# ----------------------------------------------------------------------------------------------
def check_clock(deck, new, vdd, grid, slew_of=lambda i: decks.SLEWS[i] * 1e-9):
    low, high = vdd - 0.3, vdd
    fast = decks.FAST * 1e-9
    runs = transients(deck)
    assert len(runs) == len(grid)
    for (waves, loads, stop), (i, j) in zip(runs, grid):
        clock, clock_n, data, data_n = (waves[p] for p in ("clk", "clk_n", "d", "d_n"))

        # transparent on the old data, then closed, the data moves, and the clock opens
        assert clock[0][1] == pytest.approx(high) and clock_n[0][1] == pytest.approx(low)
        assert data[0][1] == pytest.approx(low if new else high)
        assert data_n[0][1] == pytest.approx(high if new else low)
        closing, _ = edge_time(clock, low, high, False)
        assert closing == pytest.approx(fast, abs=EXACT)
        assert crossing(clock, (low + high) / 2, False) < decks.DATA_MOVE
        moving, moved = edge_time(data, low, high, new)
        assert moving == pytest.approx(fast, abs=EXACT)
        assert decks.DATA_MOVE < moved < decks.CLOCK_EDGE
        for wave, rising in ((clock, True), (clock_n, False)):
            found, middle = edge_time(wave, low, high, rising, decks.CLOCK_EDGE)
            assert found == pytest.approx(slew_of(i), abs=EXACT)
            assert middle == pytest.approx(decks.CLOCK_EDGE + slew_of(i) / 1.2, abs=EXACT)
        assert all(load == pytest.approx(decks.LOADS[j] * 1e-15) for load in loads.values())
        assert stop == pytest.approx(decks.clock_stop(decks.SLEWS[i], decks.LOADS[j]))


@pytest.mark.parametrize("corner, vdd", CORNER_VDD)
@pytest.mark.parametrize("new", [True, False], ids=["D rises", "D falls"])
def test_clock_run(monkeypatch, tmp_path, corner, vdd, new):
    written = captured(monkeypatch)
    decks.clock_run("mcml_dlat_1", LAT_PORTS, ENTRY, corner, [], tmp_path, LATCH, new, NODES)
    check_clock(written[0], new, vdd, GRID)
    assert NODES[0] in written[0].splitlines()


def test_clock_check_catches_a_wrong_ramp(monkeypatch, tmp_path):
    written = captured(monkeypatch)
    decks.clock_run("mcml_dlat_1", LAT_PORTS, ENTRY, "typ_1p20V_25C", [], tmp_path, LATCH, True,
                    NODES)
    with pytest.raises(AssertionError):
        check_clock(written[0], True, 1.2, GRID, slew_of=lambda i: 0.5 * decks.SLEWS[i] * 1e-9)
    with pytest.raises(AssertionError):
        check_clock(written[0], False, 1.2, GRID)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("new", [True, False], ids=["D rises", "D falls"])
def test_constraint_run(monkeypatch, tmp_path, kind, new):
    # the data's and the clock's ramps last their own slews, each centred where it is due
    written = captured(monkeypatch)
    data_slew, clock_slew, offset = 0.08, 0.32, 0.125
    decks.constraint_run("mcml_dlat_1", LAT_PORTS, ENTRY, "slow_1p08V_125C", [], tmp_path, LATCH,
                         kind, new, data_slew, clock_slew, offset, NODES)
    (waves, loads, stop), = transients(written[0])
    low, high = 1.08 - 0.3, 1.08
    middle = decks.CLOSE - offset * 1e-9 if kind == "setup" else decks.CLOSE + offset * 1e-9
    for pin, rising in (("d", new), ("d_n", not new)):
        assert waves[pin][0][1] == pytest.approx(low if rising else high)
        assert edge_time(waves[pin], low, high, rising) == \
            pytest.approx((data_slew * 1e-9, middle), abs=EXACT)
    for pin, rising in (("clk", False), ("clk_n", True)):
        assert waves[pin][0][1] == pytest.approx(low if rising else high)
        assert edge_time(waves[pin], low, high, rising) == \
            pytest.approx((clock_slew * 1e-9, decks.CLOSE), abs=EXACT)
    assert all(load == pytest.approx(decks.CONSTRAINT_LOAD * 1e-15) for load in loads.values())
    assert stop == pytest.approx(decks.constraint_stop(offset, data_slew, clock_slew))


# ----------------------------------------------------------------------------------------------
# characteriser: which operating point each arc starts from
# ----------------------------------------------------------------------------------------------
def marked_ops(logic):
    # one node set for each static state, named by the state
    return [(state, 24e-6, [f"* nodes of {state}"], {}) for state in gates.states(logic)]


def fake_point(path, logic, edge, *rest):
    # 0.1 ns on every arc of the outputs that the edge switches
    before, after = gates.pin_values(logic, edge.before), gates.pin_values(logic, edge.after)
    moved = [pin for pin, function in logic.functions.items()
             if gates.evaluate(function, before) != gates.evaluate(function, after)]
    delays = {(source, pin): 0.1 for source in logic.pairs[edge.pair] for pin in moved}
    return points.Point(delays, {pin: 0.1 for pin in moved}, 0.0,
                        {source: 1.0 for source in logic.pairs[edge.pair]})


def fake_clock_point(path, latch, new, *rest):
    return points.Point({(latch.clock[0], pin): 0.1 for pin in latch.outputs},
                        {pin: 0.1 for pin in latch.outputs}, 0.0, {pin: 1.0 for pin in latch.clock})


def test_latch_cell_starts_each_run_from_its_own_state(monkeypatch, tmp_path):
    logic = LATCH.logic
    calls = {"data": [], "clock": [], "constraint": []}
    monkeypatch.setattr(ch, "static_run", lambda *a, **k: marked_ops(logic))
    monkeypatch.setattr(ch, "pin_capacitance",
                        lambda *a, **k: {p: 1.0 for p in ("VBN", "VBP", "SLEEP_N")})
    monkeypatch.setattr(ch, "edge_run", lambda *a, **k: calls["data"].append((a[7], a[8]))
                        or [[None] * len(decks.LOADS)] * len(decks.SLEWS))
    monkeypatch.setattr(ch, "clock_run", lambda *a, **k: calls["clock"].append((a[7], a[8]))
                        or [[None] * len(decks.LOADS)] * len(decks.SLEWS))
    monkeypatch.setattr(ch, "constraint", lambda *a, **k: calls["constraint"].append(
        (a[8], a[11], a[12])) or 0.05)
    monkeypatch.setattr(ch, "measure_point", fake_point)
    monkeypatch.setattr(ch, "measure_clock_point", fake_clock_point)
    ch.latch_cell("mcml_dlat_1", LAT_PORTS, ENTRY, "typ_1p20V_25C", [], tmp_path, LATCH, 1,
                  ROOT / "lef")

    # the data edges while transparent, from the state with the old data and CLK high
    assert sorted(edge.rising for edge, _ in calls["data"]) == [False, True]
    for edge, nodes in calls["data"]:
        assert edge.before == (not edge.rising, True)
        assert nodes == [f"* nodes of {edge.before}"]

    # the clock and constraint runs from the transparent state of the old data
    assert sorted(new for new, _ in calls["clock"]) == [False, True]
    for new, nodes in calls["clock"] + [(new, nodes) for new, nodes, _ in calls["constraint"]]:
        assert nodes == [f"* nodes of {(not new, True)}"]
    assert len(calls["constraint"]) == 2 * 2 * len(decks.CONSTRAINT_SLEWS) ** 2

    # the falling data's search starts from the rising data's limit
    assert all(guess == (None if new else 0.05) for new, _, guess in calls["constraint"])


def test_logic_cell_starts_each_edge_from_its_own_state(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(ch, "static_run", lambda *a, **k: marked_ops(XOR))
    monkeypatch.setattr(ch, "pin_capacitance",
                        lambda *a, **k: {p: 1.0 for p in ("VBN", "VBP", "SLEEP_N")})
    monkeypatch.setattr(ch, "edge_run", lambda *a, **k: calls.append((a[7], a[8]))
                        or [[None] * len(decks.LOADS)] * len(decks.SLEWS))
    monkeypatch.setattr(ch, "measure_point", fake_point)
    ch.logic_cell("mcml_xor2_1", XOR_PORTS, ENTRY, "typ_1p20V_25C", [], tmp_path, XOR, 1,
                  ROOT / "lef")
    assert len(calls) == len(gates.edges(XOR))
    for edge, nodes in calls:
        assert nodes == [f"* nodes of {edge.before}"]


# ----------------------------------------------------------------------------------------------
# characteriser: operating points, leakage and pin capacitance, run in ngspice on fake cells
# ----------------------------------------------------------------------------------------------
FAKE_ENTRY = {"levels": ENTRY["levels"],
              "fixture": "vfix_bn VBN 0 0.6\nvfix_bp VBP 0 0.3\nrfix VDD VSS 12k"}
IDLE, STEP_UA, SLEEP_OHM = 20e-6, 5e-6, 1.2e6     # see tests/cases/fake_cells.spice


def fake_state_current(logic, state):
    # the fake cells draw 5 uA more for each pair whose true pin is high
    return IDLE + STEP_UA * sum(state)


@pytest.mark.parametrize("corner, vdd", CORNER_VDD)
@pytest.mark.parametrize("cell, ports, logic", [("fake_buf", BUF_PORTS, BUF),
                                                ("fake_xor", XOR_PORTS, XOR)])
def test_static_run_leakage_is_the_cells_own(tmp_path, corner, vdd, cell, ports, logic):
    # VDD times the current of the cell's own VDD and SLEEP_N pins in each state, without the
    # fixture's 100 uA
    ops = decks.static_run(cell, ports, FAKE_ENTRY, corner, [FAKE], tmp_path, logic)
    assert [state for state, _, _, _ in ops] == gates.states(logic)
    for state, power, nodes, _ in ops:
        hand = vdd * (fake_state_current(logic, state) + vdd / SLEEP_OHM)
        assert power == pytest.approx(hand, rel=1e-6)
        assert nodes and all(line.startswith(".nodeset v(") for line in nodes)


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_pin_capacitance_of_a_fake_cell(tmp_path, corner):
    # the fake buffer has 17 fF on VBN, 3 fF from VBP to VDD and 1 fF on SLEEP_N
    ops = decks.static_run("fake_buf", BUF_PORTS, FAKE_ENTRY, corner, [FAKE], tmp_path / "op", BUF)
    found = decks.pin_capacitance("fake_buf", BUF_PORTS, FAKE_ENTRY, corner, [FAKE],
                                  tmp_path / "pins", ["VBN", "VBP", "SLEEP_N"], ops[0][2], (), BUF,
                                  (False,))
    assert found == pytest.approx({"VBN": 17.0, "VBP": 3.0, "SLEEP_N": 1.0}, rel=1e-3)


@pytest.mark.parametrize("state, a, a_n", [((False,), 0.9, 1.2), ((True,), 1.2, 0.9)])
def test_pin_capacitance_deck_holds_the_state(monkeypatch, tmp_path, state, a, a_n):
    # the data inputs sit at the state's levels, and the probe of SLEEP_N is the cell's own
    output = "cap_vbn = 1\ncap_sleep_n = 1\n"
    written = captured(monkeypatch, output=output)
    decks.pin_capacitance("mcml_buf_1", BUF_PORTS, ENTRY, "typ_1p20V_25C", [], tmp_path,
                          ["VBN", "SLEEP_N"], NODES, (), BUF, state)
    lines = written[0].splitlines()
    assert f"va a 0 {a:.6f}" in lines and f"va_n a_n 0 {a_n:.6f}" in lines
    assert "xdut a a_n y y_n probe_vbn vbp probe_sleep_n vdd_dut 0 mcml_buf_1" in lines
    assert "vprobe_sleep_n probe_sleep_n sleep_dut dc 0 ac 0" in lines
    assert "vprobe_vbn probe_vbn vbn dc 0 ac 0" in lines


def test_static_run_refuses_a_missing_figure(monkeypatch, tmp_path):
    captured(monkeypatch, output="supply0 = 2e-05\n")
    with pytest.raises(ngspice.CheckError, match="no value for sleep0"):
        decks.static_run("mcml_buf_1", BUF_PORTS, ENTRY, "typ_1p20V_25C", [], tmp_path, BUF)


# ----------------------------------------------------------------------------------------------
# characteriser: the library of one corner
# ----------------------------------------------------------------------------------------------
def fake_library_cell(name):
    pins = [lib.Pin("A", "input", capacitance=1.0)]
    return lib.Cell(name, 10.0, 24000.0, [], pins)


@pytest.fixture
def fake_characterise(monkeypatch, tmp_path):
    calls = []
    for kind in ("logic_cell", "latch_cell", "plain_cell"):
        monkeypatch.setattr(ch, kind, lambda cell, *a, kind=kind, **k:
                            calls.append((kind, cell, a)) or fake_library_cell(cell))
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for cell in ("mcml_buf_1", "mcml_dlat_1", "mcml_bias"):
        (extracted / f"{cell}.spice").write_text(f".subckt {cell} A VDD VSS\n.ends\n")
    config = tmp_path / "mcml.toml"
    config.write_text('[library]\ncells = ["mcml_buf_1", "mcml_dlat_1", "mcml_bias"]\n'
                      '[[cell]]\nname = "mcml_bias"\nbench = "bias"\n')
    return calls, config, extracted


@pytest.mark.parametrize("corner, process, vdd, temp", [("typ_1p20V_25C", "tt", 1.2, 25),
                                                        ("slow_1p08V_125C", "ss", 1.08, 125)])
def test_characterise_writes_each_cell_once(fake_characterise, tmp_path, corner, process, vdd,
                                            temp):
    calls, config, extracted = fake_characterise
    stale = tmp_path / "work" / corner / "stale.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text("from an earlier run")
    library = ch.characterise(corner, tmp_path / "out.lib", tmp_path / "work", config=config,
                              extracted=extracted)
    assert [(kind, cell) for kind, cell, _ in calls] == [
        ("logic_cell", "mcml_buf_1"), ("latch_cell", "mcml_dlat_1"), ("plain_cell", "mcml_bias")]
    assert all(args[2] == corner for _, _, args in calls)
    assert not stale.exists()
    assert (library.name, library.process, library.vdd, library.temp) == \
        (f"mcml_{corner}", process, vdd, temp)
    assert library.constraint_slews == decks.CONSTRAINT_SLEWS
    assert library.generator == ch.GENERATOR
    text = (tmp_path / "out.lib").read_text()
    assert f"library (mcml_{corner})" in text and f"nom_voltage : {lib.number(vdd)};" in text
    assert [c.name for c in library.cells] == ["mcml_buf_1", "mcml_dlat_1", "mcml_bias"]


def test_characterise_only_some_cells(fake_characterise, tmp_path):
    calls, config, extracted = fake_characterise
    library = ch.characterise("typ_1p20V_25C", tmp_path / "out.lib", tmp_path / "work",
                              config=config, extracted=extracted, only=["mcml_buf_1"])
    assert [cell for _, cell, _ in calls] == ["mcml_buf_1"]
    assert library.constraint_slews == ()
    netlists = calls[0][2][3]
    assert sorted(Path(n).name for n in netlists) == \
        ["mcml_bias.spice", "mcml_buf_1.spice", "mcml_dlat_1.spice"]


def test_characterise_a_cell_without_logic_or_bench(fake_characterise, tmp_path):
    _, config, extracted = fake_characterise
    config.write_text('[library]\ncells = ["mcml_bias"]\n')
    with pytest.raises(gates.CharacteriseError, match="neither logic nor a bench"):
        ch.characterise("typ_1p20V_25C", tmp_path / "out.lib", tmp_path / "work",
                        config=config, extracted=extracted)


def test_characterise_unknown_corner(tmp_path):
    with pytest.raises(gates.CharacteriseError, match="unknown corner 'nokit_tt'"):
        ch.characterise("nokit_tt", tmp_path / "out.lib", tmp_path)


# ----------------------------------------------------------------------------------------------
# own arc check: its logic and clock decks
# ----------------------------------------------------------------------------------------------
SLEWS_NS = list(decks.SLEWS)
LOADS_FF = list(decks.LOADS)


@pytest.mark.parametrize("corner, vdd", CORNER_VDD)
@pytest.mark.parametrize("number", range(8))
def test_arccheck_deck_of_the_xor(corner, vdd, number):
    edge = gates.edges(XOR)[number]
    deck, names = arccheck.deck("mcml_xor2_1", XOR_PORTS, ENTRY, corner, [], XOR, edge,
                                arccheck.POINTS, SHARES, SLEWS_NS, LOADS_FF, NODES)
    check_edge(deck, XOR, edge, vdd, arccheck.POINTS)
    assert NODES[0] in deck.splitlines()
    true = XOR.pairs[edge.pair][0].lower()
    sense = "rise" if edge.rising else "fall"
    assert f"meas tran tin0 when v({true})={vdd - 0.15:.6f} {sense}=1" in deck
    assert {"energy0", "static0"} <= set(names)


def test_arccheck_deck_measures_outputs_on_their_own_levels():
    edge = gates.edges(BUF)[0]
    deck, _ = arccheck.deck("mcml_buf_1", BUF_PORTS, ENTRY, "typ_1p20V_25C", [], BUF, edge,
                            [(0, 0)], SHARES, SLEWS_NS, LOADS_FF, NODES)
    assert f"meas tran first_y0 find v(y) at={decks.START:.6e}" in deck
    assert "let last_y0 = v(y)[length(v(y)) - 1]" in deck
    assert "let output_y0 = first_y0 + 0.500000 * (last_y0 - first_y0)" in deck
    assert "meas tran tout_y0 when v(y)=$&output_y0 rise=1" in deck
    assert "meas tran tout_y_n0 when v(y_n)=$&output_y_n0 fall=1" in deck


@pytest.mark.parametrize("corner, vdd", CORNER_VDD)
@pytest.mark.parametrize("new", [True, False], ids=["D rises", "D falls"])
def test_arccheck_clock_deck(corner, vdd, new):
    deck, _ = arccheck.clock_deck("mcml_dlat_1", LAT_PORTS, ENTRY, corner, [], LATCH, new,
                                  arccheck.POINTS, SHARES, SLEWS_NS, LOADS_FF, NODES)
    check_clock(deck, new, vdd, arccheck.POINTS)
    assert NODES[0] in deck.splitlines()
    for k, (i, j) in enumerate(arccheck.POINTS):
        stop = decks.clock_stop(SLEWS_NS[i], LOADS_FF[j])
        assert f"meas tran charge{k} integ i(vdd_dut) from={decks.CLOCK_EDGE:.4e} to={stop:.6e}" \
            in deck


def test_arccheck_clock_deck_check_catches_a_wrong_ramp():
    deck, _ = arccheck.clock_deck("mcml_dlat_1", LAT_PORTS, ENTRY, "typ_1p20V_25C", [], LATCH,
                                  True, arccheck.POINTS, SHARES, SLEWS_NS, LOADS_FF, NODES)
    with pytest.raises(AssertionError):
        check_clock(deck, True, 1.2, arccheck.POINTS,
                    slew_of=lambda i: 1.05 * decks.SLEWS[i] * 1e-9)


@pytest.mark.parametrize("value", ["0", "-1", "51"], ids=["zero", "negative", "above the CI step"])
def test_characterise_refuses_a_reference_step(capsys, value):
    assert ch.main(["--corner", "typ_1p20V_25C", "--out", "x.lib", "--max-step", value]) == 1
    assert "--max-step" in capsys.readouterr().err
