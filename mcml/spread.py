# ----------------------------------------------------------------------------------------------
# spread.py  supply energy per input transition, NED and NSD
# ----------------------------------------------------------------------------------------------
import math
import statistics
import sys
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from . import measure, opcheck
from .measure import MeasureError
from .ngspice import CheckError

ROOT      = Path(__file__).resolve().parent.parent
DECK      = ROOT / "benches/spread/spread.sp"
WAVES     = "spread_waves.txt"
COLUMNS   = ("vdd_buf", "i_vbuf", "vdd_xor", "i_vxor", "vdd_kit", "i_vkit",
             "a", "a_n", "xa", "xa_n", "xb", "xb_n", "ka", "kb",
             "vdd_lat", "i_vlat", "ld", "ld_n", "lc", "lc_n", "lq", "lq_n")
CYCLE     = 1e-9
STOP      = 33e-9
MCML_READ = 0.1             # least |V(A) - V(A_N)| that reads as a state, in volts
CMOS_READ = 0.2             # an input within this fraction of the supply from a rail
NED_LIMIT = 1.0             # the specification's, in percent, applied to the kit's cell too
NSD_LIMIT = 0.3

# netlists of an own run
NETLISTS  = [ROOT / f"build/extracted/{cell}.spice"
             for cell in ("mcml_bias", "mcml_buf_1", "mcml_xor2_1", "mcml_dlat_1",
                          "sg13g2_xor2_1", "sg13g2_buf_1")]


@dataclass(frozen=True)
class Cell:
    name:    str
    supply:  str            # columns of the cell's own source, voltage and current
    current: str
    inputs:  tuple          # column of each input and of its complement, None for CMOS
    first:   float          # start of the first measured cycle
    cycles:  int
    stored:  tuple = None   # a latch's output pair, read while its last input, CLK, is low
    repeats: int = 0        # cycles that repeat an earlier one, left out of the set

    def states(self):
        return ["".join(bits) for bits in product("01", repeat=len(self.inputs))]

    def start_states(self):
        # the input states, and a latch's holding ones with either stored value
        if self.stored is None:
            return self.states()
        return [state + stored for state in self.states()
                for stored in (("",) if state[-1] == "1" else ("0", "1"))]


CELLS = (
    Cell("mcml_buf_1",    "vdd_buf", "i_vbuf", (("a", "a_n"),),                  1e-9, 4),
    Cell("mcml_xor2_1",   "vdd_xor", "i_vxor", (("xa", "xa_n"), ("xb", "xb_n")), 5e-9, 16),
    Cell("sg13g2_xor2_1", "vdd_kit", "i_vkit", (("ka", None), ("kb", None)),     5e-9, 16),
    Cell("mcml_dlat_1",   "vdd_lat", "i_vlat", (("ld", "ld_n"), ("lc", "lc_n")), 1e-9, 32,
         stored=("lq", "lq_n"), repeats=8),
)


# ----------------------------------------------------------------------------------------------
# input states
# ----------------------------------------------------------------------------------------------
def read_bit(cell, pin, value, supply, t):
    # a differential pair reads by its sign, a CMOS input by the rail it sits near
    true, complement = pin
    if complement is not None:
        if abs(value) < MCML_READ:
            raise MeasureError(f"{cell.name}: V({true}) - V({complement}) is"
                               f" {value * 1e3:.1f} mV at {t * 1e9:.3f} ns, so it holds no"
                               " state")
        return "1" if value > 0 else "0"
    if value >= (1 - CMOS_READ) * supply:
        return "1"
    if value <= CMOS_READ * supply:
        return "0"
    raise MeasureError(f"{cell.name}: V({true}) is {value:.3f} V at {t * 1e9:.3f} ns, between"
                       f" the rails of {supply:.3f} V, so it holds no state")


def state_at(times, waves, cell, t):
    supply = measure.value_at(times, waves[cell.supply], t)
    bits = []
    for pin in cell.inputs:
        true, complement = pin
        value = measure.value_at(times, waves[true], t)
        if complement is not None:
            value -= measure.value_at(times, waves[complement], t)
        bits.append(read_bit(cell, pin, value, supply, t))
    if cell.stored is None:
        return "".join(bits)

    # a latch's Q, which must follow D while CLK is high and is part of the state while it is low
    true, complement = cell.stored
    value = measure.value_at(times, waves[true], t) - measure.value_at(times, waves[complement], t)
    stored = read_bit(cell, cell.stored, value, supply, t)
    if bits[-1] == "0":
        return "".join(bits) + stored
    if stored != bits[0]:
        raise MeasureError(f"{cell.name}: V({true}) - V({complement}) is {value * 1e3:.1f} mV at"
                           f" {t * 1e9:.3f} ns with CLK high, so Q does not follow D")
    return "".join(bits)


# ----------------------------------------------------------------------------------------------
# energy of each cycle
# ----------------------------------------------------------------------------------------------
def cycle_windows(times, cell):
    # the run's last point may fall a rounding error short of the last cycle's end
    windows = []
    for k in range(cell.cycles):
        start = cell.first + k * CYCLE
        stop = start + CYCLE
        if times[-1] < stop <= times[-1] * (1 + 1e-6):
            stop = times[-1]
        windows.append((start, stop))
    return windows


def cycle_energies(times, waves, cell):
    # {(state before, input state after): energy drawn from the cell's own source over the
    # cycle}. A latch's state before holds Q while CLK is low, and a repeated cycle keeps the
    # energy of its first run.
    power = [-v * i for v, i in zip(waves[cell.supply], waves[cell.current])]
    width = len(cell.inputs)
    found, repeated = {}, []
    for start, stop in cycle_windows(times, cell):
        pair = (state_at(times, waves, cell, start), state_at(times, waves, cell, stop)[:width])
        if pair in found:
            repeated.append(f"{pair[0]} to {pair[1]} again at {start * 1e9:.3f} ns")
            continue
        found[pair] = measure.integral(times, power, start, stop)

    # every ordered pair of states once, the unchanged ones included
    wanted = list(product(cell.start_states(), cell.states()))
    missing = [f"{before} to {after}" for before, after in wanted if (before, after) not in found]
    faults = []
    if missing:
        faults.append(f"has no cycle from {', '.join(missing)}")
    if len(repeated) != cell.repeats and not cell.repeats:
        faults.append(f"goes from {', '.join(repeated)}")
    elif len(repeated) != cell.repeats:
        faults.append(f"repeats {len(repeated)} cycles where {cell.repeats} are expected")
    if faults:
        raise MeasureError(f"{cell.name} " + ", and ".join(faults))
    return {pair: found[pair] for pair in wanted}


# ----------------------------------------------------------------------------------------------
# NED and NSD, after Tiri and Verbauwhede
# ----------------------------------------------------------------------------------------------
def _check_energies(energies):
    if len(energies) < 2:
        raise MeasureError(f"{len(energies)} energies, but a spread needs at least two")
    if not all(math.isfinite(energy) for energy in energies):
        raise MeasureError("an energy is not a finite number")


def ned(energies):
    # (largest - smallest) / largest, in percent
    energies = list(energies)
    _check_energies(energies)
    most = max(energies)
    if most <= 0.0:
        raise MeasureError(f"the largest energy {most:.4g} J is not positive")
    return (most - min(energies)) / most * 100.0


def nsd(energies):
    # standard deviation over the whole set of transitions / mean, in percent
    energies = list(energies)
    _check_energies(energies)
    mean = statistics.fmean(energies)
    if mean <= 0.0:
        raise MeasureError(f"the mean energy {mean:.4g} J is not positive")
    return statistics.pstdev(energies, mean) / mean * 100.0


# ----------------------------------------------------------------------------------------------
# figures and misses
# ----------------------------------------------------------------------------------------------
def read_waves(folder):
    return measure.read_columns(Path(folder) / WAVES, COLUMNS, stop=STOP)


def all_energies(folder):
    times, waves = read_waves(folder)
    return {cell.name: cycle_energies(times, waves, cell) for cell in CELLS}


def figures(energies):
    found = {}
    for name, cell_energies in energies.items():
        found[f"{name}_ned_pct"] = ned(cell_energies.values())
        found[f"{name}_nsd_pct"] = nsd(cell_energies.values())
    return found


def misses(found, cells=tuple(cell.name for cell in CELLS)):
    # a line for every cell over either limit; a cell without its figures is an error
    lines = []
    for name in cells:
        values = {}
        for kind in ("ned", "nsd"):
            key = f"{name}_{kind}_pct"
            if key not in found:
                raise MeasureError(f"no {key} to judge")
            if not math.isfinite(found[key]):
                raise MeasureError(f"{key} {found[key]!r} is not a finite number")
            values[kind] = found[key]
        over = [f"{kind.upper()} {values[kind]:.3f} % over {limit} %"
                for kind, limit in (("ned", NED_LIMIT), ("nsd", NSD_LIMIT))
                if values[kind] > limit]
        if over:
            lines.append(f"spread miss: {name} " + ", ".join(over))
    return lines


def main(folder):
    try:
        found = figures(all_energies(folder))
        missed = misses(found)
    except CheckError as error:
        print(f"spread post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    for line in missed:
        print(line)
    return 0


# ----------------------------------------------------------------------------------------------
# an own run of the deck, for the plot and the tests
# ----------------------------------------------------------------------------------------------
def template(folder):
    # the deck with the placeholders of mcml/opcheck.py in place of signoff's header
    lines = DECK.read_text().splitlines()
    header = [lines[0], ".lib {LIB} {CORNER}", ".lib {RES} {RES_CORNER}", ".temp {TEMP}",
              "{NETLISTS}"]
    body = "\n".join(lines[1:]).replace("{vdd", "{VDD").replace("$ROOT", str(ROOT))
    path = Path(folder) / "spread.sp"
    path.write_text("\n".join(header) + "\n" + body + "\n")
    return path


def simulate(folder, corner, netlists=NETLISTS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    opcheck.run(template(folder), corner, netlists, (), folder)
    return all_energies(folder)
