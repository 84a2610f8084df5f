# ----------------------------------------------------------------------------------------------
# benches.py  swing, tail and delay figures of mcml_buf_1
# ----------------------------------------------------------------------------------------------
from pathlib import Path

from . import measure
from .measure import MeasureError

CELL         = "mcml_buf_1"
IREF         = 20e-6
SWING_WAVES  = "swing_waves.txt"
TAIL_WAVES   = "tail_waves.txt"
DELAY_WAVES  = "delay_waves.txt"
WINDOW       = 2e-9         # a settled value is the mean over the last 2 ns of its state
SWING_DRIFT  = 1e-3         # most that a settled swing may move between two windows
TAIL_DRIFT   = 0.1e-6       # and a settled tail current

# input states of the swing and tail benches: name, sign of V(Y) - V(Y_N), end of the state
STATES = (("a_high", 1.0, 20e-9),
          ("a_low",  -1.0, 40e-9))

# edges of the delay bench: name, sense of V(A) - V(A_N), start, end
EDGES = (("fall", False, 2e-9, 4e-9),
         ("rise", True,  4e-9, 6e-9))


# ----------------------------------------------------------------------------------------------
# picking
# ----------------------------------------------------------------------------------------------
def _check_found(found, what):
    if not found:
        raise MeasureError(f"no {what} to pick from")


def least(found):
    # the state or edge with the smallest value
    _check_found(found, "value")
    name = min(found, key=lambda key: found[key])
    return name, found[name]


def worst(found):
    # the state or edge with the largest value
    _check_found(found, "value")
    name = max(found, key=lambda key: found[key])
    return name, found[name]


def farthest(found, target):
    # the state or edge whose value lies farthest from target, on either side
    _check_found(found, "value")
    name = max(found, key=lambda key: abs(found[key] - target))
    return name, found[name]


# ----------------------------------------------------------------------------------------------
# settled values and crossings
# ----------------------------------------------------------------------------------------------
def settled(times, values, end, drift, window=WINDOW, name="waveform"):
    # mean over the last window before end, which must agree with the window before it
    last = measure.average(times, values, end - window, end)
    before = measure.average(times, values, end - 2 * window, end - window)
    if abs(last - before) > drift:
        raise MeasureError(f"{name} moves by {abs(last - before):.4g} between the two windows"
                           f" before {end * 1e9:.1f} ns, more than {drift:.4g}, so it has not"
                           " settled")
    return last


def difference(first, second):
    return [a - b for a, b in zip(first, second)]


def state_swings(times, waves, states=STATES):
    # V(Y) - V(Y_N) at the end of each state, in the sense that A sets
    output = difference(waves["y"], waves["y_n"])
    found = {}
    for name, sign, end in states:
        swing = sign * settled(times, output, end, SWING_DRIFT, name=f"V(Y) - V(Y_N) ({name})")
        if swing <= 0.0:
            raise MeasureError(f"V(Y) - V(Y_N) is {sign * swing * 1e3:.1f} mV with {name}, so"
                               " Y does not follow A")
        found[name] = swing
    return found


def state_tails(times, waves, states=STATES):
    return {name: settled(times, waves["i_vdut"], end, TAIL_DRIFT, name=f"I(VDD) ({name})")
            for name, _, end in states}


def edge_delays(times, waves, edges=EDGES):
    # from the 0 V crossing of V(A) - V(A_N) to the next one of V(Y) - V(Y_N) in the same sense
    inputs = difference(waves["a"], waves["a_n"])
    outputs = difference(waves["y"], waves["y_n"])
    found = {}
    for name, rising, start, end in edges:
        into = measure.crossing(times, inputs, 0.0, rising, start, f"V(A) - V(A_N) ({name})")
        out = measure.crossing(times, outputs, 0.0, rising, into, f"V(Y) - V(Y_N) ({name})")
        for label, t in (("V(A) - V(A_N)", into), ("V(Y) - V(Y_N)", out)):
            if t > end:
                raise MeasureError(f"{label} ({name}) crosses 0 V at {t * 1e9:.3f} ns, after"
                                   f" the edge's end at {end * 1e9:.1f} ns")
        found[name] = out - into
    return found


# ----------------------------------------------------------------------------------------------
# figures of each bench, from the files in its run folder
# ----------------------------------------------------------------------------------------------
def swing_figures(folder):
    times, waves = measure.read_columns(Path(folder) / SWING_WAVES, ("y", "y_n", "vbp"),
                                        stop=STATES[-1][2])
    found = state_swings(times, waves)
    figures = {f"{CELL}_mv": least(found)[1] * 1e3}
    figures.update({f"{CELL}_{name}_mv": value * 1e3 for name, value in found.items()})
    return figures


def tail_figures(folder):
    times, waves = measure.read_columns(Path(folder) / TAIL_WAVES, ("i_vdut",),
                                        stop=STATES[-1][2])
    found = state_tails(times, waves)
    figures = {f"{CELL}_ua": farthest(found, IREF)[1] * 1e6}
    figures.update({f"{CELL}_{name}_ua": value * 1e6 for name, value in found.items()})
    return figures


def delay_figures(folder):
    times, waves = measure.read_columns(Path(folder) / DELAY_WAVES, ("a", "a_n", "y", "y_n"),
                                        stop=EDGES[-1][3])
    found = edge_delays(times, waves)
    figures = {f"{CELL}_ps": worst(found)[1] * 1e12}
    figures.update({f"{CELL}_{name}_ps": value * 1e12 for name, value in found.items()})
    return figures


BENCHES = {"swing": swing_figures, "tail": tail_figures, "delay": delay_figures}


def main(bench, folder):
    return measure.post(bench, BENCHES[bench], folder)
