# ----------------------------------------------------------------------------------------------
# verilog.py  writes the specify delays of each cell from Liberty
# ----------------------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

from . import liberty as lib
from .opcheck import CheckError

SLEW = 0.04                  # ns, the table entry nearest a fanout-1 edge
LOAD = 2.5                   # fF


class VerilogError(CheckError):
    pass


def nearest(index, value):
    return min(range(len(index)), key=lambda k: (abs(index[k] - value), k))


def entry(table, slew=SLEW, load=LOAD):
    index_1, index_2, rows = table
    return rows[nearest(index_1, slew)][nearest(index_2, load)]


def specify(arcs, source):
    # one path delay (rise, fall) for each timing arc, in ns
    lines = ["    // path delays from " + source + ", written by mcml/verilog.py",
             "    specify"]
    for (related, pin), tables in sorted(arcs.items()):
        if "cell_rise" not in tables and "cell_fall" not in tables:
            continue
        missing = [k for k in ("cell_rise", "cell_fall") if k not in tables]
        if missing:
            raise VerilogError(f"arc {related} to {pin} has no {missing[0]} table")
        rise, fall = entry(tables["cell_rise"]), entry(tables["cell_fall"])
        lines.append(f"        ({related} => {pin}) = ({rise:.4f}, {fall:.4f});")
    if len(lines) == 2:
        return []
    lines.append("    endspecify")
    return lines


def with_delays(text, arcs, source, cell):
    # the model with its specify block, old one replaced, before endmodule
    body = re.sub(r"\n[ \t]*// path delays from[^\n]*\n[ \t]*specify.*?endspecify[ \t]*\n",
                  "\n", text, flags=re.S)
    if re.search(r"\bspecify\b", body):
        raise VerilogError(f"{cell}: a specify block that this script did not write")
    if body.count("endmodule") != 1:
        raise VerilogError(f"{cell}: expected one module")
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
        for model in map(Path, args.models):
            if not model.is_file():
                raise VerilogError(f"model {model} is missing")
            cell = model.stem
            if cell not in cells:
                raise VerilogError(f"{args.liberty} has no cell {cell}")
            source = f"{Path(args.liberty).name} at {SLEW * 1000:.0f} ps and {LOAD:g} fF"
            text = with_delays(model.read_text(), cells[cell], source, cell)
            Path(args.out).mkdir(parents=True, exist_ok=True)
            (Path(args.out) / model.name).write_text(text)
    except CheckError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
