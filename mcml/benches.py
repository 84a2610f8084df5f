# ----------------------------------------------------------------------------------------------
# benches.py  swing, tail and delay figures of the cells
# ----------------------------------------------------------------------------------------------
from pathlib import Path

from . import measure
from .measure import MeasureError

CELLS        = ("mcml_buf_1", "mcml_xor2_1", "mcml_dlat_1")
KIT_XOR      = "sg13g2_xor2_1"
IREF         = 20e-6
SWING_WAVES  = "swing_waves.txt"
TAIL_WAVES   = "tail_waves.txt"
DELAY_WAVES  = "delay_waves.txt"
WINDOW       = 2e-9         # a settled value is the mean over the last 2 ns of its state
SWING_DRIFT  = 1e-3         # most that a settled swing may move between two windows
TAIL_DRIFT   = 0.1e-6       # and a settled tail current

# the columns that each deck writes
SWING_COLUMNS = ("y", "y_n", "vbp", "xor_y", "xor_y_n", "lat_q", "lat_q_n")
TAIL_COLUMNS  = ("i_vdut", "i_vxdut", "i_vldut")
DELAY_COLUMNS = ("a", "a_n", "y", "y_n", "xor_a", "xor_a_n", "xor_b", "xor_b_n", "xor_y",
                 "xor_y_n", "kit_a", "kit_b", "kit_x", "vdd_kit", "lat_d", "lat_d_n", "lat_clk",
                 "lat_clk_n", "lat_q", "lat_q_n")

# each MCML cell's outputs, supply current and function
OUTPUTS   = {"mcml_buf_1": ("y", "y_n"), "mcml_xor2_1": ("xor_y", "xor_y_n"),
             "mcml_dlat_1": ("lat_q", "lat_q_n")}
SUPPLIES  = {"mcml_buf_1": "i_vdut", "mcml_xor2_1": "i_vxdut", "mcml_dlat_1": "i_vldut"}
FUNCTIONS = {"mcml_buf_1": "A", "mcml_xor2_1": "A ^ B",
             "mcml_dlat_1": "D, latched while CLK is low"}

# input states of the swing and tail benches: name, sign of V(Y) - V(Y_N), end of the state
STATES = {"mcml_buf_1":  (("a_high",        1.0, 20e-9),
                          ("a_low",        -1.0, 40e-9)),
          "mcml_xor2_1": (("a_high_b_high", -1.0, 10e-9),
                          ("a_low_b_high",   1.0, 20e-9),
                          ("a_low_b_low",   -1.0, 30e-9),
                          ("a_high_b_low",   1.0, 40e-9)),
          "mcml_dlat_1": (("clk_high_d_high", 1.0, 10e-9),
                          ("clk_low_q_high",  1.0, 20e-9),
                          ("clk_high_d_low", -1.0, 30e-9),
                          ("clk_low_q_low",  -1.0, 40e-9))}
STATE_STOP = 40e-9

# arcs of the XOR2s, one each 2 ns from 2 ns: name, switching input, its sense, sense of Y
XOR_ARCS = (("a_fall_b_high", "a", False, True),
            ("b_fall_a_low",  "b", False, False),
            ("a_rise_b_low",  "a", True,  True),
            ("b_rise_a_high", "b", True,  False),
            ("b_fall_a_high", "b", False, True),
            ("a_fall_b_low",  "a", False, False),
            ("b_rise_a_low",  "b", True,  True),
            ("a_rise_b_high", "a", True,  False))
ARC_SPACING = 2e-9


def xor_edges(inputs, output):
    return tuple((name, inputs[pin], output, rising, output_rising, start, start + ARC_SPACING)
                 for (name, pin, rising, output_rising), start in
                 zip(XOR_ARCS, [ARC_SPACING * (i + 1) for i in range(len(XOR_ARCS))]))


# pairs of the latch
LAT_D = ("lat_d", "lat_d_n")
LAT_C = ("lat_clk", "lat_clk_n")
LAT_Q = ("lat_q", "lat_q_n")

# edges of the delay bench: name, input and output as pairs of columns whose difference
# crosses 0 V, sense of the input and of the output, start, end; kit_half is half of vdd_kit
EDGES = {"mcml_buf_1":  (("fall", ("a", "a_n"), ("y", "y_n"), False, False, 2e-9, 4e-9),
                         ("rise", ("a", "a_n"), ("y", "y_n"), True,  True,  4e-9, 6e-9)),
         "mcml_xor2_1": xor_edges({"a": ("xor_a", "xor_a_n"), "b": ("xor_b", "xor_b_n")},
                                  ("xor_y", "xor_y_n")),
         KIT_XOR:       xor_edges({"a": ("kit_a", "kit_half"), "b": ("kit_b", "kit_half")},
                                  ("kit_x", "kit_half")),
         "mcml_dlat_1": (("d_fall",          LAT_D, LAT_Q, False, False, 2e-9,  4e-9),
                         ("d_rise",          LAT_D, LAT_Q, True,  True,  4e-9,  6e-9),
                         ("clk_rise_q_fall", LAT_C, LAT_Q, True,  False, 8e-9,  10e-9),
                         ("clk_rise_q_rise", LAT_C, LAT_Q, True,  True,  12e-9, 14e-9))}
EDGE_STOP = max(edge[-1] for edges in EDGES.values() for edge in edges)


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


def state_swings(times, waves, cell, states=None):
    # V(Y) - V(Y_N) at the end of each state, in the sense that the cell's function sets
    y, y_n = OUTPUTS[cell]
    output = difference(waves[y], waves[y_n])
    found = {}
    for name, sign, end in states or STATES[cell]:
        swing = sign * settled(times, output, end, SWING_DRIFT,
                               name=f"V(Y) - V(Y_N) of {cell} ({name})")
        if swing <= 0.0:
            raise MeasureError(f"V(Y) - V(Y_N) of {cell} is {sign * swing * 1e3:.1f} mV with"
                               f" {name}, so Y does not follow {FUNCTIONS[cell]}")
        found[name] = swing
    return found


def state_tails(times, waves, cell):
    return {name: settled(times, waves[SUPPLIES[cell]], end, TAIL_DRIFT,
                          name=f"I(VDD) of {cell} ({name})")
            for name, _, end in STATES[cell]}


def _label(pair):
    first, second = pair
    return f"V({first.upper()}) - " + ("VDD/2" if second == "kit_half" else f"V({second.upper()})")


def edge_delays(times, waves, edges):
    # from the 0 V crossing of the input pair's difference to the next one of the output's in
    # the sense that the arc gives
    found = {}
    for name, inputs, outputs, rising, output_rising, start, end in edges:
        into = measure.crossing(times, difference(waves[inputs[0]], waves[inputs[1]]), 0.0,
                                rising, start, f"{_label(inputs)} ({name})")
        output = difference(waves[outputs[0]], waves[outputs[1]])
        if (measure.value_at(times, output, into) > 0.0) == output_rising:
            raise MeasureError(f"{_label(outputs)} ({name}) has already switched when"
                               f" {_label(inputs)} crosses 0 V at {into * 1e9:.3f} ns")
        out = measure.crossing(times, output, 0.0, output_rising, into,
                               f"{_label(outputs)} ({name})")
        for label, t in ((_label(inputs), into), (_label(outputs), out)):
            if t > end:
                raise MeasureError(f"{label} ({name}) crosses 0 V at {t * 1e9:.3f} ns, after"
                                   f" the edge's end at {end * 1e9:.1f} ns")
        found[name] = out - into
    return found


# ----------------------------------------------------------------------------------------------
# figures of each bench, from the files in its run folder
# ----------------------------------------------------------------------------------------------
def swing_figures(folder):
    times, waves = measure.read_columns(Path(folder) / SWING_WAVES, SWING_COLUMNS,
                                        stop=STATE_STOP)
    figures = {}
    for cell in CELLS:
        found = state_swings(times, waves, cell)
        figures[f"{cell}_mv"] = least(found)[1] * 1e3
        figures.update({f"{cell}_{name}_mv": value * 1e3 for name, value in found.items()})
    return figures


def tail_figures(folder):
    times, waves = measure.read_columns(Path(folder) / TAIL_WAVES, TAIL_COLUMNS,
                                        stop=STATE_STOP)
    figures = {}
    for cell in CELLS:
        found = state_tails(times, waves, cell)
        figures[f"{cell}_ua"] = farthest(found, IREF)[1] * 1e6
        figures.update({f"{cell}_{name}_ua": value * 1e6 for name, value in found.items()})
    return figures


def delay_figures(folder):
    times, waves = measure.read_columns(Path(folder) / DELAY_WAVES, DELAY_COLUMNS,
                                        stop=EDGE_STOP)
    waves["kit_half"] = [v / 2 for v in waves["vdd_kit"]]
    figures = {}
    for cell, edges in EDGES.items():
        found = edge_delays(times, waves, edges)
        figures[f"{cell}_ps"] = worst(found)[1] * 1e12
        figures.update({f"{cell}_{name}_ps": value * 1e12 for name, value in found.items()})
    return figures


BENCHES = {"swing": swing_figures, "tail": tail_figures, "delay": delay_figures}


def main(bench, folder):
    return measure.post(bench, BENCHES[bench], folder)
