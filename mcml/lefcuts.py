# ----------------------------------------------------------------------------------------------
# lefcuts.py  adds a cell's Via1 cuts to its LEF obstructions
# ----------------------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as db

VIA1 = (19, 0)


class LefCutError(RuntimeError):
    pass


def cuts(gds, cell):
    # Via1 boxes of the flattened cell, in um
    gds = Path(gds)
    if not gds.is_file():
        raise LefCutError(f"GDS {gds} is missing")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise LefCutError(f"{gds.name} has no cell {cell}")
    layer = layout.find_layer(*VIA1)
    if layer is None:
        return []
    region = db.Region(top.begin_shapes_rec(layer))
    boxes = []
    for polygon in region.each_merged():
        if not polygon.is_box():
            raise LefCutError(f"{cell}: a Via1 cut is not a rectangle")
        box = polygon.bbox().to_dtype(layout.dbu)
        boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


def with_cuts(text, cell, boxes):
    # the LEF with a Via1 section in its OBS, which is made if the macro has none
    lines = text.splitlines()
    try:
        end = lines.index(f"END {cell}")
    except ValueError:
        raise LefCutError(f"the LEF has no 'END {cell}'") from None
    if any(line.strip() == "LAYER Via1 ;" for line in lines[:end]):
        raise LefCutError(f"{cell}: the LEF has Via1 shapes already")
    if not boxes:
        return text
    section = ["      LAYER Via1 ;"]
    section += [f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in boxes]
    starts = [i for i in range(end) if lines[i].strip() == "OBS"]
    if starts:
        close = next((i for i in range(starts[-1] + 1, end) if lines[i].strip() == "END"), None)
        if close is None:
            raise LefCutError(f"{cell}: the OBS section is not closed")
        lines[close:close] = section
    else:
        lines[end:end] = ["  OBS"] + section + ["  END"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mcml.lefcuts")
    parser.add_argument("cell")
    parser.add_argument("gds")
    parser.add_argument("lef")
    args = parser.parse_args(argv)
    try:
        lef = Path(args.lef)
        if not lef.is_file():
            raise LefCutError(f"LEF {lef} is missing")
        lef.write_text(with_cuts(lef.read_text(), args.cell, cuts(args.gds, args.cell)))
    except LefCutError as error:
        print(f"lefcuts: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
