# ----------------------------------------------------------------------------------------------
# characterise.py  NLDM Liberty of the library from ngspice
# ----------------------------------------------------------------------------------------------
import argparse
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decks
from . import liberty as lib
from .constraints import constraint
from .decks import (CONSTRAINT_SLEWS, CORNERS, LOADS, SETTLE_LATCH, SLEWS, clock_run, edge_run,
                    pin_capacitance, run_times, static_run)
from .gates import (LATCHES, LOGIC, CharacteriseError, Edge, edges, evaluate, pin_values, sides,
                    states, when_text)
from .ngspice import IREF, ROOT, CheckError
from .points import measure_clock_point, measure_point, mean_table, side_arc

CONFIG    = ROOT / "signoff/mcml.toml"
EXTRACTED = ROOT / "build/extracted"
SCHEMATIC = ROOT / "cells"
LEF       = ROOT / "lef"
GENERATOR = "mcml/characterise.py (ngspice on the netlists of signoff extract)"
TRIAL     = "mcml/characterise.py (ngspice on the schematic netlists, a trial)"


# ----------------------------------------------------------------------------------------------
# configuration
# ----------------------------------------------------------------------------------------------
def read_config(path=CONFIG):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"configuration {path} is missing")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    cells = config.get("library", {}).get("cells")
    if not cells:
        raise CharacteriseError(f"{path.name} names no library cells")
    entries = {entry["name"]: entry for entry in config.get("cell", [])}
    return cells, entries


def subckt_ports(netlist, cell):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"netlist {netlist} is missing; run make extract")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacteriseError(f"{netlist.name} has no subcircuit {cell}")


def cell_area(cell, lef_dir=LEF):
    path = Path(lef_dir) / f"{cell}.lef"
    if not path.is_file():
        raise CharacteriseError(f"LEF {path} is missing")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if match is None:
        raise CharacteriseError(f"{path.name} has no SIZE")
    return float(match.group(1)) * float(match.group(2))


# ----------------------------------------------------------------------------------------------
# a whole cell at one corner
# ----------------------------------------------------------------------------------------------
def logic_cell(cell, ports, entry, corner, netlists, folder, logic, jobs, lef=LEF):
    _, vdd, _ = CORNERS[corner]
    levels = entry.get("levels", {})
    folder = Path(folder)
    ops = static_run(cell, ports, entry, corner, netlists, folder / "op", logic)
    start = {state: nodes for state, _, nodes, _ in ops}
    bias_pins = [p for p in ports if p not in ("VDD", "VSS")
                 and p not in [q for pair in logic.pairs for q in pair]
                 and p not in logic.functions]

    work = edges(logic)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        capacitance_job = pool.submit(pin_capacitance, cell, ports, entry, corner, netlists,
                                      folder / "pins", bias_pins, start[states(logic)[0]], (),
                                      logic, states(logic)[0])
        files = list(pool.map(lambda k: edge_run(cell, ports, entry, corner, netlists,
                                                 folder / f"edge{k}", logic, work[k],
                                                 start[work[k].before]),
                              range(len(work))))
        bias_capacitance = capacitance_job.result()

    # points of every edge
    grids = []
    for edge, grid in zip(work, files):
        grids.append([[measure_point(path, logic, edge, vdd, slew, load, levels)
                       for path, load in zip(row, LOADS)] for row, slew in zip(grid, SLEWS)])

    pins = []
    inputs = [p for pair in logic.pairs for p in pair]
    for pin in inputs:
        values = [point.capacitance[pin] for edge, grid in zip(work, grids) for row in grid
                  for point in row if pin in point.capacitance]
        pins.append(lib.Pin(pin, "input", capacitance=sum(values) / len(values)))
    for pin in bias_pins:
        pins.append(lib.Pin(pin, "input", capacitance=bias_capacitance[pin]))

    for pin, function in logic.functions.items():
        output = lib.Pin(pin, "output", function=function)
        for related in inputs:
            pair = next(k for k, p in enumerate(logic.pairs) if related in p)
            for side in sides(logic, pair):
                arc = side_arc(logic, work, grids, related, pin, pair, side)
                if arc is not None:
                    output.timing.append(arc)

            # the edge's energy is shared by the outputs that switch in it
            energies = {"rise_power": [], "fall_power": []}
            for edge, grid in zip(work, grids):
                if edge.pair != pair or (related, pin) not in grid[0][0].delays:
                    continue
                kind = "rise_power" if evaluate(function, pin_values(logic, edge.after)) \
                    else "fall_power"
                share = len(grid[0][0].slews)
                energies[kind].append([[p.energy / share for p in row] for row in grid])
            if all(energies.values()):
                output.power.append(lib.Power(related, {k: mean_table(v)
                                                        for k, v in energies.items()}))
        pins.append(output)

    leakage = [(when_text(logic, state), power * 1e9) for state, power, _, _ in ops]
    total = sum(value for _, value in leakage) / len(leakage)
    return lib.Cell(cell, cell_area(cell, lef), total, leakage, pins)


def plain_cell(cell, ports, entry, corner, netlists, folder, lef=LEF):
    # a cell with no logic (the bias cell): pins, area, leakage and input capacitance
    if "IREF" not in ports:
        raise CharacteriseError(f"{cell} has no logic and no IREF pin")
    folder = Path(folder)
    ops = static_run(cell, ports, entry, corner, netlists, folder / "op", None,
                     [f"iref_src vdd iref {IREF:.3e}"], ["iref"])
    _, power, nodes, probed = ops[0]

    # IREF held at its own operating voltage, so that the probe sees the cell alone
    inputs = [p for p in ports if p not in ("VDD", "VSS", "VBN", "VBP")]
    capacitance = pin_capacitance(cell, ports, entry, corner, netlists, folder / "pins", inputs,
                                  nodes, [f"viref_src iref 0 {probed['iref']:.6f}"])
    pins = [lib.Pin(p, "input", capacitance=capacitance[p]) for p in inputs]
    pins += [lib.Pin(p, "output") for p in ports if p in ("VBN", "VBP")]
    return lib.Cell(cell, cell_area(cell, lef), power * 1e9, [], pins)


# ----------------------------------------------------------------------------------------------
# latches: clock arcs, setup and hold
# ----------------------------------------------------------------------------------------------
def latch_cell(cell, ports, entry, corner, netlists, folder, latch, jobs, lef=LEF):
    _, vdd, _ = CORNERS[corner]
    levels = entry.get("levels", {})
    folder = Path(folder)
    logic = latch.logic
    ops = static_run(cell, ports, entry, corner, netlists, folder / "op", logic)

    # only the transparent states have a single operating point
    start = {state[0]: nodes for state, _, nodes, _ in ops if state[1]}
    bias_pins = [p for p in ports if p not in ("VDD", "VSS")
                 and p not in latch.data + latch.clock and p not in latch.outputs]
    work = [Edge(0, (not rising, True), rising) for rising in (True, False)]
    searches = [(kind, i, j) for kind in ("setup", "hold") for i in range(len(CONSTRAINT_SLEWS))
                for j in range(len(CONSTRAINT_SLEWS))]

    def both_edges(kind, i, j):
        # the falling data's search starts near the rising data's limit
        found = {}
        for new in (True, False):
            found[new] = constraint(cell, ports, entry, corner, netlists,
                                    folder / f"{kind}{int(new)}_{i}_{j}", latch, kind, new,
                                    CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j], start[not new],
                                    found.get(True))
        return found

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        capacitance_job = pool.submit(pin_capacitance, cell, ports, entry, corner, netlists,
                                      folder / "pins", bias_pins, start[False], (), logic,
                                      (False, True))
        data_jobs = [pool.submit(edge_run, cell, ports, entry, corner, netlists,
                                 folder / f"data{k}", logic, edge, start[edge.before[0]],
                                 SETTLE_LATCH)
                     for k, edge in enumerate(work)]
        clock_jobs = [pool.submit(clock_run, cell, ports, entry, corner, netlists,
                                  folder / f"clock{int(new)}", latch, new, start[not new])
                      for new in (True, False)]
        search_jobs = [pool.submit(both_edges, *key) for key in searches]
        bias_capacitance = capacitance_job.result()
        data_files = [job.result() for job in data_jobs]
        clock_files = [job.result() for job in clock_jobs]
        limits = {(kind, new, i, j): limit for (kind, i, j), job in zip(searches, search_jobs)
                  for new, limit in job.result().items()}

    # transparent arcs from the data pair
    grids = [[[measure_point(path, logic, edge, vdd, slew, load, levels, SETTLE_LATCH)
               for path, load in zip(row, LOADS)] for row, slew in zip(grid, SLEWS)]
             for edge, grid in zip(work, data_files)]
    clock_grids = {new: [[measure_clock_point(path, latch, new, vdd, slew, load, levels)
                          for path, load in zip(row, LOADS)] for row, slew in zip(grid, SLEWS)]
                   for new, grid in zip((True, False), clock_files)}

    pins = []
    for pin in latch.data:
        values = [p.capacitance[pin] for grid in grids for row in grid for p in row]
        pins.append(lib.Pin(pin, "input", capacitance=sum(values) / len(values)))
    for pin in latch.clock:
        values = [p.capacitance[pin] for grid in clock_grids.values() for row in grid
                  for p in row]
        pins.append(lib.Pin(pin, "input", capacitance=sum(values) / len(values)))
    for pin in bias_pins:
        pins.append(lib.Pin(pin, "input", capacitance=bias_capacitance[pin]))

    # setup and hold of both data pins against the clock's closing edge
    for k, pin in enumerate(latch.data):
        for kind in ("setup", "hold"):
            tables = {}
            for name, rises in (("rise_constraint", True), ("fall_constraint", False)):
                new = rises != bool(k)
                tables[name] = [[limits[(kind, new, i, j)] for j in range(len(CONSTRAINT_SLEWS))]
                                for i in range(len(CONSTRAINT_SLEWS))]
            pins[k].timing.append(lib.Timing(latch.clock[0], None, tables,
                                             kind=f"{kind}_falling"))

    functions = {pin: "IQ" if follows else "IQN" for pin, follows in latch.outputs.items()}
    for pin, follows in latch.outputs.items():
        output = lib.Pin(pin, "output", function=functions[pin])
        for related in latch.data:
            arc = side_arc(logic, work, grids, related, pin, 0, {1: True})
            arc.when = None
            output.timing.append(arc)

        # the clock's edge: the output rises where the new data makes it rise
        tables = {}
        for new in (True, False):
            becomes = new if follows else not new
            grid = clock_grids[new]
            delay_kind, slew_kind = ("cell_rise", "rise_transition") if becomes else \
                ("cell_fall", "fall_transition")
            tables[delay_kind] = [[p.delays[(latch.clock[0], pin)] for p in row] for row in grid]
            tables[slew_kind] = [[p.slews[pin] for p in row] for row in grid]
        output.timing.append(lib.Timing(latch.clock[0], "non_unate", tables, kind="rising_edge"))

        # each edge's energy is shared by the two outputs that switch in it
        for related, source in ((latch.data[0], grids), (latch.clock[0], None)):
            energies = {"rise_power": [], "fall_power": []}
            for new in (True, False):
                becomes = new if follows else not new
                grid = clock_grids[new] if source is None else \
                    source[[e.rising for e in work].index(new)]
                energies["rise_power" if becomes else "fall_power"].append(
                    [[p.energy / len(latch.outputs) for p in row] for row in grid])
            output.power.append(lib.Power(related, {k: mean_table(v)
                                                    for k, v in energies.items()}))
        pins.append(output)

    leakage = [(when_text(logic, state), power * 1e9) for state, power, _, _ in ops]
    total = sum(value for _, value in leakage) / len(leakage)
    return lib.Cell(cell, cell_area(cell, lef), total, leakage, pins,
                    latch=lib.Latch(latch.clock[0], latch.data[0]))


# ----------------------------------------------------------------------------------------------
# library
# ----------------------------------------------------------------------------------------------
def netlist_paths(cells, source, extracted=EXTRACTED, schematic=SCHEMATIC):
    # the extracted netlists of signoff extract, or the schematics for a trial
    if source == "extracted":
        return {c: Path(extracted) / f"{c}.spice" for c in cells}
    if source == "schematic":
        return {c: Path(schematic) / c / f"{c}.spice" for c in cells}
    raise CharacteriseError(f"unknown netlist source '{source}'")


def characterise(corner, out, work, jobs=1, config=CONFIG, extracted=EXTRACTED, source="extracted",
                 only=None, lef=LEF):
    if corner not in CORNERS:
        raise CharacteriseError(f"unknown corner '{corner}'")
    model, vdd, temp = CORNERS[corner]
    cells, entries = read_config(config)
    chosen = list(only) if only else list(cells)
    for cell in chosen:
        if cell not in cells and cell not in entries:
            raise CharacteriseError(f"{cell} is neither a library cell nor a [[cell]] entry")
    paths = netlist_paths(list(dict.fromkeys(list(cells) + chosen)), source, extracted)
    for netlist in paths.values():
        if not netlist.is_file():
            raise CharacteriseError(f"netlist {netlist} is missing"
                                    + ("; run make extract" if source == "extracted" else ""))
    netlists = list(paths.values())
    library = lib.Library(f"mcml_{corner}", model.split("_")[-1], vdd, temp, SLEWS,
                          LOADS, GENERATOR if source == "extracted" else TRIAL)
    work = Path(work) / corner
    if work.exists():
        shutil.rmtree(work)
    for cell in chosen:
        entry = entries.get(cell, {})
        ports = subckt_ports(paths[cell], cell)
        if cell in LOGIC:
            library.cells.append(logic_cell(cell, ports, entry, corner, netlists, work / cell,
                                            LOGIC[cell], jobs, lef))
        elif cell in LATCHES:
            library.constraint_slews = CONSTRAINT_SLEWS
            library.cells.append(latch_cell(cell, ports, entry, corner, netlists, work / cell,
                                            LATCHES[cell], jobs, lef))
        elif "bench" in entry:
            library.cells.append(plain_cell(cell, ports, entry, corner, netlists, work / cell,
                                            lef))
        else:
            raise CharacteriseError(f"{cell} has neither logic nor a bench to stand in")
    lib.write(library, out)
    return library


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mcml.characterise")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default=str(ROOT / "build/characterise"))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--netlist", choices=("extracted", "schematic"), default="extracted")
    parser.add_argument("--cell", action="append", help="these cells only (default: the library)")
    parser.add_argument("--lef", default=str(LEF), help="folder of the LEF files (cell area)")
    parser.add_argument("--max-step", type=float, help="largest time step in ps, for a reference"
                        " run (default: that of every CI run)")
    args = parser.parse_args(argv)
    if args.max_step is not None:
        if not 0 < args.max_step <= decks.MAX_STEP * 1e12:
            print(f"characterise: --max-step {args.max_step:g} ps is not positive or is above"
                  f" {decks.MAX_STEP * 1e12:g} ps", file=sys.stderr)
            return 1
        decks.STEP = decks.MAX_STEP = args.max_step * 1e-12
    begin = time.perf_counter()
    try:
        characterise(args.corner, args.out, args.work, max(1, args.jobs), source=args.netlist,
                     only=args.cell, lef=Path(args.lef))
    except CheckError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for (cell, kind), (seconds, runs) in sorted(run_times().items()):
        print(f"characterise: {cell} {kind} decks: {runs} ngspice runs, {seconds:.1f}"
              f" core-seconds")
    print(f"characterise: wrote {args.out} in {time.perf_counter() - begin:.1f} s of wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
