# ----------------------------------------------------------------------------------------------
# test_sleep.py  current in sleep, wake-up and SG shift figures
# ----------------------------------------------------------------------------------------------
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from mcml import measure, opcheck, schematic, sleep
from mcml.measure import MeasureError
from mcml.opcheck import CheckError

ROOT   = Path(__file__).resolve().parent.parent
VDD    = 1.20
TIMES  = [i * 0.1e-9 for i in range(1251)]         # 0 to 125 ns
STEP   = 5.05e-9                                   # SLEEP_N crosses VDD/2
ASLEEP = 5e-9                                      # supply current asleep
FINAL  = 20e-6                                     # and awake
AWAKE  = 1.18                                      # SG awake
LIMIT  = 0.020                                     # the specification's SG shift
CELLS  = tuple(sleep.PREFIXES)
BUF, XOR, LATCH = CELLS
STATES = {cell: [name for name, _, _ in sleep.STATES[cell]] for cell in CELLS}
BUF_STATES, XOR_STATES = STATES[BUF], STATES[XOR]
SG_CASES   = [f"{mode}_{d}" for mode in sleep.MODES for d in sleep.DIRECTIONS]


# ----------------------------------------------------------------------------------------------
# waveforms
# ----------------------------------------------------------------------------------------------
def piecewise(points, times=TIMES):
    # linear between (time, value) points, constant beyond the ends
    values = []
    for t in times:
        if t <= points[0][0]:
            values.append(points[0][1])
            continue
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                break
        else:
            values.append(points[-1][1])
    return values


def waking(awake_at=6.0e-9, final=FINAL, asleep=ASLEEP):
    # asleep until SLEEP_N rises, then a step to half the final current, a ramp that reaches
    # 85 % of it at awake_at and the final value 1 ns later
    return piecewise([(0.0, asleep), (5.0e-9, asleep), (5.1e-9, 0.5 * final),
                      (awake_at, 0.85 * final), (awake_at + 1e-9, final), (TIMES[-1], final)])


def cell_waves(cell, sleep_currents=None, wake=None, shifts=None):
    # one cell's columns; shifts holds V(SG forced) - V(SG reference) of each case
    prefix = sleep.PREFIXES[cell]
    states = STATES[cell]
    currents = sleep_currents or {}
    shifts = {case: 0.3e-3 for case in SG_CASES} | (shifts or {})
    waves = {f"{prefix}_asleep_{state}": [currents.get(state, ASLEEP)] * len(TIMES)
             for state in states}
    waves[f"{prefix}_waking"] = wake or waking()
    references = {"asleep": [1e-8] * len(TIMES),
                  "awake": piecewise([(0.0, 0.0), (5.0e-9, 0.0), (6.0e-9, AWAKE)])}
    for mode in sleep.MODES:
        waves[f"{prefix}_sg_{mode}"] = references[mode]
        for d in sleep.DIRECTIONS:
            shift = shifts[f"{mode}_{d}"]
            if not callable(shift):
                shift = [shift] * len(TIMES)
            else:
                shift = [shift(t) for t in TIMES]
            waves[f"{prefix}_sg_{mode}_{d}"] = [r + s for r, s in zip(references[mode], shift)]
    return waves


def all_waves(buf=None, xor=None, sleep_n=None, latch=None):
    waves = {"sleep_n": sleep_n or piecewise([(0.0, 0.0), (5.0e-9, 0.0), (5.1e-9, VDD)])}
    waves |= cell_waves(BUF, **(buf or {}))
    waves |= cell_waves(XOR, **(xor or {}))
    waves |= cell_waves(LATCH, **(latch or {}))
    return waves


def write(folder, waves=None, times=TIMES):
    # wrdata's layout, a time column before every vector
    waves = waves or all_waves()
    lines = [" ".join(f"{t:.9e} {waves[name][i]:.12e}" for name in sleep.COLUMNS)
             for i, t in enumerate(times)]
    (Path(folder) / sleep.WAVES).write_text("\n".join(lines) + "\n")
    return folder


# ----------------------------------------------------------------------------------------------
# the deck writes the columns that the module reads
# ----------------------------------------------------------------------------------------------
DECK_VECTORS = ["v(wake)", "i(vbsh)", "i(vbsl)", "i(vbw)",
                "v(xbsh.xdut.sg)", "v(xbsi.xdut.sg)", "v(xbso.xdut.sg)",
                "v(xbw.xdut.sg)", "v(xbwi.xdut.sg)", "v(xbwo.xdut.sg)",
                "i(vxshh)", "i(vxslh)", "i(vxsll)", "i(vxshl)", "i(vxw)",
                "v(xxshh.xdut.sg)", "v(xxsi.xdut.sg)", "v(xxso.xdut.sg)",
                "v(xxw.xdut.sg)", "v(xxwi.xdut.sg)", "v(xxwo.xdut.sg)",
                "i(vlshh)", "i(vlsll)", "i(vlslh)", "i(vlshl)", "i(vlw)",
                "v(xlshh.xdut.sg)", "v(xlsi.xdut.sg)", "v(xlso.xdut.sg)",
                "v(xlw.xdut.sg)", "v(xlwi.xdut.sg)", "v(xlwo.xdut.sg)"]


def deck_text():
    return (ROOT / "benches/sleep/sleep.sp").read_text().replace("\n+", " ")


def test_deck_writes_the_columns_in_order():
    line = next(line for line in deck_text().splitlines() if line.startswith("wrdata"))
    assert line.split()[1] == sleep.WAVES
    assert line.split()[2:] == DECK_VECTORS
    assert len(DECK_VECTORS) == len(sleep.COLUMNS)


def test_deck_copies_in_their_states():
    # each measured copy's inputs, SLEEP_N and supply
    lines = {line.split()[0]: line.split()[1:] for line in deck_text().splitlines()
             if line.startswith("x")}
    assert lines["xbsh"] == ["high", "low", "asleep", "bsh", "vdd", "sleep_buf"]
    assert lines["xbsl"] == ["low", "high", "asleep", "bsl", "vdd", "sleep_buf"]
    assert lines["xbw"] == ["high", "low", "wake", "bw", "vdd", "sleep_buf"]
    states = {"xxshh": "high low high low", "xxslh": "low high high low",
              "xxsll": "low high low high", "xxshl": "high low low high"}
    for name, inputs in states.items():
        assert lines[name] == inputs.split() + ["asleep", name[1:], "vdd", "sleep_xor"]
    # the latch's copies as D, then CLK, in the order of its states in the tail bench
    states = {"xlshh": "high low high low", "xlsll": "low high low high",
              "xlslh": "low high high low", "xlshl": "high low low high"}
    for name, inputs in states.items():
        assert lines[name] == inputs.split() + ["asleep", name[1:], "vdd", "sleep_lat"]
    assert lines["xlw"] == ["high", "low", "high", "low", "wake", "lw", "vdd", "sleep_lat"]
    for prefix, fixture in (("xb", "sleep_buf"), ("xx", "sleep_xor"), ("xl", "sleep_lat")):
        for copy, mode in (("si", "asleep"), ("so", "asleep"), ("wi", "wake"), ("wo", "wake")):
            assert lines[prefix + copy][-4:] == [mode, "vdd", "vdd", fixture]
            assert lines[prefix + copy][:2] == ["high", "low"]


def test_deck_forces_10_na_each_way():
    sources = {line.split()[0]: line.split()[1:] for line in deck_text().splitlines()
               if re.match(r"i[bxl][sw][io]\b", line)}
    assert len(sources) == 12
    for name, (plus, minus, value) in sources.items():
        node = f"x{name[1:]}.xdut.sg"
        assert value == "10n"
        assert (plus, minus) == (("0", node) if name.endswith("i") else (node, "0"))


@pytest.mark.parametrize("fixture, awake", [("sleep_buf", ["xdrive", "xload"]),
                                             ("sleep_xor", ["xdrivea", "xdriveb", "xload"]),
                                             ("sleep_lat", ["xdrived", "xdrivec", "xload"])])
def test_deck_holds_sg_in_the_operating_point(fixture, awake):
    # SG of the cell under test from 0 V, of its drivers and load from VDD, in every copy
    body = re.search(rf"(?ms)^\.subckt {fixture} .*?^\.ends {fixture}$", deck_text()).group(0)
    held = re.findall(r"v\((\w+)\.sg\)=(\S+)", body)
    assert sorted(held) == sorted([("xdut", "0")] + [(name, "{vdd}") for name in awake])
    instances = [line.split()[0] for line in body.splitlines() if line.startswith("x")
                 and line.split()[-1] in ("mcml_buf_1", "mcml_xor2_1", "mcml_dlat_1")]
    assert sorted(instances) == sorted(["xdut"] + awake)
    assert len(re.findall(r"(?m)^\.ic ", deck_text())) == 3


# ----------------------------------------------------------------------------------------------
# current in sleep
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("high, low", [(5e-9, 7e-9), (7e-9, 5e-9)])
def test_sleep_worst_either_order(tmp_path, high, low):
    found, errors = sleep.figures(write(tmp_path, all_waves(
        buf={"sleep_currents": {"a_high": high, "a_low": low}})))
    assert not errors
    assert found[f"{BUF}_na"] == pytest.approx(7.0, rel=1e-6)
    assert found[f"{BUF}_a_high_na"] == pytest.approx(high * 1e9, rel=1e-6)


@pytest.mark.parametrize("greatest", XOR_STATES)
def test_xor_sleep_worst_of_four(tmp_path, greatest):
    found, errors = sleep.figures(write(tmp_path, all_waves(
        xor={"sleep_currents": {greatest: 150e-9}})))
    assert not errors
    assert found[f"{XOR}_na"] == pytest.approx(150.0, rel=1e-6)


@pytest.mark.parametrize("value, past", [(200.2e-9, True), (199.8e-9, False)])
def test_sleep_just_past_limit(tmp_path, value, past):
    found, _ = sleep.figures(write(tmp_path, all_waves(buf={"sleep_currents": {"a_low": value}})))
    assert (found[f"{BUF}_na"] > sleep.spec_limit(f"sleep.{BUF}_na")) is past


@pytest.mark.parametrize("drift, fails", [(0.09e-9, False), (0.11e-9, True)])
def test_sleep_settled(tmp_path, drift, fails):
    # a current moving by drift from one 10 ns window to the next
    moving = [ASLEEP + drift * t / sleep.WINDOW for t in TIMES]
    waves = all_waves()
    waves["buf_asleep_a_high"] = moving
    found, errors = sleep.figures(write(tmp_path, waves))
    assert (f"{BUF}_na" not in found) is fails
    assert any("has not settled" in error for error in errors) is fails
    assert f"{XOR}_na" in found


# ----------------------------------------------------------------------------------------------
# wake-up
# ----------------------------------------------------------------------------------------------
def wake_of(current, sleep_n=None):
    waves = all_waves(sleep_n=sleep_n)
    waves["buf_waking"] = current
    return sleep.wake_time(TIMES, current, sleep.step_time(TIMES, waves["sleep_n"]))


@pytest.mark.parametrize("awake_at", [6.0e-9, 35.0e-9, 84.0e-9])
def test_wake_time(awake_at):
    assert wake_of(waking(awake_at)) == pytest.approx(awake_at - STEP, abs=1e-13)


def test_step_at_half_of_sleep_n():
    values = piecewise([(0.0, 0.0), (5.0e-9, 0.0), (5.1e-9, 1.08)])
    assert sleep.step_time(TIMES, values) == pytest.approx(STEP, abs=1e-14)


@pytest.mark.parametrize("values", [[0.0] * len(TIMES), [-0.1] * len(TIMES)])
def test_step_never_rising_fails(values):
    with pytest.raises(MeasureError, match="never rises"):
        sleep.step_time(TIMES, values)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("error, counted", [(0.151, True), (0.149, False)])
def test_wake_band_just_past(sign, error, counted):
    # a bump at 60 ns, above or below the final value
    bump = [FINAL * (1 + sign * error) if 60e-9 <= t <= 61e-9 else v
            for t, v in zip(TIMES, waking())]
    wake = wake_of(bump)
    if counted:
        assert wake == pytest.approx(61e-9 - STEP, abs=0.1e-9)
    else:
        assert wake == pytest.approx(6e-9 - STEP, abs=1e-13)


@pytest.mark.parametrize("first, second", [(0.16, 0.30), (0.30, 0.16)])
def test_wake_last_of_two_excursions_either_order(first, second):
    # two excursions of unequal size, the later one decides
    values = [FINAL * (1 + first) if 40e-9 <= t <= 41e-9
              else FINAL * (1 - second) if 70e-9 <= t <= 71e-9 else v
              for t, v in zip(TIMES, waking())]
    assert wake_of(values) == pytest.approx(71e-9 - STEP, abs=0.1e-9)


@pytest.mark.parametrize("drift, fails", [(0.09e-6, False), (0.11e-6, True)])
def test_wake_settled(drift, fails):
    values = [v + drift * max(0.0, t - 105e-9) / sleep.WINDOW for t, v in
              zip(TIMES, waking())]
    if fails:
        with pytest.raises(MeasureError, match="has not settled"):
            wake_of(values)
    else:
        assert wake_of(values) == pytest.approx(6e-9 - STEP, abs=0.05e-9)


@pytest.mark.parametrize("at, fails", [(1040, False), (1060, True)])
def test_wake_inside_final_windows_fails(at, fails):
    # one sample 20 % low, just before or inside the 20 ns that give the final value, too short
    # to move their means
    values = waking()
    values[at] = 0.8 * FINAL
    if fails:
        with pytest.raises(MeasureError, match="inside the last 20 ns"):
            wake_of(values)
    else:
        assert wake_of(values) == pytest.approx(TIMES[at] + 0.025e-9 - STEP, abs=1e-13)


def test_wake_outside_at_end_fails():
    values = waking()
    values[-1] = FINAL * 2
    with pytest.raises(MeasureError, match="not settled|still more than"):
        wake_of(values)


def test_wake_never_woke_fails():
    # the cell stays asleep, with a spike where SLEEP_N rises
    values = [-14e-6 if 5.0e-9 < t < 5.3e-9 else ASLEEP for t in TIMES]
    with pytest.raises(MeasureError, match="did not wake|not awake"):
        wake_of(values)


def test_wake_awake_before_step_fails():
    with pytest.raises(MeasureError, match="did not wake"):
        wake_of([FINAL] * len(TIMES))


@pytest.mark.parametrize("final", [0.0, -1e-6])
def test_wake_not_positive_fails(final):
    with pytest.raises(MeasureError, match="not awake"):
        wake_of(waking(final=final, asleep=5e-6))


def test_wake_step_too_early_fails():
    early = piecewise([(0.0, 0.0), (1.0e-9, 0.0), (1.1e-9, VDD)])
    with pytest.raises(MeasureError, match="before the first"):
        wake_of(waking(), sleep_n=early)


@pytest.mark.parametrize("limit", [2e-9])
@pytest.mark.parametrize("awake_at, past", [(STEP + 2.01e-9, True), (STEP + 1.99e-9, False)])
def test_wake_just_past_limit(limit, awake_at, past):
    assert (wake_of(waking(awake_at)) > limit) is past


# ----------------------------------------------------------------------------------------------
# SG shift
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("greatest", SG_CASES)
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_sg_worst_of_four(tmp_path, greatest, sign):
    shifts = {case: sign * (5e-3 if case == greatest else 1e-3) for case in SG_CASES}
    found, errors = sleep.figures(write(tmp_path, all_waves(xor={"shifts": shifts})))
    assert not errors
    assert found[f"{XOR}_sg_mv"] == pytest.approx(5.0, rel=1e-6)
    assert found[f"{XOR}_sg_{greatest}_mv"] == pytest.approx(5.0, rel=1e-6)
    assert found[f"{BUF}_sg_mv"] == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("first, second", [(2e-3, 3e-3), (3e-3, 2e-3)])
def test_sg_worst_either_order(tmp_path, first, second):
    shifts = {"asleep_in": first, "awake_out": -second}
    found, _ = sleep.figures(write(tmp_path, all_waves(buf={"shifts": shifts})))
    assert found[f"{BUF}_sg_mv"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("value, past", [(20.1e-3, True), (19.9e-3, False)])
def test_sg_just_past_limit(tmp_path, value, past):
    found, _ = sleep.figures(write(tmp_path, all_waves(buf={"shifts": {"awake_in": value}})))
    assert (found[f"{BUF}_sg_mv"] > LIMIT * 1e3) is past


def ramp_to(end, per_window):
    # a shift reaching `end` at the end of the run, moving by per_window over each 10 ns
    return lambda t: end - per_window * (TIMES[-1] - t) / sleep.WINDOW


@pytest.mark.parametrize("drift, fails", [(0.49e-3, False), (0.51e-3, True)])
def test_sg_settled(drift, fails):
    # a small shift that still moves
    reference = [0.0] * len(TIMES)
    forced = [ramp_to(2e-3, drift)(t) for t in TIMES]
    if fails:
        with pytest.raises(MeasureError, match="has not settled"):
            sleep.sg_shift(TIMES, forced, reference, LIMIT)
    else:
        assert sleep.sg_shift(TIMES, forced, reference, LIMIT) == pytest.approx(2e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("end, counted", [(20.1e-3, True), (19.9e-3, False)])
def test_sg_growing_just_past_limit(sign, end, counted):
    # a floating SG that the forced current still moves at the end: a figure once past the limit
    reference = [0.0] * len(TIMES)
    forced = [sign * ramp_to(end, 10e-3)(t) for t in TIMES]
    if counted:
        assert sleep.sg_shift(TIMES, forced, reference, LIMIT) == pytest.approx(end)
    else:
        with pytest.raises(MeasureError, match="has not settled"):
            sleep.sg_shift(TIMES, forced, reference, LIMIT)


def test_sg_shrinking_past_limit_fails():
    reference = [0.0] * len(TIMES)
    forced = [ramp_to(30e-3, -5e-3)(t) for t in TIMES]
    with pytest.raises(MeasureError, match="has not settled"):
        sleep.sg_shift(TIMES, forced, reference, LIMIT)


def test_floating_sg_post_keeps_sg_figure(tmp_path):
    # SG of mcml_buf_1 floats: the forced copies drift by 1.4 mV/ns and the copy that should
    # wake stays asleep, so its wake figure is left out and its SG figures are printed
    def drifting(sign):
        return lambda t: sign * 1.4e-3 * t * 1e9

    drift = {case: drifting(1.0 if case.endswith("in") else -1.0) for case in SG_CASES}
    waves = all_waves(buf={"shifts": drift, "wake": [ASLEEP] * len(TIMES)})
    result = post({"SIGNOFF_DIR": str(write(tmp_path, waves))})
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert f"{BUF}_wake_ns" not in printed and f"{XOR}_wake_ns" in printed
    assert float(printed[f"{BUF}_sg_mv"]) == pytest.approx(175.0, rel=1e-3)
    assert f"sleep post: {BUF}_wake_ns left out: " in result.stderr
    assert "did not wake" in result.stderr


# ----------------------------------------------------------------------------------------------
# the specification's limits
# ----------------------------------------------------------------------------------------------
def test_limits_of_the_specification():
    assert sleep.sg_limit(BUF) == pytest.approx(0.020)
    assert sleep.sg_limit(XOR) == pytest.approx(0.020)
    assert sleep.spec_limit(f"sleep.{BUF}_wake_ns") == pytest.approx(2.0)
    assert sleep.spec_limit(f"sleep.{XOR}_na") == pytest.approx(200)


ROW = '[[spec]]\nname = "buf_1_sg"\nfigure = "sleep.mcml_buf_1_sg_mv"\nmax = {limit}\n'


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("[[spec]\nname = ", "cannot be read"),
    ('[[spec]]\nname = "other"\nfigure = "sleep.other_mv"\nmax = 1\n', "0 binding rows"),
    (ROW.format(limit=20) + ROW.format(limit=30), "2 binding rows"),
    (ROW.format(limit=0), "no positive max"),
    (ROW.format(limit='"20"'), "no positive max"),
    (ROW.replace("max", "min").format(limit=20), "no positive max"),
])
def test_limits_file_bad(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        sleep.sg_limit(BUF, path)


def test_limits_stretch_row_ignored(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(ROW.format(limit=20) + ROW.format(limit=5) + "stretch = true\n")
    assert sleep.sg_limit(BUF, path) == pytest.approx(0.020)


def test_sg_without_limits_left_out(tmp_path):
    found, errors = sleep.figures(write(tmp_path), limits=tmp_path / "none.toml")
    assert f"{BUF}_sg_mv" not in found and f"{BUF}_wake_ns" in found
    assert any("none.toml is missing" in error for error in errors)


# ----------------------------------------------------------------------------------------------
# the waveform file
# ----------------------------------------------------------------------------------------------
def rows(times, count=len(sleep.COLUMNS)):
    return "".join(" ".join(f"{t:.6e} 1.0" for _ in range(count)) + "\n" for t in times)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match=f"{sleep.WAVES} is missing"):
        sleep.figures(tmp_path)


@pytest.mark.parametrize("kind, message", [
    ("empty", "holds no waveform"),
    ("garbled", "garbled line"),
    ("short row", "numbers, expected"),
    ("not finite", "not finite"),
    ("cut off", "ends at 60.0 ns"),
])
def test_bad_file(tmp_path, kind, message):
    good = rows([0.0, 60e-9, 125e-9])
    text = {"empty":      "",
            "garbled":    good.replace("1.0", "1.x", 1),
            "short row":  good + " ".join((["2e-9", "1.0"] * len(sleep.COLUMNS))[:-1]) + "\n",
            "not finite": good.replace("1.0", "nan", 1),
            "cut off":    rows([0.0, 30e-9, 60e-9])}[kind]
    (tmp_path / sleep.WAVES).write_text(text)
    with pytest.raises(MeasureError, match=message):
        sleep.figures(tmp_path)


# ----------------------------------------------------------------------------------------------
# the post script as signoff runs it
# ----------------------------------------------------------------------------------------------
def post(env):
    return subprocess.run([sys.executable, str(ROOT / "benches/sleep/post.py")], env=env,
                          capture_output=True, text=True)


def posted(cell, states):
    return ([f"{cell}_na"] + [f"{cell}_{state}_na" for state in states] + [f"{cell}_wake_ns"]
            + [f"{cell}_sg_mv"] + [f"{cell}_sg_{case}_mv" for case in SG_CASES])


def test_post_prints_figures(tmp_path):
    result = post({"SIGNOFF_DIR": str(write(tmp_path))})
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == [name for cell in CELLS for name in posted(cell, STATES[cell])]
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed[f"{BUF}_wake_ns"]) == pytest.approx((6e-9 - STEP) * 1e9, rel=1e-4)
    assert float(printed[f"{BUF}_na"]) == pytest.approx(ASLEEP * 1e9, rel=1e-4)


def test_post_fails_without_waves(tmp_path):
    result = post({"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert "sleep post: " in result.stderr and "is missing" in result.stderr
    assert result.stdout == ""


def test_post_fails_without_folder():
    result = post({})
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_post_without_step_leaves_out_wake(tmp_path):
    waves = all_waves(sleep_n=[0.0] * len(TIMES))
    result = post({"SIGNOFF_DIR": str(write(tmp_path, waves))})
    assert result.returncode == 0
    assert "_wake_ns" not in result.stdout and "_sg_mv" in result.stdout
    assert result.stderr.count("never rises") == len(CELLS)


# ----------------------------------------------------------------------------------------------
# sleep entry (check entry of mcml/opcheck.py)
# ----------------------------------------------------------------------------------------------
def entry_values(**changes):
    values = {f"{cell}_{name}": value for cell in ("buf", "xor")
              for name, value in (("entry_ns", 0.06), ("sleep", 2e-9), ("sg", 1e-5),
                                  ("sgb", 1.32))}
    return values | changes


def test_entry_agrees():
    assert opcheck.judge_entry(entry_values(), 1.32) == []


@pytest.mark.parametrize("cell", ["buf", "xor"])
@pytest.mark.parametrize("name, value, misses", [
    ("sg", 0.101, True), ("sg", 0.099, False),
    ("sgb", 0.659, True), ("sgb", 0.661, False),
    ("sleep", 200.1e-9, True), ("sleep", 199.9e-9, False), ("sleep", -1e-12, True),
])
def test_entry_just_past_each_limit(cell, name, value, misses):
    found = opcheck.judge_entry(entry_values(**{f"{cell}_{name}": value}), 1.32)
    assert bool(found) is misses
    assert all(line.startswith(f"{cell}: ") for line in found)


@pytest.mark.parametrize("entry", [0.0, -0.01])
def test_entry_before_sleep_n_fails(entry):
    with pytest.raises(CheckError, match="not after it"):
        opcheck.judge_entry(entry_values(xor_entry_ns=entry), 1.32)


# ----------------------------------------------------------------------------------------------
# the current in sleep against a hand estimate from the footer's off-state leakage, at ff,
# 1.32 V, 125 C, where the off devices carry all of it (extracted netlists)
# ----------------------------------------------------------------------------------------------
HAND_CORNER = "fast_1p32V_125C"
HAND_TOL    = 0.25
BOLTZMANN   = 1.380649e-23
CHARGE      = 1.602176634e-19
GATE_STEP   = 0.05                                 # gate voltage of the slope device


def hand_sleep_current(corner, folder):
    # 2 I_F(V_FT) + I_N(VDD) + I_K. I_F is one footer half alone with its gate at 0 V and its
    # drain at V_FT, and I_N the restorer NMOS, of the same length, with its drain at VDD. The
    # tail above each footer half carries the same subthreshold current with its gate at VBN, so
    # for equal thresholds V_FT = VBN - n Ut ln(L_tail / L_footer), with n from the footer
    # half's own slope. I_K is the keeper alone, off, across VDD.
    cell = schematic.read(opcheck.BUFFER)
    devices = {name: cell.device(name) for name in ("XMF1", "XMT1", "XMIN", "XMK")}
    assert devices["XMIN"].l == devices["XMF1"].l and devices["XMT1"].w == devices["XMF1"].w
    fills = {f"{key}_{name}": getattr(device, key.lower()) for name, device in devices.items()
             for key in ("W", "L")}
    netlists = sleep.NETLISTS["extracted"][:2]
    parts = opcheck.run(ROOT / "tests/cases/case_sleep_off_devices.sp", corner, netlists,
                        ("vbn_v", "slope_a", "keeper_a"), folder, values=fills)
    drains, currents = measure.read_columns(folder / "off_sweep.txt", ("i_vd",))
    footer = [-i for i in currents["i_vd"]]
    _, vdd, temp = opcheck.CORNERS[corner]
    thermal = BOLTZMANN * (temp + 273.15) / CHARGE
    at_vdd = measure.value_at(drains, footer, vdd)
    slope = GATE_STEP / (thermal * math.log(parts["slope_a"] / at_vdd))
    v_ft = parts["vbn_v"] - slope * thermal * math.log(devices["XMT1"].l / devices["XMF1"].l)
    at_ft = measure.value_at(drains, footer, v_ft)
    hand = 2 * at_ft + at_vdd * devices["XMIN"].w / devices["XMF1"].w + parts["keeper_a"]
    print(f"VBN {parts['vbn_v']:.4f} V, n {slope:.3f}, V_FT {v_ft:.4f} V, footer half"
          f" {at_ft * 1e9:.3f} nA, restorer NMOS {at_vdd * 1e9:.3f} nA, keeper"
          f" {parts['keeper_a'] * 1e9:.3f} nA, hand {hand * 1e9:.3f} nA")
    return hand


@pytest.mark.ngspice
def test_sleep_current_against_hand(tmp_path):
    found, errors = sleep.simulate(tmp_path / "bench", HAND_CORNER, sleep.NETLISTS["extracted"])
    hand = hand_sleep_current(HAND_CORNER, tmp_path / "parts")
    for cell in CELLS:
        current = found[f"{cell}_na"] * 1e-9
        print(f"{cell}: {current * 1e9:.3f} nA against {hand * 1e9:.3f} nA by hand,"
              f" {(current / hand - 1) * 100:+.1f} %")
        assert abs(current / hand - 1.0) <= HAND_TOL
