# ----------------------------------------------------------------------------------------------
# bias.py  start-up and overshoot figures of the bias bench
# ----------------------------------------------------------------------------------------------
import math
from pathlib import Path

from . import measure
from .ngspice import CheckError

WAVES     = "bias_waves.txt"
NAMES     = ("vbn1", "vbp1", "vbn64", "vbp64")
STEP      = 400e-9          # IREF steps from 20 uA to 22 uA
STOP      = 600e-9          # end of the run
AVERAGE   = 20e-9           # window of a settled value, before the step and before the end
BAND      = 0.05            # started once within 5 % of the settled value
MIN_STEP  = 1e-3            # least VBP step that an overshoot can be taken of


# ----------------------------------------------------------------------------------------------
# waveforms
# ----------------------------------------------------------------------------------------------
def read_waves(path, names=NAMES):
    return measure.read_columns(path, names, stop=STOP)


def mean(times, values, start, stop):
    # time-weighted mean over [start, stop]
    area = span = 0.0
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        left, right = max(t0, start), min(t1, stop)
        if right <= left:
            continue
        slope = (v1 - v0) / (t1 - t0)
        area += (v0 + slope * (0.5 * (left + right) - t0)) * (right - left)
        span += right - left
    if span < 0.5 * (stop - start):
        raise CheckError(f"no waveform from {start * 1e9:.1f} ns to {stop * 1e9:.1f} ns")
    return area / span


# ----------------------------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------------------------
def settle_time(times, values, final, start, stop, band=BAND):
    # last time in [start, stop] at which the waveform lies outside the band around final
    if final == 0.0:
        raise CheckError("the settled value is 0 V, so no band can be taken around it")
    limit = band * abs(final)
    outside = [t for t, v in zip(times, values) if start <= t <= stop and abs(v - final) > limit]
    if not outside:
        return 0.0
    last = outside[-1]
    after = [t for t in times if last < t <= stop]
    if not after:
        raise CheckError(f"still outside {band * 100:.0f} % of {final:.4f} V at"
                         f" {stop * 1e9:.1f} ns")
    return after[0] - start


def startup(times, waves, names=NAMES, step=STEP):
    # the slowest of the bias nets to stay within the band, from all nodes at 0 V
    worst = 0.0
    for name in names:
        final = mean(times, waves[name], step - AVERAGE, step)
        worst = max(worst, settle_time(times, waves[name], final, 0.0, step - AVERAGE))
    return worst


def overshoot(times, values, step=STEP, stop=STOP):
    # excursion beyond the final value in the direction of the step, over the step
    initial = mean(times, values, step - AVERAGE, step)
    final = mean(times, values, stop - AVERAGE, stop)
    change = final - initial
    if abs(change) < MIN_STEP:
        raise CheckError(f"VBP moved by {change * 1e3:.2f} mV, less than"
                         f" {MIN_STEP * 1e3:.0f} mV, so it has no overshoot to measure")
    sign = math.copysign(1.0, change)
    beyond = max(sign * (v - final) for t, v in zip(times, values) if step < t <= stop)
    return 100.0 * max(beyond, 0.0) / abs(change)


def overshoot_for_margin(degrees):
    # step overshoot of a loop with two poles at this phase margin
    if not 0.0 < degrees < 90.0:
        raise CheckError(f"phase margin {degrees} deg is outside 0 to 90 deg")
    phase = math.radians(degrees)
    # damping from the margin: tan(PM) = 2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)
    low, high = 0.0, 2.0
    for _ in range(60):
        zeta = 0.5 * (low + high)
        root = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
        if math.atan2(2 * zeta, root) < phase:
            low = zeta
        else:
            high = zeta
    if zeta >= 1.0:
        return 0.0
    return 100.0 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def figures(folder):
    times, waves = read_waves(Path(folder) / WAVES)
    return {
        "startup_ns":       startup(times, waves) * 1e9,
        "overshoot_1_pct":  overshoot(times, waves["vbp1"]),
        "overshoot_64_pct": overshoot(times, waves["vbp64"]),
    }


def main(folder):
    return measure.post("bias", figures, folder)
