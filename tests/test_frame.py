# ----------------------------------------------------------------------------------------------
# test_frame.py  cell frame, pins and string checks
# ----------------------------------------------------------------------------------------------
import importlib
from pathlib import Path

import pytest

from pdkmaster.technology import geometry as geo

from mcml import frame, generate, schematic
from mcml.frame import FrameError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("mcml_buf_1", "mcml_bias")
RAILS = {"VSS": 0.0, "VDD": frame.ROW_HEIGHT}


def schematic_path(cell):
    return ROOT / f"cells/{cell}/{cell}.spice"


@pytest.fixture(scope="module", params=CELLS)
def built(request):
    cell = request.param
    module = importlib.import_module(f"mcml.cells.{cell}")
    return module, generate.build(cell, schematic_path(cell))


def on_grid(value, pitch):
    return abs(value / pitch - round(value / pitch)) < 1e-6


def grid_points_inside(rect):
    # routing-grid points strictly inside the rectangle
    columns = range(int(rect.left // frame.GRID_X), int(rect.right // frame.GRID_X) + 2)
    rows = range(int(rect.bottom // frame.GRID_Y), int(rect.top // frame.GRID_Y) + 2)
    points = [(column * frame.GRID_X, row * frame.GRID_Y) for column in columns for row in rows]
    return [(x, y) for x, y in points if rect.left < x < rect.right and rect.bottom < y < rect.top]


# cell frame
def test_width_whole_sites(built):
    module, builder = built
    assert on_grid(builder.width, frame.SITE_WIDTH)
    assert builder.width == pytest.approx(module.SITES * 0.48)


def test_signal_pins_reach_grid(built):
    _, builder = built
    for net, rectangles in builder.pins.items():
        if net not in RAILS:
            assert any(grid_points_inside(rect) for rect in rectangles), net


def test_rails_span_cell(built):
    _, builder = built
    for net, y in RAILS.items():
        rail = max(builder.pins[net], key=lambda rect: rect.right - rect.left)
        assert (rail.left, rail.right) == pytest.approx((0.0, builder.width))
        assert rail.top - rail.bottom == pytest.approx(0.44)
        assert 0.5 * (rail.top + rail.bottom) == pytest.approx(y)


def test_pins_for_every_port(built):
    module, builder = built
    ports = set(builder.schematic.ports)
    assert ports <= set(builder.pins)
    assert ports == set(module.PINS)


# string checks
@pytest.fixture(scope="module")
def buffer():
    from mcml.cells import mcml_buf_1
    return schematic.read(schematic_path("mcml_buf_1")), list(mcml_buf_1.STRINGS)


def test_strings_accepted(buffer):
    circuit, strings = buffer
    assert frame.Builder(circuit, strings).name == "mcml_buf_1"


def test_device_placed_twice(buffer):
    circuit, strings = buffer
    with pytest.raises(FrameError, match="XMF1 placed twice"):
        frame.Builder(circuit, strings + [("nmos", 20.0, "VSS XMF1 FT1")])


def test_device_left_out(buffer):
    circuit, strings = buffer
    with pytest.raises(FrameError, match="devices not placed: XML2"):
        frame.Builder(circuit, [string for string in strings if "XML2" not in string[2]])


def test_wrong_nets(buffer):
    circuit, strings = buffer
    changed = [(kind, x, "VDD XML1 Y_N") if text == "VDD XML1 Y" else (kind, x, text)
               for kind, x, text, *_ in strings]
    with pytest.raises(FrameError, match="XML1: string has VDD/Y_N"):
        frame.Builder(circuit, changed)


def test_wrong_kind(buffer):
    circuit, strings = buffer
    changed = [("nmos", x, text) if text == "VDD XML1 Y" else (kind, x, text)
               for kind, x, text, *_ in strings]
    with pytest.raises(FrameError, match="XML1 is pmos, placed in a nmos string"):
        frame.Builder(circuit, changed)


# grid helpers
def test_off_grid():
    assert on_grid(0.48 * 3, frame.GRID_X)
    assert not on_grid(0.48 * 3 + 0.001, frame.GRID_X)


def test_sites_for():
    assert frame.sites_for(0.48) == 1
    assert frame.sites_for(0.481) == 2


# generator guards
def test_pin_off_grid_fails():
    builder = generate.build("mcml_buf_1", ROOT / "cells/mcml_buf_1/mcml_buf_1.spice")
    for left, right in ((0.50, 0.90), (0.50, 0.96)):
        builder.pins["A"] = [geo.Rect(left=left, bottom=0.43, right=right, top=0.90)]
        with pytest.raises(FrameError, match="pin A holds no routing-grid point"):
            builder.check_pins()
    builder.pins["A"] = [geo.Rect(left=0.50, bottom=0.43, right=0.97, top=0.90)]
    builder.check_pins()


def test_missing_pin_fails():
    builder = generate.build("mcml_buf_1", ROOT / "cells/mcml_buf_1/mcml_buf_1.spice")
    del builder.pins["VBP"]
    with pytest.raises(FrameError, match="no pin shape for VBP"):
        builder.check_pins()


def test_too_few_sites_fails(monkeypatch):
    module = importlib.import_module("mcml.cells.mcml_buf_1")
    monkeypatch.setattr(module, "SITES", module.SITES - 1)
    with pytest.raises(FrameError, match="need at least 27 sites"):
        generate.build("mcml_buf_1", ROOT / "cells/mcml_buf_1/mcml_buf_1.spice")
