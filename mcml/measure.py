# ----------------------------------------------------------------------------------------------
# measure.py  crossings, slews and integrals of ngspice waveforms
# ----------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

from .ngspice import CheckError


class MeasureError(CheckError):
    pass


# ----------------------------------------------------------------------------------------------
# waveforms
# ----------------------------------------------------------------------------------------------
def read_columns(path, names, stop=None):
    # wrdata writes a time column before every vector
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    times, columns = [], [[] for _ in names]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            numbers = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path.name}:{number}: garbled line '{line.strip()}'") from None
        if len(numbers) != 2 * len(names):
            raise MeasureError(f"{path.name}:{number}: {len(numbers)} numbers, expected"
                               f" {2 * len(names)}")
        if not all(math.isfinite(x) for x in numbers):
            raise MeasureError(f"{path.name}:{number}: a value is not finite")
        if any(abs(t - numbers[0]) > 1e-15 for t in numbers[0::2]):
            raise MeasureError(f"{path.name}:{number}: the time columns differ")
        if times and numbers[0] <= times[-1]:
            raise MeasureError(f"{path.name}:{number}: time does not increase")
        times.append(numbers[0])
        for column, value in zip(columns, numbers[1::2]):
            column.append(value)
    if len(times) < 2:
        raise MeasureError(f"{path.name} holds no waveform")
    if stop is not None and times[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path.name} ends at {times[-1] * 1e9:.1f} ns, before"
                           f" {stop * 1e9:.1f} ns")
    return times, dict(zip(names, columns))


def _check(times, values):
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} times against {len(values)} values")
    if len(times) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not all(math.isfinite(x) for x in list(times) + list(values)):
        raise MeasureError("a time or value of the waveform is not finite")
    if any(t1 <= t0 for t0, t1 in zip(times, times[1:])):
        raise MeasureError("time does not increase")


def _finite(name, value):
    try:
        finite = math.isfinite(value)
    except TypeError:
        finite = False
    if not finite:
        raise MeasureError(f"{name} {value!r} is not a finite number")


# ----------------------------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------------------------
def crossing(times, values, level, rising, after=None, name="waveform"):
    # first crossing of level in the given sense at or after `after`, interpolated linearly
    _check(times, values)
    _finite("level", level)
    start = times[0] if after is None else after
    _finite("after", start)
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        if t1 < start:
            continue
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            # a level met at a sample takes that sample's time, since t0 + (t1 - t0) can
            # round below t1 and miss a crossing that lies exactly at `after`
            t = t1 if v1 == level else t0 + (level - v0) / (v1 - v0) * (t1 - t0)
            if t >= start:
                return t
    sense = "rising" if rising else "falling"
    raise MeasureError(f"{name} never crosses {level:.4f} V {sense} after"
                       f" {start * 1e12:.1f} ps")


def transition(times, values, low, high, rising, after=None, name="waveform"):
    # time between the lower and upper slew thresholds, in the edge's own order
    if not low < high:
        raise MeasureError(f"slew thresholds {low} and {high} are not in order")
    first, second = (low, high) if rising else (high, low)
    t_first = crossing(times, values, first, rising, after, name)
    t_second = crossing(times, values, second, rising, t_first, name)
    return t_second - t_first


def value_at(times, values, t):
    _check(times, values)
    if not times[0] <= t <= times[-1]:
        raise MeasureError(f"{t * 1e12:.1f} ps lies outside the waveform")
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    raise MeasureError(f"{t * 1e12:.1f} ps was not found")


def peak_to_peak(times, values, start, stop):
    # greatest less least over [start, stop], the ends interpolated
    _check(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start * 1e12:.1f} ps to {stop * 1e12:.1f} ps lies outside"
                           f" the waveform")
    inside = [value_at(times, values, start), value_at(times, values, stop)]
    inside += [v for t, v in zip(times, values) if start < t < stop]
    return max(inside) - min(inside)


# ----------------------------------------------------------------------------------------------
# integrals
# ----------------------------------------------------------------------------------------------
def integral(times, values, start, stop):
    # trapezoidal area over [start, stop], interpolated at both ends
    _check(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start * 1e12:.1f} ps to {stop * 1e12:.1f} ps lies outside"
                           f" the waveform")
    area = 0.0
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        left, right = max(t0, start), min(t1, stop)
        if right <= left:
            continue
        slope = (v1 - v0) / (t1 - t0)
        area += (v0 + slope * (left - t0) + v0 + slope * (right - t0)) / 2 * (right - left)
    return area


def average(times, values, start, stop):
    return integral(times, values, start, stop) / (stop - start)


def charge_over_swing(times, current, start, stop, swing, static=0.0):
    # input capacitance from the charge a source delivers over an edge, less its DC part
    _finite("swing", swing)
    _finite("static current", static)
    if swing <= 0:
        raise MeasureError(f"swing {swing} V is not positive")
    charge = integral(times, current, start, stop) - static * (stop - start)
    return abs(charge) / swing


def switching_energy(times, current, start, stop, vdd, static):
    # energy drawn from a supply over [start, stop] beyond its static current
    _finite("supply", vdd)
    _finite("static current", static)
    if vdd <= 0:
        raise MeasureError(f"supply {vdd} V is not positive")
    return vdd * (integral(times, current, start, stop) - static * (stop - start))


# ----------------------------------------------------------------------------------------------
# post scripts
# ----------------------------------------------------------------------------------------------
def post(label, figures, folder):
    # prints each figure as signoff reads it; any failure exits non-zero
    try:
        found = figures(folder)
    except CheckError as error:
        print(f"{label} post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.3f}")
    return 0

