# ----------------------------------------------------------------------------------------------
# libcompare.py  every table entry of two Liberty files side by side
# ----------------------------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass

from . import liberty as lib
from .ngspice import CheckError

SHARE = 0.01                 # the rebuilt tolerance, a share of the old value
FLOOR = 0.5e-3               # or 0.5 ps, in ns, for a time
TIMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
         "fall_constraint")


class CompareError(CheckError):
    pass


@dataclass
class Move:
    cell: str
    arc: tuple
    kind: str
    point: tuple                 # (row, column)
    old: float
    new: float
    reference: float = None

    @property
    def allowed(self):
        floor = FLOOR if self.kind in TIMES else 0.0
        return max(SHARE * abs(self.old), floor)

    @property
    def within(self):
        return abs(self.new - self.old) <= self.allowed

    @property
    def nearer(self):
        # the new value lies nearer the reference than the old one did
        if self.reference is None:
            return False
        return abs(self.new - self.reference) < abs(self.old - self.reference)


def entries(tables):
    # {(cell, arc, kind, row, column): value} of every table
    found = {}
    for cell, arcs in tables.items():
        for arc, groups in arcs.items():
            for kind, table in groups.items():
                if kind in ("sense", "type"):
                    continue
                for i, row in enumerate(table[2]):
                    for j, value in enumerate(row):
                        found[(cell, arc, kind, i, j)] = value
    return found


def moves(old_path, new_path, reference_path=None):
    old, new = (entries(lib.read_tables(path)) for path in (old_path, new_path))
    reference = entries(lib.read_tables(reference_path)) if reference_path else {}
    if set(old) != set(new):
        missing = sorted(set(old) ^ set(new), key=str)[:3]
        raise CompareError(f"{old_path} and {new_path} do not hold the same entries, for example"
                           f" {missing}")
    if reference and set(reference) != set(old):
        raise CompareError(f"{reference_path} does not hold the same entries")
    found = []
    for key in sorted(old, key=str):
        cell, arc, kind, i, j = key
        found.append(Move(cell, arc, kind, (i, j), old[key], new[key], reference.get(key)))
    return found


def summary(found):
    # per kind of table: count, largest move, and the entries beyond the tolerance
    kinds = {}
    for move in found:
        count, largest, beyond = kinds.get(move.kind, (0, 0.0, []))
        change = abs(move.new - move.old)
        if not move.within:
            beyond = beyond + [move]
        kinds[move.kind] = (count + 1, max(largest, change), beyond)
    return kinds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mcml.libcompare")
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("--reference", help="a Liberty file of a finer time step")
    args = parser.parse_args(argv)
    try:
        found = moves(args.old, args.new, args.reference)
    except CheckError as error:
        print(f"libcompare: {error}", file=sys.stderr)
        return 1
    failed = 0
    for kind, (count, largest, beyond) in sorted(summary(found).items()):
        unit, scale = ("fJ", 1.0) if kind.endswith("power") else ("ps", 1e3)
        nearer = sum(move.nearer for move in beyond)
        print(f"libcompare: {kind}: {count} entries, largest move {largest * scale:.4f} {unit},"
              f" {len(beyond)} beyond the tolerance" + (f", {nearer} of them nearer the"
                                                         f" reference" if args.reference else ""))
        failed += len(beyond) - nearer
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
