# ----------------------------------------------------------------------------------------------
# test_measure.py  crossings, slews and integrals of waveforms
# ----------------------------------------------------------------------------------------------
import math

import pytest

from mcml import measure
from mcml.measure import MeasureError

NS       = 1e-9
PS       = 1e-12
TRIANGLE = ([i * NS for i in range(5)], [0.0, 1.0, 0.0, 1.0, 0.0])    # crosses 0.5 four times
RAMP     = ([i * 0.1 * NS for i in range(101)], [i * 0.1 for i in range(101)])   # 1 V/ns


def write(path, rows):
    path.write_text("".join(" ".join(f"{x:.9e}" for x in row) + "\n" for row in rows))
    return path


# ----------------------------------------------------------------------------------------------
# the waveform file
# ----------------------------------------------------------------------------------------------
def test_read_columns(tmp_path):
    path = write(tmp_path / "waves.txt", [(t, 0.1 * k, t, 1.2 - 0.1 * k)
                                          for k, t in enumerate((0.0, 1 * NS, 2 * NS))])
    times, waves = measure.read_columns(path, ["y", "y_n"], stop=2 * NS)
    assert times == pytest.approx([0.0, 1 * NS, 2 * NS])
    assert waves["y"] == pytest.approx([0.0, 0.1, 0.2])
    assert waves["y_n"] == pytest.approx([1.2, 1.1, 1.0])


def test_read_columns_missing(tmp_path):
    with pytest.raises(MeasureError, match="waves.txt is missing"):
        measure.read_columns(tmp_path / "waves.txt", ["y"])


@pytest.mark.parametrize("text, message", [
    ("", "holds no waveform"),
    ("\n\n", "holds no waveform"),
    ("0 1\n", "holds no waveform"),
    ("0 1\n1e-9 x\n", "2: garbled line"),
    ("0 1\n1e-9 1.0e\n", "2: garbled line"),
    ("0 1\n1e-9\n", "2: 1 numbers, expected 2"),
    ("0 1\n1e-9 1 2\n", "2: 3 numbers, expected 2"),
    ("0 1\n1e-9 nan\n", "2: a value is not finite"),
    ("0 1\n1e-9 inf\n", "2: a value is not finite"),
    ("0 1\n1e-9 1\n1e-9 2\n", "3: time does not increase"),
    ("1e-9 1\n0 2\n", "2: time does not increase"),
], ids=["empty", "blank lines", "one line", "garbled", "cut number", "truncated row",
        "long row", "nan", "inf", "time repeats", "time falls"])
def test_read_columns_bad_file(tmp_path, text, message):
    (tmp_path / "waves.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_columns(tmp_path / "waves.txt", ["y"])


def test_read_columns_time_columns_differ(tmp_path):
    path = write(tmp_path / "waves.txt", [(0.0, 1.0, 0.0, 2.0), (1 * NS, 1.0, 1.1 * NS, 2.0)])
    with pytest.raises(MeasureError, match="2: the time columns differ"):
        measure.read_columns(path, ["a", "b"])


# a file that ends before stop was cut short
@pytest.mark.parametrize("end, fails", [(1.0 * NS, False), (0.9999995 * NS, False),
                                        (0.999998 * NS, True)],
                         ids=["at stop", "within a millionth", "short"])
def test_read_columns_stop(tmp_path, end, fails):
    path = write(tmp_path / "waves.txt", [(0.0, 0.0), (end, 1.0)])
    if fails:
        with pytest.raises(MeasureError, match="ends at 1.0 ns, before 1.0 ns"):
            measure.read_columns(path, ["y"], stop=1 * NS)
    else:
        assert measure.read_columns(path, ["y"], stop=1 * NS)[0][-1] == pytest.approx(end)


# ----------------------------------------------------------------------------------------------
# waveform checks
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("times, values, message", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "3 times against 2 values"),
    ([0.0, 1.0], [0.0, 1.0, 2.0], "2 times against 3 values"),
    ([0.0], [0.0], "at least two points"),
    ([], [], "at least two points"),
    ([0.0, 1.0, 1.0], [0.0, 0.5, 1.0], "time does not increase"),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0], "time does not increase"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], "not finite"),
    ([0.0, 1.0, math.inf], [0.0, 0.5, 1.0], "not finite"),
], ids=["short values", "short times", "one point", "no point", "time repeats", "time falls",
        "nan value", "infinite time"])
def test_bad_waveform(times, values, message):
    for call in (lambda: measure.crossing(times, values, 0.5, True),
                 lambda: measure.value_at(times, values, 0.5),
                 lambda: measure.integral(times, values, 0.0, 0.5)):
        with pytest.raises(MeasureError, match=message):
            call()


# ----------------------------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("rising, first", [(True, 0.5 * NS), (False, 1.5 * NS)],
                         ids=["rising", "falling"])
def test_crossing_sense(rising, first):
    assert measure.crossing(*TRIANGLE, 0.5, rising) == pytest.approx(first)


@pytest.mark.parametrize("rising, edge, later", [(True, 0.5 * NS, 2.5 * NS),
                                                 (False, 1.5 * NS, 3.5 * NS)],
                         ids=["rising", "falling"])
def test_crossing_around_after(rising, edge, later):
    # an edge just after `after` is taken, one just before it gives way to the next edge
    assert measure.crossing(*TRIANGLE, 0.5, rising, edge - PS) == pytest.approx(edge)
    assert measure.crossing(*TRIANGLE, 0.5, rising, edge) == pytest.approx(edge)
    assert measure.crossing(*TRIANGLE, 0.5, rising, edge + PS) == pytest.approx(later)


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_crossing_after_the_last_edge(rising):
    with pytest.raises(MeasureError, match="never crosses 0.5000 V"):
        measure.crossing(*TRIANGLE, 0.5, rising, 3.5 * NS + PS, name="y")


@pytest.mark.parametrize("level, rising", [(1.0 + 1e-9, True), (-1e-9, False)],
                         ids=["above the top", "below the bottom"])
def test_crossing_level_never_met(level, rising):
    with pytest.raises(MeasureError, match=f"y never crosses {level:.4f} V"):
        measure.crossing(*TRIANGLE, level, rising, name="y")


@pytest.mark.parametrize("level, rising, expected", [(1.0, True, 1 * NS),
                                                     (0.0, False, 2 * NS)],
                         ids=["top rising", "bottom falling"])
def test_crossing_level_touched(level, rising, expected):
    # a level that the waveform reaches at a sample and leaves again counts as crossed there
    assert measure.crossing(*TRIANGLE, level, rising) == expected


def test_crossing_level_held_from_the_start_is_not_crossed():
    with pytest.raises(MeasureError, match="never crosses"):
        measure.crossing([0.0, 1 * NS], [0.5, 1.0], 0.5, True)


def test_crossing_touched_exactly_at_after():
    # 3 ps plus (11 ps - 3 ps) rounds below 11 ps
    times = [k * PS for k in (0, 3, 11, 20)]
    assert times[1] + (times[2] - times[1]) < times[2]
    assert measure.crossing(times, [0.0, 0.0, 0.5, 1.0], 0.5, True, times[2]) == times[2]
    assert measure.crossing(times, [1.0, 1.0, 0.5, 0.0], 0.5, False, times[2]) == times[2]


@pytest.mark.parametrize("level, after", [(math.nan, None), (0.5, math.nan), (math.inf, None)],
                         ids=["nan level", "nan after", "infinite level"])
def test_crossing_not_finite(level, after):
    with pytest.raises(MeasureError, match="is not a finite number"):
        measure.crossing(*TRIANGLE, level, True, after)


# ----------------------------------------------------------------------------------------------
# transitions
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_transition_in_edge_order(rising):
    # unequal segments make a wrong order or sense give another time or none
    times = [0.0, 1 * NS, 2 * NS, 5 * NS]
    values = [0.0, 0.0, 0.5, 1.0] if rising else [1.0, 1.0, 0.5, 0.0]
    assert measure.transition(times, values, 0.2, 0.8, rising) == pytest.approx(2.4 * NS)


def test_transition_takes_the_edge_after():
    assert measure.transition(*TRIANGLE, 0.2, 0.8, True, 0.3 * NS) == pytest.approx(0.6 * NS)
    assert measure.transition(*TRIANGLE, 0.2, 0.8, True, 0.2 * NS + PS) == \
        pytest.approx(0.6 * NS)
    assert measure.transition(*TRIANGLE, 0.2, 0.8, False, 2 * NS) == pytest.approx(0.6 * NS)


@pytest.mark.parametrize("low, high", [(0.8, 0.2), (0.5, 0.5)], ids=["swapped", "equal"])
def test_transition_thresholds_out_of_order(low, high):
    with pytest.raises(MeasureError, match="are not in order"):
        measure.transition(*RAMP, low, high, True)


def test_transition_incomplete_edge():
    with pytest.raises(MeasureError, match="never crosses 0.8000 V rising"):
        measure.transition([0.0, 1 * NS], [0.0, 0.7], 0.2, 0.8, True)


# ----------------------------------------------------------------------------------------------
# values
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("t, expected", [(0.0, 0.0), (0.25 * NS, 0.25), (4 * NS, 0.0),
                                         (1.5 * NS, 0.5)],
                         ids=["first", "inside", "last", "falling"])
def test_value_at(t, expected):
    assert measure.value_at(*TRIANGLE, t) == pytest.approx(expected)


@pytest.mark.parametrize("t", [-PS, 4 * NS + PS, math.nan], ids=["before", "after", "nan"])
def test_value_at_outside(t):
    with pytest.raises(MeasureError, match="outside the waveform"):
        measure.value_at(*TRIANGLE, t)


@pytest.mark.parametrize("start, stop, expected", [(0.0, 4 * NS, 1.0), (0.25 * NS, 0.75 * NS, 0.5),
                                                   (0.5 * NS, 1.5 * NS, 0.5),
                                                   (0.9 * NS, 3.1 * NS, 1.0)],
                         ids=["whole", "inside one segment", "over a peak", "over a trough"])
def test_peak_to_peak(start, stop, expected):
    assert measure.peak_to_peak(*TRIANGLE, start, stop) == pytest.approx(expected)


@pytest.mark.parametrize("start, stop", [(-PS, 1 * NS), (1 * NS, 4 * NS + PS), (2 * NS, 2 * NS),
                                         (math.nan, 1 * NS)],
                         ids=["before the start", "after the end", "empty", "nan"])
def test_peak_to_peak_window_outside(start, stop):
    with pytest.raises(MeasureError, match="lies outside the waveform"):
        measure.peak_to_peak(*TRIANGLE, start, stop)


# ----------------------------------------------------------------------------------------------
# integrals
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("times, values", [RAMP, ([0.0, 10 * NS], [0.0, 10.0])],
                         ids=["fine", "one segment"])
def test_integral_of_ramp(times, values):
    # the area under 1 V/ns from 2.05 ns to 6.05 ns is 16.2 V ns, by hand
    assert measure.integral(times, values, 2.05 * NS, 6.05 * NS) == pytest.approx(16.2 * NS)
    assert measure.average(times, values, 2.05 * NS, 6.05 * NS) == pytest.approx(4.05)


def test_integral_at_the_ends():
    assert measure.integral(*RAMP, 0.0, 10 * NS) == pytest.approx(50 * NS)


@pytest.mark.parametrize("start, stop", [(-1e-18, 10 * NS), (0.0, 10 * NS + 1e-18),
                                         (5 * NS, 5 * NS), (6 * NS, 5 * NS),
                                         (math.nan, 5 * NS)],
                         ids=["before the start", "after the end", "empty", "reversed", "nan"])
def test_integral_window_outside(start, stop):
    with pytest.raises(MeasureError, match="lies outside the waveform"):
        measure.integral(*RAMP, start, stop)


def capacitor_current(capacitance, swing, rising, leakage=0.0):
    # C dV/dt of a raised-cosine edge of 100 ps starting at 200 ps, on a steady leakage
    times = [k * 0.5 * PS for k in range(2001)]
    current = []
    for t in times:
        slope = 0.0
        if 200 * PS < t < 300 * PS:
            slope = swing / 2 * math.pi / (100 * PS) * math.sin(math.pi * (t - 200 * PS)
                                                                / (100 * PS))
        current.append(leakage + capacitance * (slope if rising else -slope))
    return times, current


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
@pytest.mark.parametrize("leakage", [0.0, 1e-6], ids=["no leakage", "leakage"])
def test_charge_over_swing_of_capacitor(rising, leakage):
    times, current = capacitor_current(2e-15, 0.3, rising, leakage)
    found = measure.charge_over_swing(times, current, 0.0, times[-1], 0.3, leakage)
    assert found == pytest.approx(2e-15, rel=1e-4)


@pytest.mark.parametrize("swing, fails", [(0.0, True), (-0.3, True), (1e-6, False)],
                         ids=["zero", "negative", "just positive"])
def test_charge_over_swing_limit(swing, fails):
    times, current = capacitor_current(2e-15, 0.3, True)
    if fails:
        with pytest.raises(MeasureError, match="is not positive"):
            measure.charge_over_swing(times, current, 0.0, times[-1], swing)
    else:
        found = measure.charge_over_swing(times, current, 0.0, times[-1], swing)
        assert found == pytest.approx(2e-15 * 0.3 / swing, rel=1e-4)


@pytest.mark.parametrize("swing, static", [(math.nan, 0.0), (math.inf, 0.0), (0.3, math.nan)],
                         ids=["nan swing", "infinite swing", "nan static"])
def test_charge_over_swing_not_finite(swing, static):
    times, current = capacitor_current(2e-15, 0.3, True)
    with pytest.raises(MeasureError, match="is not a finite number"):
        measure.charge_over_swing(times, current, 0.0, times[-1], swing, static)


def test_switching_energy_of_static_current_is_zero():
    times = [k * PS for k in range(1001)]
    current = [20e-6] * len(times)
    energy = measure.switching_energy(times, current, 0.0, times[-1], 1.2, 20e-6)
    assert energy == pytest.approx(0.0, abs=1e-24)


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_switching_energy_of_pulse(vdd):
    # a triangle of 100 uA over 20 ps carries 1 fC above the static 20 uA
    times = [k * PS for k in range(1001)]
    current = [20e-6 + max(0.0, 100e-6 * (1 - abs(t - 500 * PS) / (10 * PS))) for t in times]
    energy = measure.switching_energy(times, current, 0.0, times[-1], vdd, 20e-6)
    assert energy == pytest.approx(vdd * 1e-15, rel=1e-9)


@pytest.mark.parametrize("vdd, static, message", [
    (0.0, 20e-6, "is not positive"), (-1.2, 20e-6, "is not positive"),
    (math.nan, 20e-6, "is not a finite number"), (1.2, math.nan, "is not a finite number"),
], ids=["zero supply", "negative supply", "nan supply", "nan static"])
def test_switching_energy_bad_arguments(vdd, static, message):
    times = [0.0, 1 * NS]
    with pytest.raises(MeasureError, match=message):
        measure.switching_energy(times, [20e-6, 20e-6], 0.0, 1 * NS, vdd, static)
