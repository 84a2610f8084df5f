# ----------------------------------------------------------------------------------------------
# test_bias.py  start-up and overshoot measurements of the bias bench
# ----------------------------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import pytest

from mcml import bias
from mcml.opcheck import CheckError

ROOT = Path(__file__).resolve().parent.parent
STEP_TIMES = [i * 0.1e-9 for i in range(6001)]          # 0 to 600 ns


def second_order(t, start, initial, change, zeta, omega):
    # step response of a loop with two poles, from start
    if t <= start:
        return initial
    x = t - start
    if zeta >= 1.0:
        return initial + change * (1 - (1 + omega * x) * math.exp(-omega * x))
    damped = omega * math.sqrt(1 - zeta ** 2)
    decay = math.exp(-zeta * omega * x)
    return initial + change * (1 - decay * (math.cos(damped * x)
                                            + zeta / math.sqrt(1 - zeta ** 2)
                                            * math.sin(damped * x)))


def wave(initial=0.36, change=-0.015, zeta=0.6, omega=2e8, start=bias.STEP, rise=None):
    # a bias net that settles from 0 V by `rise` (time constant) and steps at start
    values = []
    for t in STEP_TIMES:
        level = second_order(t, start, initial, change, zeta, omega)
        if rise is not None and t < start:
            level = initial * (1 - math.exp(-t / rise))
        values.append(level)
    return values


def write(path, waves, times=STEP_TIMES):
    lines = []
    for i, t in enumerate(times):
        lines.append(" ".join(f"{t:.6e} {column[i]:.9e}" for column in waves))
    path.write_text("\n".join(lines) + "\n")
    return path


# overshoot of a known second-order step, both directions
@pytest.mark.parametrize("change", [-0.015, 0.015])
@pytest.mark.parametrize("zeta, expected", [(0.6, 9.48), (0.5, 16.30), (1.0, 0.0)])
def test_overshoot_second_order(change, zeta, expected):
    found = bias.overshoot(STEP_TIMES, wave(change=change, zeta=zeta))
    assert found == pytest.approx(expected, abs=0.15)


def test_overshoot_ignores_what_comes_before_the_step():
    values = wave(zeta=1.0)
    values[100] = 5.0
    assert bias.overshoot(STEP_TIMES, values) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("change, fails", [(0.0011, False), (-0.0011, False), (0.0009, True),
                                           (-0.0009, True), (0.0, True)])
def test_overshoot_least_step(change, fails):
    values = wave(change=change, zeta=1.0, omega=1e9)
    if fails:
        with pytest.raises(CheckError, match="no overshoot to measure"):
            bias.overshoot(STEP_TIMES, values)
    else:
        assert bias.overshoot(STEP_TIMES, values) == pytest.approx(0.0, abs=0.5)


# phase margin to overshoot
@pytest.mark.parametrize("degrees, expected", [(58.6, 10.0), (45.0, 23.3), (65.2, 4.6)])
def test_overshoot_for_margin(degrees, expected):
    assert bias.overshoot_for_margin(degrees) == pytest.approx(expected, abs=0.1)


def test_overshoot_for_margin_falls():
    values = [bias.overshoot_for_margin(d) for d in (30, 45, 60, 75)]
    assert values == sorted(values, reverse=True)


@pytest.mark.parametrize("degrees", [0.0, 90.0, -5.0, 120.0])
def test_overshoot_for_margin_outside(degrees):
    with pytest.raises(CheckError, match="outside 0 to 90 deg"):
        bias.overshoot_for_margin(degrees)


# settling into the 5 % band
def test_settle_time_of_exponential():
    tau = 20e-9
    values = [0.4 * (1 - math.exp(-t / tau)) for t in STEP_TIMES]
    found = bias.settle_time(STEP_TIMES, values, 0.4, 0.0, 380e-9)
    assert found == pytest.approx(tau * math.log(20), abs=0.2e-9)


@pytest.mark.parametrize("error, settled", [(0.049, True), (0.051, False)])
def test_settle_band_edge(error, settled):
    values = [0.4 * (1 + error) if t < 100e-9 else 0.4 for t in STEP_TIMES]
    found = bias.settle_time(STEP_TIMES, values, 0.4, 0.0, 380e-9)
    assert found == (0.0 if settled else pytest.approx(100e-9, abs=0.11e-9))


def test_settle_never_fails():
    values = [0.5 for _ in STEP_TIMES]
    with pytest.raises(CheckError, match="still outside 5 %"):
        bias.settle_time(STEP_TIMES, values, 0.4, 0.0, 380e-9)


def test_settle_around_zero_fails():
    with pytest.raises(CheckError, match="settled value is 0 V"):
        bias.settle_time(STEP_TIMES, [0.0] * len(STEP_TIMES), 0.0, 0.0, 380e-9)


# start-up picks the slowest net, whichever it is
@pytest.mark.parametrize("slow", bias.NAMES)
def test_startup_takes_slowest(slow):
    waves = {name: wave(rise=10e-9) for name in bias.NAMES}
    waves[slow] = wave(rise=40e-9)
    found = bias.startup(STEP_TIMES, waves)
    assert found == pytest.approx(40e-9 * math.log(20), abs=0.3e-9)


def test_startup_unequal_both_orders():
    first = {"vbn1": wave(rise=10e-9), "vbp1": wave(rise=30e-9)}
    second = {"vbn1": wave(rise=30e-9), "vbp1": wave(rise=10e-9)}
    names = ("vbn1", "vbp1")
    assert bias.startup(STEP_TIMES, first, names) == pytest.approx(
        bias.startup(STEP_TIMES, second, names))
    assert bias.startup(STEP_TIMES, first, names) > 80e-9


# mean over a window
def test_mean_of_ramp():
    values = [t * 1e9 for t in STEP_TIMES]
    assert bias.mean(STEP_TIMES, values, 100e-9, 200e-9) == pytest.approx(150.0)


def test_mean_outside_waveform_fails():
    with pytest.raises(CheckError, match="no waveform from"):
        bias.mean(STEP_TIMES[:100], list(range(100)), 100e-9, 200e-9)


# the waveform file
def good_waves():
    return [wave(initial=0.48, change=0.01, rise=5e-9), wave(rise=8e-9),
            wave(initial=0.48, change=0.01, rise=20e-9), wave(zeta=0.7, rise=30e-9)]


def test_figures_from_file(tmp_path):
    write(tmp_path / bias.WAVES, good_waves())
    found = bias.figures(tmp_path)
    assert found["startup_ns"] == pytest.approx(30 * math.log(20), abs=0.3)
    assert found["overshoot_1_pct"] == pytest.approx(9.48, abs=0.15)
    assert found["overshoot_64_pct"] == pytest.approx(4.60, abs=0.15)


def test_missing_file(tmp_path):
    with pytest.raises(CheckError, match="bias_waves.txt is missing"):
        bias.figures(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("", "holds no waveform"),
    ("0 1 0 2 0 3 0 4\n", "holds no waveform"),
    ("0 1 0 2 0 3 0 4\n1e-9 1 1e-9 x 1e-9 3 1e-9 4\n", "garbled line"),
    ("0 1 0 2 0 3\n", "6 numbers, expected 8"),
    ("0 1 0 2 0 3 1e-9 4\n", "time columns differ"),
    ("1e-9 1 1e-9 2 1e-9 3 1e-9 4\n0 1 0 2 0 3 0 4\n", "time does not increase"),
    ("0 1 0 2 0 3 0 4\n1e-7 1 1e-7 2 1e-7 3 1e-7 4\n", "ends at 100.0 ns"),
], ids=["empty", "one line", "garbled", "short row", "times differ", "backwards", "cut off"])
def test_bad_file(tmp_path, text, message):
    (tmp_path / bias.WAVES).write_text(text)
    with pytest.raises(CheckError, match=message):
        bias.figures(tmp_path)


# the post script as signoff runs it
def test_post_prints_figures(tmp_path):
    write(tmp_path / bias.WAVES, good_waves())
    result = subprocess.run([sys.executable, str(ROOT / "benches/bias/post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["startup_ns", "overshoot_1_pct", "overshoot_64_pct"]


def test_post_fails_without_waves(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/bias/post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "bias_waves.txt is missing" in result.stderr
    assert result.stdout == ""


def test_post_fails_without_folder():
    result = subprocess.run([sys.executable, str(ROOT / "benches/bias/post.py")], env={},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
