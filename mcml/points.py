# ----------------------------------------------------------------------------------------------
# points.py  delays, slews, energy and tables from waveforms
# ----------------------------------------------------------------------------------------------
from dataclasses import dataclass

from . import liberty as lib
from . import measure
from .decks import (CLOCK_EDGE, MOVED, QUIET, SETTLE, START, SWING, TAIL, clock_stop,
                    latch_vectors, level, stop_time)
from .gates import CharacteriseError, evaluate, pin_values, side_when


@dataclass
class Point:
    delays: dict                 # (input pin, output pin): ns
    slews: dict                  # output pin: ns
    energy: float                # fJ beyond the static supply current
    capacitance: dict            # input pin: fF


def input_levels(levels, pin, vdd):
    # delay, lower and upper slew level of an input, on its stated levels
    low, high = (level(x, vdd) for x in levels[pin])
    return tuple(low + share * (high - low) for share in lib.SHARES)


def output_levels(times, wave, start, name):
    # the same levels of an output, on its settled levels before `start` and at the run's end
    first, last = measure.value_at(times, wave, start), wave[-1]
    if abs(last - first) < MOVED:
        raise CharacteriseError(f"{name} moves by {abs(last - first) * 1e3:.2f} mV only, from"
                                f" {first:.4f} V to {last:.4f} V")
    middle, lower, upper = (first + share * (last - first) for share in lib.SHARES)
    return middle, min(lower, upper), max(lower, upper)


def measure_point(path, logic, edge, vdd, slew, load, levels, settle=SETTLE):
    inputs = [p for pair in logic.pairs for p in pair]
    outputs = list(logic.functions)
    names = [p.lower() for p in inputs + outputs] + ["idd"] + [f"i_{p.lower()}" for p in inputs]
    stop = stop_time(slew, load, settle)
    times, waves = measure.read_columns(path, names, stop=stop)
    before, after = pin_values(logic, edge.before), pin_values(logic, edge.after)

    # the cell must have settled before the next edge could come
    for pin in outputs:
        wave = waves[pin.lower()]
        end = measure.value_at(times, wave, times[-1])
        if abs(end - measure.value_at(times, wave, times[-1] - TAIL)) > QUIET:
            raise CharacteriseError(f"{path.name}: {pin} has not settled by"
                                    f" {times[-1] * 1e9:.2f} ns")

    delays, slews = {}, {}
    switching = logic.pairs[edge.pair]
    for pin in outputs:
        was, becomes = evaluate(logic.functions[pin], before), \
            evaluate(logic.functions[pin], after)
        if was == becomes:
            continue
        wave = waves[pin.lower()]
        mid, low, high = output_levels(times, wave, START, pin)
        t_out = measure.crossing(times, wave, mid, becomes, START, pin)
        slews[pin] = measure.transition(times, wave, low, high, becomes, START, pin) * 1e9
        for source in switching:
            t_in = measure.crossing(times, waves[source.lower()],
                                    input_levels(levels, source, vdd)[0], after[source], 0.0,
                                    source)
            delays[(source, pin)] = (t_out - t_in) * 1e9

    supply = [-i for i in waves["idd"]]
    energy = measure.switching_energy(times, supply, 0.0, times[-1], vdd, supply[0]) * 1e15
    capacitance = {}
    for pin in switching:
        current = [-i for i in waves[f"i_{pin.lower()}"]]
        capacitance[pin] = measure.charge_over_swing(times, current, 0.0, times[-1], SWING,
                                                     current[0]) * 1e15
    return Point(delays, slews, energy, capacitance)


# ----------------------------------------------------------------------------------------------
# latches
# ----------------------------------------------------------------------------------------------
def settled(path, times, waves, pins):
    for pin in pins:
        wave = waves[pin.lower()]
        end = measure.value_at(times, wave, times[-1])
        if abs(end - measure.value_at(times, wave, times[-1] - TAIL)) > QUIET:
            return False
    return True


def measure_clock_point(path, latch, new, vdd, slew, load, levels):
    _, names = latch_vectors(latch)
    times, waves = measure.read_columns(path, names, stop=clock_stop(slew, load))
    if not settled(path, times, waves, latch.outputs):
        raise CharacteriseError(f"{path.name}: an output has not settled by"
                                f" {times[-1] * 1e9:.2f} ns")

    delays, slews = {}, {}
    for pin, follows in latch.outputs.items():
        becomes = new if follows else not new
        wave = waves[pin.lower()]

        # the latch must hold its old value until the clock opens it
        held = measure.value_at(times, wave, CLOCK_EDGE)
        if (held > vdd - 0.5 * SWING) == becomes:
            raise CharacteriseError(f"{path.name}: {pin} did not hold its old value while"
                                    f" {latch.clock[0]} was low")
        mid, low, high = output_levels(times, wave, CLOCK_EDGE, pin)
        t_out = measure.crossing(times, wave, mid, becomes, CLOCK_EDGE, pin)
        slews[pin] = measure.transition(times, wave, low, high, becomes, CLOCK_EDGE, pin) * 1e9
        t_in = measure.crossing(times, waves[latch.clock[0].lower()],
                                input_levels(levels, latch.clock[0], vdd)[0], True, CLOCK_EDGE,
                                latch.clock[0])
        delays[(latch.clock[0], pin)] = (t_out - t_in) * 1e9

    supply = [-i for i in waves["idd"]]
    still = measure.value_at(times, supply, CLOCK_EDGE)
    energy = measure.switching_energy(times, supply, CLOCK_EDGE, times[-1], vdd, still) * 1e15
    capacitance = {}
    for pin in latch.clock:
        current = [-i for i in waves[f"i_{pin.lower()}"]]
        still = measure.value_at(times, current, CLOCK_EDGE)
        capacitance[pin] = measure.charge_over_swing(times, current, CLOCK_EDGE, times[-1],
                                                     SWING, still) * 1e15
    return Point(delays, slews, energy, capacitance)


# ----------------------------------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------------------------------
def worst(tables):
    # entry by entry, the largest of several tables
    if not tables:
        raise CharacteriseError("no table to take the worst of")
    return [[max(t[i][j] for t in tables) for j in range(len(tables[0][0]))]
            for i in range(len(tables[0]))]


def mean_table(tables):
    return [[sum(t[i][j] for t in tables) / len(tables) for j in range(len(tables[0][0]))]
            for i in range(len(tables[0]))]


def side_arc(logic, work, grids, related, pin, pair, side):
    # one timing arc of related to pin with the other pairs held at side
    function = logic.functions[pin]
    tables, senses = {}, set()
    for becomes, delay_kind, slew_kind in ((True, "cell_rise", "rise_transition"),
                                           (False, "cell_fall", "fall_transition")):
        delays, slews = [], []
        for edge, grid in zip(work, grids):
            if edge.pair != pair or any(edge.before[k] != v for k, v in side.items()):
                continue
            after = pin_values(logic, edge.after)
            if evaluate(function, after) != becomes or (related, pin) not in grid[0][0].delays:
                continue
            senses.add(after[related] == becomes)
            delays.append([[p.delays[(related, pin)] for p in row] for row in grid])
            slews.append([[p.slews[pin] for p in row] for row in grid])
        if not delays:
            return None
        tables[delay_kind] = worst(delays)
        tables[slew_kind] = worst(slews)
    if len(senses) != 1:
        raise CharacteriseError(f"{related} to {pin} is not unate with the other inputs held")
    sense_name = "positive_unate" if senses == {True} else "negative_unate"
    return lib.Timing(related, sense_name, tables, side_when(logic, side))
