# ----------------------------------------------------------------------------------------------
# generate.py  writes the GDS of one cell from its schematic
# ----------------------------------------------------------------------------------------------
import argparse
import importlib
import sys
from pathlib import Path

from . import frame, schematic


def build(cell, schematic_path, kit="ihp-sg13g2"):
    module = importlib.import_module(f"mcml.cells.{cell}")
    sch = schematic.read(schematic_path, kit=kit)
    if sch.name != cell:
        raise schematic.SchematicError(f"{schematic_path} holds {sch.name}, not {cell}")
    builder = frame.Builder(sch, module.STRINGS, kit=kit)
    module.draw(builder)
    builder.check_devices()
    builder.check_pins()
    return builder


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)
    try:
        builder = build(args.cell, args.schematic, args.kit)
    except (schematic.SchematicError, frame.FrameError) as error:
        print(f"generate: {error}", file=sys.stderr)
        return 2
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    builder.write_gds(args.gds)
    print(f"{args.cell}: {builder.width:.2f} x {frame.ROW_HEIGHT:.2f} um, drawn by {builder.path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
