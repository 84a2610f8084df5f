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
CELLS = ("mcml_buf_1", "mcml_xor2_1", "mcml_dlat_1", "mcml_bias")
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


# greatest and least widths, unequal in both orders
TWO = """* two devices in one string
.subckt two A B C G VDD VSS
XM1     A       G       B       VSS     sg13_lv_nmos  w={first}u  l=0.13u
XM2     B       G       C       VSS     sg13_lv_nmos  w={second}u  l=0.13u
.ends two
"""


def two_devices(tmp_path, first, second):
    path = tmp_path / f"two_{first}_{second}.spice"
    path.write_text(TWO.format(first=first, second=second))
    builder = frame.Builder(schematic.read(path), [("nmos", 1.20, "A XM1 B XM2 C")])
    builder.frame(10)
    return builder.strings[0]


@pytest.mark.parametrize("first, second", [(0.15, 0.90), (0.90, 0.15)])
def test_string_centre_takes_widest(tmp_path, first, second):
    string = two_devices(tmp_path, first, second)
    centre = frame.NMOS_BOTTOM + 0.90 / 2
    for gate, width in zip(string.gates, (first, second)):
        assert 0.5 * (gate.bottom + gate.top) == pytest.approx(centre)
        assert gate.top - gate.bottom == pytest.approx(width)


@pytest.mark.parametrize("first, second", [(0.15, 0.90), (0.90, 0.15)])
def test_contact_takes_narrowest(tmp_path, first, second):
    string = two_devices(tmp_path, first, second)
    narrow = 2 * frame.ACT_CONT_ENC + frame.CONT
    heights = [node.top - node.bottom + 0.06 for node in string.nodes]
    expected = [max(first, narrow), max(min(first, second), narrow), max(second, narrow)]
    assert heights == pytest.approx(expected)


def test_node_spacing_mirrors(tmp_path):
    # the same two devices in the other order give the mirrored spacing
    forward = two_devices(tmp_path, 0.15, 0.90)
    backward = two_devices(tmp_path, 0.90, 0.15)
    steps = [b.x - a.x for a, b in zip(forward.nodes, forward.nodes[1:])]
    mirrored = [b.x - a.x for a, b in zip(backward.nodes, backward.nodes[1:])][::-1]
    assert steps == pytest.approx(mirrored)


# n device band: at most 0.95 um of Activ from y = 0.48 um
def buffer_with(tmp_path, device, width):
    text = (ROOT / "cells/mcml_buf_1/mcml_buf_1.spice").read_text()
    lines = [line.replace("w=0.90u", f"w={width}u") if line.startswith(device + " ") else line
             for line in text.splitlines()]
    path = tmp_path / "mcml_buf_1.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("width", [0.96, 1.00, 1.20])
def test_nmos_wider_than_frame_fails(tmp_path, width):
    with pytest.raises(FrameError, match=f"XMIN is {width:.2f} um wide, more than the"
                                         " frame's 0.95 um of n device Activ"):
        generate.build("mcml_buf_1", buffer_with(tmp_path, "XMIN", width))


def test_nmos_at_frame_width_builds(tmp_path):
    builder = generate.build("mcml_buf_1", buffer_with(tmp_path, "XMIN", 0.95))
    inverter = builder.gate(0, 0)
    assert (inverter.bottom, inverter.top) == pytest.approx((0.48, 1.43))


@pytest.mark.parametrize("centre, fails", [(0.98, False), (0.99, True), (0.93, False),
                                           (0.92, True)])
def test_nmos_band_with_given_centre(buffer, centre, fails):
    circuit, strings = buffer
    moved = [(kind, x, text, centre) if "XMGA" in text else (kind, x, text, *rest)
             for kind, x, text, *rest in strings]
    if fails:
        with pytest.raises(FrameError, match="leaves the frame's n device band"):
            frame.Builder(circuit, moved)
    else:
        frame.Builder(circuit, moved)


# left side: n device Activ at least 0.55 um from the edge
@pytest.mark.parametrize("left, fails", [(0.70, False), (0.69, True)])
def test_string_near_left_side(monkeypatch, left, fails):
    module = importlib.import_module("mcml.cells.mcml_buf_1")
    strings = [(kind, left if text.startswith("SGB XMIN") else x, text, *rest)
               for kind, x, text, *rest in module.STRINGS]
    monkeypatch.setattr(module, "STRINGS", strings)
    if fails:
        with pytest.raises(FrameError, match=r"from 0\.540 um .* closer than 0\.55 um"):
            generate.build("mcml_buf_1", ROOT / "cells/mcml_buf_1/mcml_buf_1.spice")
    else:
        generate.build("mcml_buf_1", ROOT / "cells/mcml_buf_1/mcml_buf_1.spice")


# rppd segments
ONE_SEGMENT = """* one rppd segment
.subckt one A B VDD VSS
XRA     A       B       {bulk}     rppd  w=0.50u  l=2.00u
.ends one
"""


def one_segment(tmp_path, bulk="VSS"):
    path = tmp_path / f"one_{bulk}.spice"
    path.write_text(ONE_SEGMENT.format(bulk=bulk))
    builder = frame.Builder(schematic.read(path), [])
    builder.frame(10)
    return builder


@pytest.mark.parametrize("first", ["left", "right"])
def test_segment_ends(tmp_path, first):
    segment = one_segment(tmp_path).resistor("XRA", 2.40, 0.80, first=first)
    body = segment.body
    assert (body.right - body.left, body.top - body.bottom) == pytest.approx((2.0, 0.5))
    left, right = sorted((segment.first, segment.second))
    assert (left[0], right[0]) == pytest.approx((body.left - 0.28, body.right + 0.28))
    assert segment.first[0] == (left[0] if first == "left" else right[0])


@pytest.mark.parametrize("bulk, y, fails", [("VSS", 1.48, False), ("VSS", 1.52, True),
                                            ("VDD", 2.00, False), ("VDD", 1.98, True)])
def test_segment_over_its_bulk(tmp_path, bulk, y, fails):
    builder = one_segment(tmp_path, bulk)
    if fails:
        with pytest.raises(FrameError, match=f"XRA body .* is not wholly over the"):
            builder.resistor("XRA", 2.40, y)
    else:
        builder.resistor("XRA", 2.40, y)


def test_segment_placed_twice(tmp_path):
    builder = one_segment(tmp_path)
    builder.resistor("XRA", 2.40, 0.80)
    with pytest.raises(FrameError, match="XRA placed twice"):
        builder.resistor("XRA", 2.40, 0.80)


def test_resistor_left_out(monkeypatch):
    module = importlib.import_module("mcml.cells.mcml_bias")

    def draw(builder):
        builder.frame(module.SITES)
        for name, y, first in module.ROWS:
            if name != "XRR3":
                builder.resistor(name, module.COLUMN_X, y, first=first)

    monkeypatch.setattr(module, "draw", draw)
    with pytest.raises(FrameError, match="devices not placed: XRR3"):
        generate.build("mcml_bias", schematic_path("mcml_bias"))


def test_marker_over_every_body(tmp_path):
    import klayout.db as kdb
    builder = generate.build("mcml_bias", schematic_path("mcml_bias"))
    layout = builder.write_gds(tmp_path / "mcml_bias.gds")
    top = layout.cell("mcml_bias")

    def region(layer):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    bodies = region((5, 0)) & region((28, 0))
    markers = region(frame.POLYRES)
    assert markers.count() == 4
    assert (markers ^ bodies).is_empty()
    for marker in markers.each():
        box = marker.bbox()
        assert (box.width() * layout.dbu, box.height() * layout.dbu) == pytest.approx((7.4, 0.5))


def test_vertical_segment(tmp_path):
    segment = one_segment(tmp_path, "VDD").resistor("XRA", 2.40, 2.76, horizontal=False)
    body = segment.body
    assert (body.right - body.left, body.top - body.bottom) == pytest.approx((0.5, 2.0))
    assert segment.first[1] == pytest.approx(body.bottom - 0.28)


# mcml_xor2_1: the pair, balancing and pass gate strings mirror about the central VSS node
PARTNER = {"A": "A_N", "A_N": "A", "B": "B", "B_N": "B_N", "Y": "Y_N", "Y_N": "Y",
           "N1": "N2", "N2": "N1", "CS": "CS", "VSS": "VSS", "SG": "SG", "SLEEP_N": "SLEEP_N"}


@pytest.fixture(scope="module")
def xor():
    module = importlib.import_module("mcml.cells.mcml_xor2_1")
    return module, generate.build("mcml_xor2_1", schematic_path("mcml_xor2_1"))


def mirrored(module, builder):
    strings = [builder.strings[index] for index in module.MIRRORED]
    nodes = [node for string in strings for node in string.nodes]
    gates = [gate for string in strings for gate in string.gates]
    return nodes, gates, nodes[len(nodes) // 2].x


def test_xor_pair_strings_mirror(xor):
    module, builder = xor
    nodes, gates, centre = mirrored(module, builder)
    assert nodes[len(nodes) // 2].net == "VSS"
    for node, other in zip(nodes, reversed(nodes)):
        assert node.x + other.x == pytest.approx(2 * centre)
        assert PARTNER[node.net] == other.net
    for gate, other in zip(gates, reversed(gates)):
        assert gate.left + other.right == pytest.approx(2 * centre)
        assert (gate.bottom, gate.top) == pytest.approx((other.bottom, other.top))
        assert PARTNER[gate.net] == other.net


def test_xor_pass_gates_mirror(xor):
    # The SLEEP_N nodes and the gates mirror. The A pass gate's SG node, which it shares with
    # the narrow pull-down, lies the frame's wider contact space from its gate (0.22 um against
    # 0.19 um), so it stands 0.03 um further out than the image of the A_N pass gate's SG node.
    module, builder = xor
    _, _, centre = mirrored(module, builder)
    left, right = builder.strings[module.LEFT], builder.strings[module.PASS_N]
    wider = (2 * frame.ACT_CONT_ENC + frame.CONT / 2) - (frame.CONT_GATE + frame.CONT / 2)
    for node, other, offset in zip(left.nodes[-2:], reversed(right.nodes), (-wider, 0.0)):
        assert node.x + other.x == pytest.approx(2 * centre + offset)
        assert PARTNER[node.net] == other.net
    gate, other = left.gates[-1], right.gates[0]
    assert gate.left + other.right == pytest.approx(2 * centre)
    assert (gate.bottom, gate.top) == pytest.approx((other.bottom, other.top))
    assert PARTNER[gate.net] == other.net


def test_xor_pins_mirror(xor):
    module, builder = xor
    _, _, centre = mirrored(module, builder)
    for net, other in (("A", "A_N"), ("Y", "Y_N")):
        for rect, image in zip(builder.pins[net], builder.pins[other]):
            assert rect.left + image.right == pytest.approx(2 * centre)
            assert (rect.bottom, rect.top) == pytest.approx((image.bottom, image.top))
    # B and B_N are their own images, in one piece or in two
    for net in ("B", "B_N"):
        rects = builder.pins[net]
        for rect in rects:
            assert any(rect.left + image.right == pytest.approx(2 * centre)
                       and (rect.bottom, rect.top) == pytest.approx((image.bottom, image.top))
                       for image in rects)


def test_xor_pair_strings_must_mirror(monkeypatch):
    module = importlib.import_module("mcml.cells.mcml_xor2_1")
    turned = "Y_N XMB2 N2 XMANA CS XMANB N2 XMBN2 Y"
    strings = [(kind, x, turned if text.startswith("Y XMBN2") else text, *rest)
               for kind, x, text, *rest in module.STRINGS]
    monkeypatch.setattr(module, "STRINGS", strings)
    with pytest.raises(FrameError, match="Y at 9.140 um is not the mirror image of Y"):
        generate.build("mcml_xor2_1", schematic_path("mcml_xor2_1"))


def test_xor_pass_gates_must_mirror(monkeypatch):
    module = importlib.import_module("mcml.cells.mcml_xor2_1")
    strings = [(kind, x + 0.48 if text.startswith("SLEEP_N XMGAN") else x, text, *rest)
               for kind, x, text, *rest in module.STRINGS]
    monkeypatch.setattr(module, "STRINGS", strings)
    monkeypatch.setattr(module, "SITES", module.SITES + 1)
    with pytest.raises(FrameError, match="A_N pass gate .* is not the mirror image"):
        generate.build("mcml_xor2_1", schematic_path("mcml_xor2_1"))


def test_logic_pins_of_one_and_two_pairs():
    buffer = frame.logic_pins(("A", "A_N"))
    assert set(buffer) == {"A", "A_N", "Y", "Y_N", "VBN", "VBP", "SLEEP_N", "VDD", "VSS"}
    assert buffer["A_N"] == ("input", "signal") and buffer["Y"] == ("output", "signal")
    assert buffer["VDD"] == ("inout", "power") and buffer["VSS"] == ("inout", "ground")
    xor = frame.logic_pins(("A", "A_N"), ("B", "B_N"))
    assert set(xor) - set(buffer) == {"B", "B_N"}


# mcml_dlat_1: each pair string mirrors about its CS node, the pass gates about the data string's
LATCH_PARTNER = {"D": "D_N", "D_N": "D", "Q": "Q_N", "Q_N": "Q", "CLK": "CLK", "CLK_N": "CLK_N",
                 "NT": "NT", "NH": "NH", "CS": "CS", "SG": "SG", "SLEEP_N": "SLEEP_N"}


@pytest.fixture(scope="module")
def latch():
    module = importlib.import_module("mcml.cells.mcml_dlat_1")
    return module, generate.build("mcml_dlat_1", schematic_path("mcml_dlat_1"))


def build_latch(monkeypatch, strings, sites=None):
    module = importlib.import_module("mcml.cells.mcml_dlat_1")
    monkeypatch.setattr(module, "STRINGS", strings)
    if sites is not None:
        monkeypatch.setattr(module, "SITES", sites)
    return generate.build("mcml_dlat_1", schematic_path("mcml_dlat_1"))


def string_centre(string):
    return string.nodes[len(string.nodes) // 2].x


def test_latch_pair_strings_mirror(latch):
    module, builder = latch
    for index in (module.HOLD, module.DATA):
        string = builder.strings[index]
        centre = string_centre(string)
        assert string.nodes[len(string.nodes) // 2].net == "CS"
        for node, other in zip(string.nodes, reversed(string.nodes)):
            assert node.x + other.x == pytest.approx(2 * centre)
            assert LATCH_PARTNER[node.net] == other.net
        for gate, other in zip(string.gates, reversed(string.gates)):
            assert gate.left + other.right == pytest.approx(2 * centre)
            assert (gate.bottom, gate.top) == pytest.approx((other.bottom, other.top))
            assert LATCH_PARTNER[gate.net] == other.net


def test_latch_hold_fingers_share_outputs(latch):
    module, builder = latch
    hold = builder.strings[module.HOLD]
    assert [n.net for n in hold.nodes] == ["Q", "NH", "Q", "NH", "CS", "NH", "Q_N", "NH", "Q_N"]
    assert [g.device for g in hold.gates] == ["XMHNC", "XMHNA", "XMHNB", "XMCNB", "XMCNA", "XMHA",
                                              "XMHB", "XMHC"]
    assert [g.net for g in hold.gates] == ["Q_N", "Q_N", "Q_N", "CLK_N", "CLK_N", "Q", "Q", "Q"]


def test_latch_hold_fingers_must_mirror(monkeypatch):
    # both hold devices left of the clock pair, every device still on its nets
    module = importlib.import_module("mcml.cells.mcml_dlat_1")
    one_side = "Q XMHNC NH XMHNA Q XMHNB NH XMHA Q_N XMHB NH XMCNB CS XMCNA NH XMHC Q_N"
    strings = [(kind, x, one_side if text.startswith("Q XMHNC") else text, *rest)
               for kind, x, text, *rest in module.STRINGS]
    with pytest.raises(FrameError, match="Q at 9.620 um is not the mirror image of CS at"
                                         " 11.660 um about the centre at 10.640 um"):
        build_latch(monkeypatch, strings)


def test_latch_pass_gates_mirror(latch):
    module, builder = latch
    centre = string_centre(builder.strings[module.DATA])
    left, right = builder.strings[module.PASS_DN], builder.strings[module.PASS_D]
    for node, other in zip(left.nodes, reversed(right.nodes)):
        assert node.x + other.x == pytest.approx(2 * centre)
        assert LATCH_PARTNER[node.net] == other.net
    gate, other = left.gates[0], right.gates[0]
    assert (gate.net, other.net) == ("D_N", "D")
    assert gate.left + other.right == pytest.approx(2 * centre)
    assert (gate.bottom, gate.top) == pytest.approx((other.bottom, other.top))


def test_latch_pair_pins_alike(latch):
    _, builder = latch
    for net, other in (("CLK", "CLK_N"), ("D", "D_N"), ("Q", "Q_N")):
        rects, images = builder.pins[net], builder.pins[other]
        assert len(rects) == len(images) == 1, net
        assert (rects[0].bottom, rects[0].top) == pytest.approx((images[0].bottom, images[0].top))
    clock, clock_n = builder.pins["CLK"][0], builder.pins["CLK_N"][0]
    assert clock.right - clock.left == pytest.approx(clock_n.right - clock_n.left)


def test_latch_pair_strings_must_mirror(monkeypatch):
    # a hold finger and a clock finger traded for the data string's left half, every device
    # still on its nets
    module = importlib.import_module("mcml.cells.mcml_dlat_1")
    crossed = {"Q XMHNC ": "Q XMHNC NH XMHNA Q XMDN NT XMCA CS XMCNA NH XMHA Q_N XMHB NH XMHC Q_N",
               "Q XMDN N": "Q XMHNB NH XMCNB CS XMCB NT XMD Q_N"}
    strings = [(kind, x, crossed.get(text[:8], text), *rest)
               for kind, x, text, *rest in module.STRINGS]
    with pytest.raises(FrameError, match="NT at 10.130 um is not the mirror image of NH at"
                                         " 11.150 um about the centre at 10.640 um"):
        build_latch(monkeypatch, strings)


@pytest.mark.parametrize("shift, extra", [(0.005, 0), (0.48, 1)])
def test_latch_pass_gates_must_mirror(monkeypatch, shift, extra):
    module = importlib.import_module("mcml.cells.mcml_dlat_1")
    strings = [(kind, x + shift if text.startswith("SLEEP_N XMGD") else x, text, *rest)
               for kind, x, text, *rest in module.STRINGS]
    with pytest.raises(FrameError, match="D_N pass gate at 13.895 um is not the mirror image"):
        build_latch(monkeypatch, strings, module.SITES + extra)


def test_latch_pass_gate_nodes_must_mirror(monkeypatch):
    # the D_N pass gate turned, so that its SLEEP_N node faces the D pass gate's SG node
    module = importlib.import_module("mcml.cells.mcml_dlat_1")
    strings = [(kind, x, "SLEEP_N XMGDN SG" if text == "SG XMGDN SLEEP_N" else text, *rest)
               for kind, x, text, *rest in module.STRINGS]
    with pytest.raises(FrameError, match="D_N pass gate .* is not the mirror image"):
        build_latch(monkeypatch, strings)
