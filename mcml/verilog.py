# ----------------------------------------------------------------------------------------------
# verilog.py  writes the specify delays of each cell from Liberty
# ----------------------------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

from . import liberty as lib
from .ngspice import CheckError

SLEW = 0.04                  # ns, the table entry nearest a fanout-1 edge
LOAD = 2.5                   # fF


class VerilogError(CheckError):
    pass


def nearest(index, value):
    # a tie goes to the greater index value (the slower entry) in either order of the index
    # distances within a billionth of the scale count as equal, which ties 0.025 to 0.01 and 0.04
    if not index:
        raise VerilogError("an empty index has no nearest entry")
    if not all(math.isfinite(x) for x in list(index) + [value]):
        raise VerilogError(f"index {list(index)} or value {value} is not finite")
    distances = [abs(x - value) for x in index]
    scale = 1e-9 * max(abs(x) for x in list(index) + [value])
    tied = [k for k, d in enumerate(distances) if d <= min(distances) + scale]
    return max(tied, key=lambda k: index[k])


def entry(table, slew=SLEW, load=LOAD):
    # rows follow index_1 (slew), columns index_2 (load)
    index_1, index_2, rows = table
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise VerilogError(f"a table is not {len(index_1)} by {len(index_2)}")
    return rows[nearest(index_1, slew)][nearest(index_2, load)]


def specify(arcs, source):
    # one path delay (rise, fall) for each timing arc, in ns, and one $setuphold for each
    # pair of setup and hold groups
    lines = ["    // path delays from " + source + ", written by mcml/verilog.py",
             "    specify"]
    # a path with conditional arcs takes the slowest of its conditions
    paths, checks = {}, {}
    for key, tables in arcs.items():
        related, pin = key[0], key[1]
        kind = tables.get("type")
        if kind in lib.CONSTRAINTS:
            missing = [k for k in lib.CONSTRAINT_KINDS if k not in tables]
            if missing:
                raise VerilogError(f"{kind} of {pin} to {related} has no {missing[0]} table")
            check, edge = kind.split("_")
            value = max(entry(tables[k], SLEW, SLEW) for k in lib.CONSTRAINT_KINDS)
            found = checks.setdefault((related, pin, edge), {})
            if check in found:
                raise VerilogError(f"{kind} of {pin} to {related} is given twice")
            found[check] = value
            continue
        if "cell_rise" not in tables and "cell_fall" not in tables:
            continue
        missing = [k for k in ("cell_rise", "cell_fall") if k not in tables]
        if missing:
            raise VerilogError(f"arc {related} to {pin} has no {missing[0]} table")
        edge = {None: "", "rising_edge": "posedge ", "falling_edge": "negedge "}.get(kind)
        if edge is None:
            raise VerilogError(f"arc {related} to {pin} has timing type '{kind}'")
        rise, fall = entry(tables["cell_rise"]), entry(tables["cell_fall"])
        old_rise, old_fall = paths.get((edge, related, pin), (rise, fall))
        paths[(edge, related, pin)] = (max(rise, old_rise), max(fall, old_fall))
    for (edge, related, pin), (rise, fall) in sorted(paths.items()):
        target = pin
        if edge:
            # an edge path names its data source, the first pin held against that clock
            data = sorted({p for r, p, _ in checks if r == related})
            if not data:
                raise VerilogError(f"edge arc {related} to {pin} has no pin with setup and hold"
                                   f" against {related}")
            target = f"({pin} : {data[0]})"
        lines.append(f"        ({edge}{related} => {target}) = ({rise:.4f}, {fall:.4f});")

    # setup and hold against the clock's edge
    for (related, pin, edge), found in sorted(checks.items()):
        if set(found) != {"setup", "hold"}:
            lacking = "hold" if "setup" in found else "setup"
            raise VerilogError(f"{pin} against {related} has no {lacking}_{edge} group")
        sense = "posedge" if edge == "rising" else "negedge"
        lines.append(f"        $setuphold({sense} {related}, {pin}, {found['setup']:.4f},"
                     f" {found['hold']:.4f});")
    if len(lines) == 2:
        return []
    lines.append("    endspecify")
    return lines


def with_delays(text, arcs, source, cell):
    # the model with its specify block, old one replaced, before endmodule
    body = re.sub(r"\n(?:[ \t]*\n)?[ \t]*// path delays from[^\n]*\n[ \t]*specify.*?"
                  r"endspecify[ \t]*\n", "\n", text, flags=re.S)
    if re.search(r"\bspecify\b", body):
        raise VerilogError(f"{cell}: a specify block that this script did not write")
    modules = re.findall(r"^[ \t]*module\s+(\w+)", body, flags=re.M)
    if len(modules) != 1 or body.count("endmodule") != 1:
        raise VerilogError(f"{cell}: expected one module")
    if modules[0] != cell:
        raise VerilogError(f"{cell}: the model holds module {modules[0]}")
    block = specify(arcs, source)
    if not block:
        return body
    head, tail = body.rsplit("endmodule", 1)
    return head.rstrip("\n") + "\n\n" + "\n".join(block) + "\nendmodule" + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mcml.verilog")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("models", nargs="+")
    args = parser.parse_args(argv)
    try:
        cells = lib.read_tables(args.liberty)
        source = f"{Path(args.liberty).name} at {SLEW * 1000:.0f} ps and {LOAD:g} fF"
        texts = {}
        for model in map(Path, args.models):
            if not model.is_file():
                raise VerilogError(f"model {model} is missing")
            cell = model.stem
            if cell not in cells:
                raise VerilogError(f"{args.liberty} has no cell {cell}")
            texts[model.name] = with_delays(model.read_text(), cells[cell], source, cell)

        # every model gets its delays before any is written, to leave no partial set on failure
        Path(args.out).mkdir(parents=True, exist_ok=True)
        for name, text in texts.items():
            (Path(args.out) / name).write_text(text)
    except CheckError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
