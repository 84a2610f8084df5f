# ----------------------------------------------------------------------------------------------
# test_spread.py  energy per input transition, NED and NSD
# ----------------------------------------------------------------------------------------------
import itertools
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from mcml import measure, ngspice, opcheck, spread
from mcml.measure import MeasureError

ROOT   = Path(__file__).resolve().parent.parent
VDD    = 1.20
LEVEL  = 0.30                                      # MCML input swing of the drivers
LIMITS = {row["name"]: row for row in
          tomllib.loads((ROOT / "signoff/mcml.limits.toml").read_text())["spec"]}

TIMES  = [i * 10e-12 for i in range(3301)]         # 0 to 33 ns
SWITCH = 20e-12                                    # inputs take their new state this late
PULSE  = (0.2e-9, 0.4e-9, 0.6e-9)                  # triangle of extra current in each cycle
BASE   = {"mcml_buf_1": 24e-15, "mcml_xor2_1": 24e-15, "sg13g2_xor2_1": 5e-15,
          "mcml_dlat_1": 24e-15}

# the deck's sequences: the held state, then the state of each cycle
SEQUENCES = {"mcml_buf_1":    ("0", ["0", "1", "1", "0"]),
             "mcml_xor2_1":   ("00", ["00", "01", "00", "10", "00", "11", "01", "01",
                                      "10", "01", "11", "10", "10", "11", "11", "00"])}
SEQUENCES["sg13g2_xor2_1"] = SEQUENCES["mcml_xor2_1"]
SEQUENCES["mcml_dlat_1"] = ("11", "00 00 01 00 10 00 11 01 01 10 00 00 01 11 10 01 10 10 11 11"
                                  " 10 00 10 00 11 00 10 01 00 10 10 11".split())
CELLS = {cell.name: cell for cell in spread.CELLS}
LATCH = "mcml_dlat_1"


def walk(cell, sequence):
    # each cycle's (state before, input state after), and the full state held in each cycle.
    # A latch's full state adds Q while CLK is low, and D and CLK falling together store the
    # new D.
    held, states = sequence
    before, keys, fulls = held, [], []
    for after in states:
        keys.append((before, after))
        if cell.stored is None or after[-1] == "1":
            before = after
        else:
            before = after + (before[2] if before[1] == "0" else after[0])
        fulls.append(before)
    return keys, fulls


def pairs_of(name):
    cell = CELLS[name]
    return list(itertools.product(cell.start_states(), cell.states()))


# ----------------------------------------------------------------------------------------------
# waveform files in the deck's layout
# ----------------------------------------------------------------------------------------------
def states_in_time(cell, sequence):
    # the input state at every time point
    held, states = sequence
    found = []
    for t in TIMES:
        k = math.floor((t - cell.first - SWITCH) / spread.CYCLE + 1e-6)
        found.append(held if k < 0 else states[min(k, len(states) - 1)])
    return found


def supply_current(cell, energies, sequence):
    # a constant current for the base energy, and a triangle in each cycle for the rest; a
    # repeated cycle draws half as much again, so that it shows if it is taken
    current = [BASE[cell.name] / VDD / spread.CYCLE] * len(TIMES)
    seen = set()
    for k, key in enumerate(walk(cell, sequence)[0]):
        start = cell.first + k * spread.CYCLE
        energy = energies[key] * (1.5 if key in seen else 1.0)
        seen.add(key)
        extra = (energy - BASE[cell.name]) / VDD
        peak = 2 * extra / (PULSE[2] - PULSE[0])
        for i, t in enumerate(TIMES):
            rise, top, fall = (start + offset for offset in PULSE)
            if rise < t < fall:
                share = (t - rise) / (top - rise) if t <= top else (fall - t) / (fall - top)
                current[i] += peak * share
    return [-value for value in current]


def inputs(cell, sequence):
    # MCML pairs at VDD and VDD - 0.3, CMOS inputs at the rails
    states = states_in_time(cell, sequence)
    columns = {}
    for bit, (true, complement) in enumerate(cell.inputs):
        if complement is None:
            columns[true] = [VDD if state[bit] == "1" else 0.0 for state in states]
        else:
            columns[true] = [VDD if state[bit] == "1" else VDD - LEVEL for state in states]
            columns[complement] = [2 * VDD - LEVEL - v for v in columns[true]]
    if cell.stored is not None:
        held, _ = sequence
        fulls = walk(cell, sequence)[1]
        held_q = [held] + fulls
        stored = [q_of(held_q[max(0, min(k + 1, len(fulls)))]) for k in cycle_indices(cell)]
        true, complement = cell.stored
        columns[true] = [VDD if bit == "1" else VDD - LEVEL for bit in stored]
        columns[complement] = [2 * VDD - LEVEL - v for v in columns[true]]
    return columns


def q_of(full):
    # Q of a latch's full state: the stored bit while CLK is low, else D
    return full[2] if full[1] == "0" else full[0]


def cycle_indices(cell):
    return [math.floor((t - cell.first - SWITCH) / spread.CYCLE + 1e-6) for t in TIMES]


def default_energies(name):
    # unequal energies, each pair's own
    pairs = pairs_of(name)
    step = 0.001 if name.startswith("mcml_") else 0.3
    return {pair: BASE[name] * (1 + step * k) for k, pair in enumerate(pairs)}


def wave_file(folder, energies=None, sequences=None):
    energies = {name: default_energies(name) for name in CELLS} | (energies or {})
    sequences = SEQUENCES | (sequences or {})
    columns = {}
    for name, cell in CELLS.items():
        columns[cell.supply] = [VDD] * len(TIMES)
        columns[cell.current] = supply_current(cell, energies[name], sequences[name])
        columns.update(inputs(cell, sequences[name]))
    lines = [" ".join(f"{t:.6e} {columns[name][i]:.12e}" for name in spread.COLUMNS)
             for i, t in enumerate(TIMES)]
    path = Path(folder) / spread.WAVES
    path.write_text("\n".join(lines) + "\n")
    return path


def with_one(name, low):
    # every energy equal but one, which lies below the others by the fraction low
    energies = {pair: BASE[name] for pair in pairs_of(name)}
    energies[next(iter(energies))] = BASE[name] * (1 - low)
    return energies


def split(name, deviation):
    # half the energies above the mean and half below by deviation, so NSD equals it
    return {pair: BASE[name] * (1 + deviation * (-1) ** k) for k, pair in enumerate(pairs_of(name))}


# ----------------------------------------------------------------------------------------------
# energies from the waveforms
# ----------------------------------------------------------------------------------------------
def test_energy_of_every_pair(tmp_path):
    wave_file(tmp_path)
    found = spread.all_energies(tmp_path)
    for name in CELLS:
        expected = default_energies(name)
        assert list(found[name]) == list(expected)
        for pair, energy in expected.items():
            assert found[name][pair] == pytest.approx(energy, rel=1e-6), (name, pair)


def test_unchanged_cycles_are_in_the_set(tmp_path):
    # a high energy in an unchanged cycle alone sets NED
    energies = {pair: BASE["mcml_xor2_1"] for pair in
                itertools.product(CELLS["mcml_xor2_1"].states(), repeat=2)}
    energies[("10", "10")] *= 1.02
    wave_file(tmp_path, {"mcml_xor2_1": energies})
    found = spread.figures(spread.all_energies(tmp_path))
    assert found["mcml_xor2_1_ned_pct"] == pytest.approx(2.0 / 1.02, rel=1e-5)


@pytest.mark.parametrize("state", ["000", "001", "100", "101"])
def test_latch_holding_cycles_with_either_q_are_in_the_set(tmp_path, state):
    # a high energy in one unchanged cycle while CLK is low, with Q low or high, alone sets NED
    energies = {pair: BASE[LATCH] for pair in pairs_of(LATCH)}
    energies[(state, state[:2])] *= 1.02
    wave_file(tmp_path, {LATCH: energies})
    found = spread.figures(spread.all_energies(tmp_path))
    assert found["mcml_dlat_1_ned_pct"] == pytest.approx(2.0 / 1.02, rel=1e-5)


def test_latch_takes_24_pairs_and_leaves_out_repeats(tmp_path):
    # every repeated cycle draws half as much again, and none of them may reach the set
    wave_file(tmp_path, {LATCH: {pair: BASE[LATCH] for pair in pairs_of(LATCH)}})
    found = spread.all_energies(tmp_path)[LATCH]
    assert len(found) == 24
    assert spread.ned(found.values()) == pytest.approx(0.0, abs=1e-6)


def test_latch_q_not_following_d_fails(tmp_path):
    # Q stays low from 7 ns, where CLK and D are high
    path = wave_file(tmp_path)
    times, waves = measure.read_columns(path, spread.COLUMNS)
    waves["lq"] = [VDD - LEVEL if t > 7.1e-9 else v for t, v in zip(times, waves["lq"])]
    waves["lq_n"] = [2 * VDD - LEVEL - v for v in waves["lq"]]
    with pytest.raises(MeasureError, match=r"mcml_dlat_1: V\(lq\) - V\(lq_n\) is .* mV at"
                                           " 8.000 ns with CLK high, so Q does not follow D"):
        spread.cycle_energies(times, waves, CELLS[LATCH])


def test_latch_storing_the_old_d_fails(tmp_path):
    # D and CLK falling together at 1 ns store the old D, so the cycles from there start from
    # other states than the deck's
    path = wave_file(tmp_path)
    times, waves = measure.read_columns(path, spread.COLUMNS)
    waves["lq"] = [VDD if 1.1e-9 < t < 3.1e-9 else v for t, v in zip(times, waves["lq"])]
    waves["lq_n"] = [2 * VDD - LEVEL - v for v in waves["lq"]]
    with pytest.raises(MeasureError, match="mcml_dlat_1 has no cycle from 000 to 00, 000 to 01, and"
                                           " repeats 10 cycles where 8 are expected"):
        spread.cycle_energies(times, waves, CELLS[LATCH])


def test_negative_cycle_energy_is_kept(tmp_path):
    # a CMOS cell can hand charge back to its supply in a cycle
    energies = default_energies("sg13g2_xor2_1")
    energies[("00", "11")] = -2e-15
    wave_file(tmp_path, {"sg13g2_xor2_1": energies})
    found = spread.all_energies(tmp_path)["sg13g2_xor2_1"]
    assert found[("00", "11")] == pytest.approx(-2e-15, rel=1e-6)
    most = max(energies.values())
    assert spread.ned(found.values()) == pytest.approx((most + 2e-15) / most * 100, rel=1e-5)


# ----------------------------------------------------------------------------------------------
# NED and NSD
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("values", list(itertools.permutations([24.0, 24.3, 24.6])))
def test_ned_in_every_order(values):
    assert spread.ned(values) == pytest.approx(0.6 / 24.6 * 100)


@pytest.mark.parametrize("values", [(24.0, 24.6), (24.6, 24.0)])
def test_ned_of_two_either_order(values):
    assert spread.ned(values) == pytest.approx(0.6 / 24.6 * 100)


def test_nsd_against_hand():
    # population standard deviation 0.3 over a mean of 24.3
    assert spread.nsd([24.0, 24.6, 24.0, 24.6]) == pytest.approx(0.3 / 24.3 * 100)


def test_equal_energies_spread_nothing():
    assert spread.ned([24e-15] * 4) == 0.0
    assert spread.nsd([24e-15] * 4) == 0.0


@pytest.mark.parametrize("pick", [spread.ned, spread.nsd])
@pytest.mark.parametrize("values, message", [
    ([], "0 energies"),
    ([24e-15], "1 energies"),
    ([24e-15, math.nan], "not a finite number"),
    ([24e-15, math.inf], "not a finite number"),
])
def test_spread_of_bad_set_fails(pick, values, message):
    with pytest.raises(MeasureError, match=message):
        pick(values)


def test_ned_without_positive_energy_fails():
    with pytest.raises(MeasureError, match="largest energy .* is not positive"):
        spread.ned([-1e-15, 0.0])


def test_nsd_without_positive_mean_fails():
    with pytest.raises(MeasureError, match="mean energy .* is not positive"):
        spread.nsd([-3e-15, 1e-15])


# ----------------------------------------------------------------------------------------------
# the specification's limits
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("row, limit", [("buf_1_ned", spread.NED_LIMIT),
                                        ("xor2_1_ned", spread.NED_LIMIT),
                                        ("kit_xor2_ned", spread.NED_LIMIT),
                                        ("dlat_1_ned", spread.NED_LIMIT),
                                        ("buf_1_nsd", spread.NSD_LIMIT),
                                        ("xor2_1_nsd", spread.NSD_LIMIT),
                                        ("dlat_1_nsd", spread.NSD_LIMIT)])
def test_limits_are_the_specifications(row, limit):
    assert LIMITS[row]["max"] == limit


@pytest.mark.parametrize("name", ["mcml_xor2_1", "sg13g2_xor2_1", "mcml_dlat_1"])
@pytest.mark.parametrize("past, missed", [(0.001, True), (-0.001, False)])
def test_ned_just_past_limit(tmp_path, name, past, missed):
    # one energy low by the limit and a thousandth of a per cent; NSD stays below its limit
    wave_file(tmp_path, {name: with_one(name, (spread.NED_LIMIT + past) / 100)})
    found = spread.figures(spread.all_energies(tmp_path))
    assert found[f"{name}_ned_pct"] == pytest.approx(spread.NED_LIMIT + past, abs=1e-5)
    assert found[f"{name}_nsd_pct"] < spread.NSD_LIMIT
    lines = [line for line in spread.misses(found) if f" {name} " in line]
    if missed:
        assert lines == [f"spread miss: {name} NED {spread.NED_LIMIT + past:.3f} % over"
                         f" {spread.NED_LIMIT} %"]
    else:
        assert lines == []


@pytest.mark.parametrize("name", ["mcml_buf_1", "mcml_xor2_1", "sg13g2_xor2_1", "mcml_dlat_1"])
@pytest.mark.parametrize("past, missed", [(0.001, True), (-0.001, False)])
def test_nsd_just_past_limit(tmp_path, name, past, missed):
    # NED of such a split is 0.6 %, below its limit
    wave_file(tmp_path, {name: split(name, (spread.NSD_LIMIT + past) / 100)})
    found = spread.figures(spread.all_energies(tmp_path))
    assert found[f"{name}_nsd_pct"] == pytest.approx(spread.NSD_LIMIT + past, abs=1e-5)
    assert found[f"{name}_ned_pct"] < spread.NED_LIMIT
    lines = [line for line in spread.misses(found) if f" {name} " in line]
    if missed:
        assert lines == [f"spread miss: {name} NSD {spread.NSD_LIMIT + past:.3f} % over"
                         f" {spread.NSD_LIMIT} %"]
    else:
        assert lines == []


def test_buffer_just_past_ned_misses_both():
    # with four energies a NED over 1 % brings NSD over 0.3 % too
    energies = [24.0, 24.0, 24.0, 24.0 * (1 - 0.01001)]
    found = {"mcml_buf_1_ned_pct": spread.ned(energies),
             "mcml_buf_1_nsd_pct": spread.nsd(energies)}
    assert found["mcml_buf_1_ned_pct"] == pytest.approx(1.001, abs=1e-6)
    assert spread.misses(found, ["mcml_buf_1"]) == [
        "spread miss: mcml_buf_1 NED 1.001 % over 1.0 %, NSD 0.435 % over 0.3 %"]


def test_figure_at_limit_passes():
    found = {"mcml_buf_1_ned_pct": spread.NED_LIMIT, "mcml_buf_1_nsd_pct": spread.NSD_LIMIT}
    assert spread.misses(found, ["mcml_buf_1"]) == []


@pytest.mark.parametrize("found, message", [
    ({"mcml_buf_1_ned_pct": 0.5}, "no mcml_buf_1_nsd_pct to judge"),
    ({"mcml_buf_1_nsd_pct": 0.1}, "no mcml_buf_1_ned_pct to judge"),
    ({"mcml_buf_1_ned_pct": math.nan, "mcml_buf_1_nsd_pct": 0.1}, "not a finite number"),
])
def test_misses_without_figures_fails(found, message):
    with pytest.raises(MeasureError, match=message):
        spread.misses(found, ["mcml_buf_1"])


# ----------------------------------------------------------------------------------------------
# missing and garbled input
# ----------------------------------------------------------------------------------------------
def test_missing_transition_fails(tmp_path):
    # the last cycle holds 11 where the deck goes to 00
    held, states = SEQUENCES["mcml_xor2_1"]
    wave_file(tmp_path, sequences={"mcml_xor2_1": (held, states[:-1] + ["11"])})
    with pytest.raises(MeasureError, match="mcml_xor2_1 has no cycle from 11 to 00, and goes"
                                           " from 11 to 11 again at 20.000 ns"):
        spread.all_energies(tmp_path)


def test_missing_unchanged_cycle_fails(tmp_path):
    # the buffer's unchanged cycle in state 1 becomes a second 0 to 1
    wave_file(tmp_path, sequences={"mcml_buf_1": ("0", ["1", "0", "1", "0"])})
    with pytest.raises(MeasureError, match="mcml_buf_1 has no cycle from 0 to 0, 1 to 1"):
        spread.all_energies(tmp_path)


def test_undecided_pair_fails(tmp_path):
    path = wave_file(tmp_path)
    times, waves = measure.read_columns(path, spread.COLUMNS)
    waves["xa_n"] = list(waves["xa"])
    with pytest.raises(MeasureError, match=r"mcml_xor2_1: V\(xa\) - V\(xa_n\) is 0.0 mV at"
                                           " 5.000 ns, so it holds no state"):
        spread.cycle_energies(times, waves, CELLS["mcml_xor2_1"])


def test_cmos_input_between_rails_fails(tmp_path):
    path = wave_file(tmp_path)
    times, waves = measure.read_columns(path, spread.COLUMNS)
    waves["kb"] = [VDD / 2] * len(times)
    with pytest.raises(MeasureError, match=r"sg13g2_xor2_1: V\(kb\) is 0.600 V at 5.000 ns,"
                                           " between the rails"):
        spread.cycle_energies(times, waves, CELLS["sg13g2_xor2_1"])


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match=f"{spread.WAVES} is missing"):
        spread.all_energies(tmp_path)


@pytest.mark.parametrize("kind, message", [
    ("empty", "holds no waveform"),
    ("garbled", "garbled line"),
    ("short row", "numbers, expected 44"),
    ("not finite", "not finite"),
])
def test_bad_file(tmp_path, kind, message):
    path = wave_file(tmp_path)
    lines = path.read_text().splitlines()
    text = {"empty":      "",
            "garbled":    "\n".join(lines[:500] + [lines[500].replace("e", "x", 3)] + lines[501:]),
            "short row":  "\n".join(lines[:500] + [lines[500].rsplit(" ", 1)[0]] + lines[501:]),
            "not finite": "\n".join(lines[:500] + [lines[500].replace("1.200000000000e+00",
                                                                      "nan", 1)] + lines[501:]),
            }[kind]
    path.write_text(text + "\n")
    with pytest.raises(MeasureError, match=message):
        spread.all_energies(tmp_path)


def test_truncated_run_fails(tmp_path):
    # a run that stopped in the XORs' eleventh cycle
    path = wave_file(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1551]) + "\n")
    with pytest.raises(MeasureError, match="ends at 15.5 ns, before 33.0 ns"):
        spread.all_energies(tmp_path)


# ----------------------------------------------------------------------------------------------
# the post script as signoff runs it
# ----------------------------------------------------------------------------------------------
NAMES = [f"{cell}_{kind}_pct" for cell in ("mcml_buf_1", "mcml_xor2_1", "sg13g2_xor2_1",
                                          "mcml_dlat_1")
         for kind in ("ned", "nsd")]
VALUE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)")       # how signoff reads a printed figure


def post(env):
    return subprocess.run([sys.executable, str(ROOT / "benches/spread/post.py")], env=env,
                          capture_output=True, text=True)


def test_post_prints_figures_then_misses(tmp_path):
    wave_file(tmp_path)
    result = post({"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    figures = [line for line in lines if VALUE.match(line)]
    assert [line.split(" = ")[0] for line in figures] == NAMES
    assert lines[:len(NAMES)] == figures
    missed = lines[len(NAMES):]
    assert [line.split()[2] for line in missed] == ["mcml_xor2_1", "sg13g2_xor2_1", "mcml_dlat_1"]
    assert all(line.startswith("spread miss: ") for line in missed)


def test_post_fails_without_waves(tmp_path):
    result = post({"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert "spread post: " in result.stderr and "is missing" in result.stderr
    assert result.stdout == ""


def test_post_fails_without_folder():
    result = post({})
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


# ----------------------------------------------------------------------------------------------
# hand values from ngspice: extracted netlists at typ_1p20V_25C (tt, 1.2 V, 25 C)
# ----------------------------------------------------------------------------------------------
CORNER     = "typ_1p20V_25C"
IREF       = 20e-6
MCML_TOL   = 0.05          # each cycle's energy against VDD times IREF times the cycle
KIT_RANGE  = (0.9, 1.6)    # mean energy of the kit's transitions over its C V squared
KIT_LIB    = (ngspice.PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
              / f"sg13g2_stdcell_{CORNER}.lib")
KIT_XOR    = ROOT / "build/extracted/sg13g2_xor2_1.spice"


@pytest.fixture(scope="module")
def spread_run(tmp_path_factory):
    return spread.simulate(tmp_path_factory.mktemp("spread"), CORNER)


@pytest.mark.ngspice
def test_mcml_energy_against_tail(spread_run):
    # an MCML cell draws its tail whatever its inputs do; the tail follows IREF through the
    # bias cell's 1:1 mirror
    vdd = opcheck.CORNERS[CORNER][1]
    hand = vdd * IREF * spread.CYCLE
    for name in ("mcml_buf_1", "mcml_xor2_1"):
        energies = spread_run[name]
        print(f"{name}: {min(energies.values()) * 1e15:.3f} fJ to"
              f" {max(energies.values()) * 1e15:.3f} fJ, hand {hand * 1e15:.3f} fJ")
        for pair, energy in energies.items():
            assert abs(energy / hand - 1.0) <= MCML_TOL, (name, pair)


def liberty_capacitance(cell, pin):
    # the pin's capacitance in farads, from the kit's Liberty, which gives it in pF
    text = KIT_LIB.read_text()
    start = text.find(f"cell ({cell})")
    pattern = re.compile(rf"pin \({pin}\)\s*\{{[^}}]*?\bcapacitance : ([0-9.eE+-]+);")
    found = pattern.search(text, start) if start >= 0 else None
    if found is None:
        raise MeasureError(f"{KIT_LIB.name} gives no capacitance of {cell} pin {pin}")
    return float(found.group(1)) * 1e-12


def probe_netlist(folder):
    # the extracted kit cell with its NOR output net1 as a sixth port
    text = KIT_XOR.read_text()
    head = ".subckt sg13g2_xor2_1 X A B VDD VSS\n"
    if head not in text or not re.search(r"(?m)^X\S* .*\bnet1\b", text):
        raise MeasureError(f"{KIT_XOR.name} has no .subckt sg13g2_xor2_1 with its net1")
    text = text.replace(head, ".subckt xor2_probe X A B VDD VSS net1\n")
    text = text.replace(".ends sg13g2_xor2_1", ".ends xor2_probe")
    path = Path(folder) / "xor2_probe.spice"
    path.write_text(text)
    return path


@pytest.mark.ngspice
def test_kit_energy_against_cv2(spread_run, tmp_path):
    # the mean energy of the twelve transitions against C V squared of X and net1, the two
    # nodes that swing rail to rail. In the twelve X rises 4 times and net1 3 times. C of X
    # is the load's input (sg13g2_buf_1 pin A, the kit's Liberty) and the cell's own at X, C of
    # net1 the cell's own there, both by AC at the middle of the rail on the extracted cell.
    # Short-circuit current and the inner nodes that swing part way are left out, so the
    # bench reads somewhat above the hand value.
    vdd = opcheck.CORNERS[CORNER][1]
    own = opcheck.run(ROOT / "tests/cases/case_kit_node_cap.sp", CORNER,
                      [probe_netlist(tmp_path)], ("c_x_01", "c_x_10", "c_x_11", "c_net1_00"),
                      tmp_path, values={"MID": vdd / 2})
    load = liberty_capacitance("sg13g2_buf_1", "A")
    c_x = load + (own["c_x_01"] + own["c_x_10"] + own["c_x_11"]) / 3
    c_net1 = own["c_net1_00"]
    hand = (4 * c_x + 3 * c_net1) * vdd ** 2 / 12

    energies = spread_run["sg13g2_xor2_1"]
    moving = [energy for (before, after), energy in energies.items() if before != after]
    mean = sum(moving) / len(moving)
    print(f"load {load * 1e15:.3f} fF, X {c_x * 1e15:.3f} fF, net1 {c_net1 * 1e15:.3f} fF,"
          f" hand {hand * 1e15:.3f} fJ, bench {mean * 1e15:.3f} fJ, ratio {mean / hand:.3f}")
    assert KIT_RANGE[0] <= mean / hand <= KIT_RANGE[1]
