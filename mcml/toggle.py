# ----------------------------------------------------------------------------------------------
# toggle.py  toggle-rate figures of the MCML cells
# ----------------------------------------------------------------------------------------------
import sys
from pathlib import Path

from . import benches, measure
from .measure import MeasureError
from .ngspice import CheckError

# each cell's toggling pair at its driver's ideal inputs, its outputs those of the swing bench;
# the latch toggles D with CLK held high
CELLS   = {"mcml_buf_1": ("in", "in_n"), "mcml_xor2_1": ("xor_ina", "xor_ina_n"),
           "mcml_dlat_1": ("lat_ind", "lat_ind_n")}
COLUMNS = tuple(name for cell in CELLS for name in (*CELLS[cell], *benches.OUTPUTS[cell]))

STATIC_WAVES = "toggle_static.txt"
STEP_WAVES   = "toggle_{}.txt"

# the search of benches/toggle/toggle.sp
STEPS          = 8        # bisection steps
BOTTOM         = 0.5e9    # Hz
TOP            = 20e9
SETTLE         = 1e-9     # time before the counted periods
PERIODS        = 6        # periods after SETTLE, the last two measured and the two before checked
MEASURED       = 2
SHARE          = 0.8      # of the static swing
PERIODIC_DRIFT = 2e-3     # most that the peak-to-peak may move between two pairs of periods
EVEN_PERIODS   = 0.01     # most that one input period may differ from their mean
SHORT_END      = 1e-4     # share by which a run may end before its last period

# static states: name, sign of V(Y) - V(Y_N), end of the state
STATES = (("a_high", 1.0, 10e-9),
          ("a_low",  -1.0, 20e-9))


# ----------------------------------------------------------------------------------------------
# one cell in one file
# ----------------------------------------------------------------------------------------------
def static_swing(times, waves, cell):
    # the settled swings of both states added, the peak-to-peak of a slow square wave
    found = benches.state_swings(times, waves, cell, STATES)
    return sum(found.values())


def falling_crossings(times, values):
    return [t0 + v0 / (v0 - v1) * (t1 - t0)
            for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]) if v0 > 0.0 >= v1]


def input_period(times, waves, cell):
    # the mean spacing of the falling edges of the driver's input pair, which must be even
    a, a_n = CELLS[cell]
    edges = falling_crossings(times, benches.difference(waves[a], waves[a_n]))
    if len(edges) < 3:
        raise MeasureError(f"the input of {cell} falls {len(edges)} times, too few for a period")
    spacings = [t1 - t0 for t0, t1 in zip(edges, edges[1:])]
    period = (edges[-1] - edges[0]) / len(spacings)
    if any(abs(spacing / period - 1.0) > EVEN_PERIODS for spacing in spacings):
        raise MeasureError(f"the input of {cell} falls at uneven spacings from"
                           f" {min(spacings) * 1e12:.1f} ps to {max(spacings) * 1e12:.1f} ps")
    return period


def toggled(times, waves, cell, name="waveform"):
    # rate and peak-to-peak of V(Y) - V(Y_N) over the last periods, which must be periodic
    y, y_n = benches.OUTPUTS[cell]
    period = input_period(times, waves, cell)
    # ngspice hands the deck's stop time and rate to tran and alterparam with six digits, so a
    # whole run can end a few parts in a million before its last period
    end, needed = times[-1], SETTLE + PERIODS * period
    if end < needed * (1 - SHORT_END):
        raise MeasureError(f"{name} ends at {end * 1e9:.3f} ns, before the {needed * 1e9:.3f} ns"
                           f" that {cell} needs at {1e-9 / period:.3f} GHz")
    output = benches.difference(waves[y], waves[y_n])
    last = measure.peak_to_peak(times, output, end - MEASURED * period, end)
    before = measure.peak_to_peak(times, output, end - 2 * MEASURED * period,
                                  end - MEASURED * period)
    if abs(last - before) > PERIODIC_DRIFT:
        raise MeasureError(f"the output of {cell} in {name} moves from {before * 1e3:.2f} mV to"
                           f" {last * 1e3:.2f} mV peak to peak, so it is not yet periodic")
    return 1.0 / period, last


# ----------------------------------------------------------------------------------------------
# picking
# ----------------------------------------------------------------------------------------------
def highest_kept(cell, tried):
    # tried holds (rate, share of the static swing). The figure is the highest rate kept below
    # the lowest rate lost, and a note where the search passed at its top or passed again above
    # a loss.
    if not tried:
        raise MeasureError(f"no rate of {cell} to pick from")
    kept = [rate for rate, share in tried if share >= SHARE]
    lost = [rate for rate, share in tried if share < SHARE]
    if not kept:
        raise MeasureError(f"{cell} keeps {SHARE:.0%} of its static swing at none of the"
                           f" {len(tried)} rates tried, down to {min(lost) * 1e-9:.3f} GHz")
    if not lost:
        top = max(kept)
        return top, (f"{cell} keeps {SHARE:.0%} of its static swing at every rate tried, so"
                     f" {top * 1e-9:.3f} GHz is the top of the search and not a limit of the cell")
    lowest_lost = min(lost)
    below = [rate for rate in kept if rate < lowest_lost]
    if not below:
        raise MeasureError(f"{cell} loses {SHARE:.0%} of its static swing at"
                           f" {lowest_lost * 1e-9:.3f} GHz, below every rate at which it keeps it")
    figure = max(below)
    above = [rate for rate in kept if rate > lowest_lost]
    if above:
        return figure, (f"{cell} keeps {SHARE:.0%} of its static swing again at"
                        f" {max(above) * 1e-9:.3f} GHz, above the loss at"
                        f" {lowest_lost * 1e-9:.3f} GHz")
    return figure, ""


# ----------------------------------------------------------------------------------------------
# figures of the bench, from the files in its run folder
# ----------------------------------------------------------------------------------------------
def toggle_figures(folder):
    folder = Path(folder)
    times, waves = measure.read_columns(folder / STATIC_WAVES, COLUMNS, stop=STATES[-1][2])
    statics = {cell: static_swing(times, waves, cell) for cell in CELLS}

    tried = {cell: [] for cell in CELLS}
    for step in range(STEPS):
        name = STEP_WAVES.format(step)
        times, waves = measure.read_columns(folder / name, COLUMNS)
        for cell in CELLS:
            rate, swing = toggled(times, waves, cell, name)
            tried[cell].append((rate, swing / statics[cell]))

    figures, notes = {}, []
    for cell in CELLS:
        rate, note = highest_kept(cell, tried[cell])
        figures[f"{cell}_ghz"] = rate * 1e-9
        figures[f"{cell}_static_mv"] = statics[cell] * 1e3
        figures[f"{cell}_kept_pct"] = dict(tried[cell])[rate] * 100
        notes += [note] if note else []
    return figures, notes


def main(folder):
    try:
        found, notes = toggle_figures(folder)
    except CheckError as error:
        print(f"toggle post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.3f}")
    for note in notes:
        print(f"toggle post: {note}")
    return 0
