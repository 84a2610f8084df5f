# ----------------------------------------------------------------------------------------------
# lefpins.py  prints the pin list and size that scripts/lef.tcl takes
# ----------------------------------------------------------------------------------------------
import importlib
import sys

from . import frame, schematic


def pinspec(cell, schematic_path):
    module = importlib.import_module(f"mcml.cells.{cell}")
    ports = schematic.read(schematic_path).ports
    if set(ports) != set(module.PINS):
        raise SystemExit(f"lefpins: {cell} schematic ports {ports} differ from PINS")
    words = []
    for port in ports:
        direction, use = module.PINS[port]
        words += [port, direction, use]
    width = round(module.SITES * frame.SITE_WIDTH, 4)
    return f"{width} {frame.ROW_HEIGHT}", " ".join(words)


if __name__ == "__main__":
    size, pins = pinspec(sys.argv[1], sys.argv[2])
    print(size if sys.argv[3] == "size" else pins)
