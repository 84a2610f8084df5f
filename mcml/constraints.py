# ----------------------------------------------------------------------------------------------
# constraints.py  setup and hold of latches by bisection
# ----------------------------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from . import measure
from . import decks
from .decks import CLOSE, CORNERS, SWING, constraint_stop, latch_vectors
from .gates import CharacteriseError
from .points import settled

SEARCH_RANGE     = (-0.4, 0.8)                    # ns, setup or hold searched
SEARCH_STEPS     = 9                              # bisection steps, 2.3 ps apart at the end
PUSH_OUT         = 0.10                           # setup: data-to-output delay growth allowed
PUSH_FLOOR       = 2e-12                          # or this, whichever is greater
DISTURB          = 0.10                           # hold: added excursion, share of the swing
NEAR             = 8                              # steps either side of a guess searched first
PLACED           = 1e-12                          # s, the data's midpoint against its due time


@dataclass
class Trial:
    kind: str                    # setup or hold
    offset: float                # ns
    settled: bool
    ends: dict                   # output pin: True if it ends on its new value's side
    delays: dict                 # output pin: data midpoint to output midpoint, s, or None
    excursion: dict              # output pin: greatest departure from its first value, V


def read_trial(path, latch, kind, new, vdd, offset, data_slew, clock_slew):
    # the figures of one setup or hold trial that its pass criterion needs
    _, names = latch_vectors(latch)
    times, waves = measure.read_columns(path, names,
                                        stop=constraint_stop(offset, data_slew, clock_slew))
    mid = vdd - 0.5 * SWING
    middle = CLOSE - offset * 1e-9 if kind == "setup" else CLOSE + offset * 1e-9
    t_data = measure.crossing(times, waves[latch.data[0].lower()], mid, new, 0.0, latch.data[0])
    if abs(t_data - middle) > PLACED:
        raise CharacteriseError(f"{path.name}: the data crosses its midpoint at"
                                f" {t_data * 1e12:.1f} ps, not at {middle * 1e12:.1f} ps")
    ends, delays, excursion = {}, {}, {}
    for pin, follows in latch.outputs.items():
        becomes = new if follows else not new
        wave = waves[pin.lower()]
        ends[pin] = (wave[-1] > mid) == becomes
        try:
            delays[pin] = measure.crossing(times, wave, mid, becomes, 0.0, pin) - t_data
        except measure.MeasureError:
            delays[pin] = None
        excursion[pin] = max(abs(v - wave[0]) for v in wave)
    return Trial(kind, offset, settled(path, times, waves, latch.outputs), ends, delays,
                 excursion)


def trial_passes(trial, reference):
    # setup: every output ends on its new side within 10 % (or 2 ps) of the reference's
    # data-to-output delay; hold: every output ends on its old side and departs from its first
    # level by at most 10 % of the swing more than in the reference
    if not trial.settled:
        return False
    if trial.kind == "setup":
        for pin, delay in trial.delays.items():
            allowed = reference.delays[pin] + max(PUSH_OUT * abs(reference.delays[pin]),
                                                  PUSH_FLOOR)
            if not trial.ends[pin] or delay is None or delay > allowed:
                return False
        return True
    # The held level moves by about 25 mV as the data flips in the closed latch, since the
    # clock pair's 0.3 V does not steer the whole tail; the reference holds that shift.
    return all(not trial.ends[pin]
               and excursion <= reference.excursion[pin] + DISTURB * SWING
               for pin, excursion in trial.excursion.items())


def search(passes, low, high, steps):
    # least passing value by bisection over a fixed count of steps; a range that holds no
    # passing point, or whose low end passes already, leaves the limit undecided
    if steps < 1 or not low < high:
        raise CharacteriseError(f"search of {steps} steps over {low} to {high} is not valid")
    if not passes(high):
        raise CharacteriseError(f"no passing point up to {high:g} ns")
    if passes(low):
        raise CharacteriseError(f"it passes at {low:g} ns already, so the limit lies below the"
                                f" searched range")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def search_near(passes, guess, low, high, steps, near=NEAR):
    # the same least passing step of the grid of search(), bisected first within `near` steps
    # either side of guess; where that bracket does not hold the limit, the whole range
    resolution = (high - low) / 2 ** steps
    if guess is None or not 0 < near < 2 ** (steps - 1):
        return search(passes, low, high, steps)
    first = round((guess - low) / resolution) - near
    first = min(max(first, 0), 2 ** steps - 2 * near)
    bottom, top = low + first * resolution, low + (first + 2 * near) * resolution
    if not passes(top) or passes(bottom):
        return search(passes, low, high, steps)
    return search(passes, bottom, top, (2 * near).bit_length() - 1)


def constraint(cell, ports, entry, corner, netlists, folder, latch, kind, new, data_slew,
               clock_slew, nodes, guess=None):
    # setup or hold of one data edge at one pair of slews, in ns; a guess (the other data
    # edge's limit) narrows the search without changing its result
    _, vdd, _ = CORNERS[corner]
    trials = {}

    def trial(offset):
        if offset not in trials:
            path = decks.constraint_run(cell, ports, entry, corner, netlists,
                                        Path(folder) / f"step{len(trials)}", latch, kind, new,
                                        data_slew, clock_slew, offset, nodes)
            trials[offset] = read_trial(path, latch, kind, new, vdd, offset, data_slew,
                                        clock_slew)
        return trials[offset]

    low, high = SEARCH_RANGE
    reference = trial(high)
    if kind == "setup" and (not reference.settled or not all(reference.ends.values())
                            or None in reference.delays.values()):
        raise CharacteriseError(f"{cell}: the data does not reach the outputs {high:g} ns"
                                f" before the clock closes ({folder})")
    try:
        return search_near(lambda offset: trial_passes(trial(offset), reference), guess, low,
                           high, SEARCH_STEPS)
    except CharacteriseError as error:
        raise CharacteriseError(f"{cell} {kind} of {latch.data[0]}={int(new)} at data slew"
                                f" {data_slew:g} ns, clock slew {clock_slew:g} ns: {error}"
                                ) from None
