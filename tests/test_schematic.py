# ----------------------------------------------------------------------------------------------
# test_schematic.py  schematic reader tests
# ----------------------------------------------------------------------------------------------
from pathlib import Path

import pytest

from mcml import schematic
from mcml.schematic import SchematicError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BUFFER = ROOT / "cells/mcml_buf_1/mcml_buf_1.spice"
BIAS = ROOT / "cells/mcml_bias/mcml_bias.spice"


# real schematics
def test_buffer_reads():
    circuit = schematic.read(BUFFER)
    assert circuit.name == "mcml_buf_1"
    assert len(circuit.devices) == 14
    assert circuit.ports == ("A", "A_N", "Y", "Y_N", "VBN", "VBP", "SLEEP_N", "VDD", "VSS")


def test_bias_reads():
    circuit = schematic.read(BIAS)
    assert circuit.name == "mcml_bias"
    assert len(circuit.devices) == 54
    resistors = [dev for dev in circuit.devices.values() if dev.kind == "resistor"]
    assert [dev.name for dev in resistors] == ["XRR1", "XRR2", "XRR3", "XRR4"]


def test_known_device_size():
    pull_down = schematic.read(BUFFER).device("XMPD")
    assert (pull_down.w, pull_down.l) == (0.15, 4.0)
    assert (pull_down.drain, pull_down.gate, pull_down.source) == ("SG", "VBN", "VSS")
    assert pull_down.kind == "nmos"


def test_length_units():
    assert schematic.parse_length("130n", "here") == 0.13
    assert schematic.parse_length("0.9u", "here") == 0.9


# lookup and kit
def test_missing_device():
    with pytest.raises(SchematicError, match="no device XNOPE in the schematic"):
        schematic.read(BUFFER).device("XNOPE")


def test_unknown_kit():
    with pytest.raises(SchematicError, match="unknown kit 'nokit'; known: ihp-sg13g2"):
        schematic.read(BUFFER, kit="nokit")


def test_missing_file(tmp_path):
    with pytest.raises(SchematicError, match="absent.spice is missing"):
        schematic.read(tmp_path / "absent.spice")


# bad schematics
BAD = [
    ("schematic_garbled_w.spice", ":6: garbled value 'abc'"),
    ("schematic_foreign_model.spice", ":6: device 'nokit_nmos' is not one of the kit"),
    ("schematic_multiplier.spice", ":6: repeat the instance instead of m= or nf="),
    ("schematic_fingers.spice", ":6: repeat the instance instead of m= or nf="),
    ("schematic_missing_l.spice", ":6: l= missing"),
    ("schematic_device_twice.spice", ":7: device XMN given twice"),
    ("schematic_second_subckt.spice", ":7: a second .subckt in one schematic"),
    ("schematic_unparsed_line.spice", ":7: unparsed line 'R1"),
    ("schematic_outside_subckt.spice", ":5: device outside .subckt"),
    ("schematic_no_subckt.spice", ": no .subckt"),
    ("schematic_kit_fingers.spice", ":6: parameter ng= is not read by the generator"),
    ("schematic_unknown_parameter.spice", ":6: parameter wx= is not read by the generator"),
    ("schematic_text_after_ends.spice", ":8: text after .ends"),
    ("schematic_subckt_after_ends.spice", ":8: text after .ends"),
    ("schematic_ends_twice.spice", ":8: text after .ends"),
    ("schematic_ends_other_name.spice", ":7: .ends other closes .subckt bad"),
    ("schematic_no_ends.spice", ": .subckt bad has no .ends"),
    ("schematic_resistor_nodes.spice", ":6: expected three nodes and a device name"),
    ("schematic_resistor_parameter.spice", ":6: parameter b= is not read by the generator"),
]


@pytest.mark.parametrize("case, message", BAD, ids=[case for case, _ in BAD])
def test_bad_schematic(case, message):
    with pytest.raises(SchematicError) as caught:
        schematic.read(CASES / case)
    assert str(caught.value).startswith(case)
    assert message in str(caught.value)


def test_garbled_length_alone():
    with pytest.raises(SchematicError, match="here: garbled value '0.13um'"):
        schematic.parse_length("0.13um", "here")


# units as SPICE reads them
def test_bare_number_is_metres():
    assert schematic.parse_length("0.9e-6", "here") == 0.9
    with pytest.raises(SchematicError, match="outside"):
        schematic.parse_length("0.9", "here")
    with pytest.raises(SchematicError, match="outside"):
        schematic.parse_length("1n", "here")


def test_device_names_ignore_case(tmp_path):
    path = tmp_path / "twice.spice"
    path.write_text("* twice\n.subckt twice A VSS\n"
                    "XMA A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                    "xma A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(SchematicError, match="given twice"):
        schematic.read(path)


# length range, judged before rounding
@pytest.mark.parametrize("text", ["0.1u", "100n", "0.1e-6", "100u", "100000n", "1e-4"])
def test_length_range_edges_pass(text):
    assert 0.1 <= schematic.parse_length(text, "here") <= 100.0


@pytest.mark.parametrize("text", ["0.099u", "99n", "100.1u", "100005n", "0.09999u", "100.0001u"])
def test_length_just_outside_fails(text):
    with pytest.raises(SchematicError, match="outside 0.1 um to 100.0 um"):
        schematic.parse_length(text, "here")


# the kit's 5 nm grid
@pytest.mark.parametrize("text, value", [("0.135u", 0.135), ("135n", 0.135), ("0.9u", 0.9)])
def test_length_on_grid(text, value):
    assert schematic.parse_length(text, "here") == value


@pytest.mark.parametrize("text", ["0.1325u", "0.13251u", "132.5n", "0.90001u"])
def test_length_off_grid_fails(text):
    with pytest.raises(SchematicError, match="not on the kit's 0.005 um grid"):
        schematic.parse_length(text, "here")


def test_every_parameter_read(tmp_path):
    path = tmp_path / "upper.spice"
    path.write_text("* upper case\n.subckt upper A VSS\n"
                    "XMA A A VSS VSS sg13_lv_nmos W=1u L=0.13u\n.ends upper\n")
    device = schematic.read(path).device("XMA")
    assert (device.w, device.l) == (1.0, 0.13)


# rppd segments
RESISTOR = """* one segment
.subckt one A B VSS
XRA     A       B       VSS     rppd  w={w}  l={l}
.ends one
"""


def one_resistor(tmp_path, w="0.50u", l="7.40u"):
    path = tmp_path / "one.spice"
    path.write_text(RESISTOR.format(w=w, l=l))
    return schematic.read(path)


def test_resistor_reads(tmp_path):
    circuit = one_resistor(tmp_path)
    segment = circuit.device("XRA")
    assert segment.kind == "resistor"
    assert (segment.first, segment.second, segment.bulk) == ("A", "B", "VSS")
    assert (segment.w, segment.l) == (0.5, 7.4)
    assert circuit.nets == {"A", "B", "VSS"}


@pytest.mark.parametrize("w, l, message", [("0.50u", "7.401u", "not on the kit's 0.005 um grid"),
                                           ("0.05u", "7.40u", "outside 0.1 um to 100.0 um")])
def test_resistor_sizes_judged(tmp_path, w, l, message):
    with pytest.raises(SchematicError, match=message):
        one_resistor(tmp_path, w, l)


def test_resistor_multiplier_fails(tmp_path):
    with pytest.raises(SchematicError, match="repeat the instance instead of m= or nf="):
        one_resistor(tmp_path, l="7.40u m=2")
