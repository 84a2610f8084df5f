# ----------------------------------------------------------------------------------------------
# test_liberty.py  Liberty writer, tokenizer, parser and table reader
# ----------------------------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from mcml import liberty as lib
from mcml.liberty import LibertyError

ROOT  = Path(__file__).resolve().parent.parent
SLEWS = (0.01, 0.04, 0.08, 0.16, 0.32)
LOADS = (0.5, 1.0, 2.5, 5.0, 10.0)
ARCS  = (("A", "Y", "positive_unate"), ("A_N", "Y", "negative_unate"))


def grid(offset, rows=5, columns=5):
    # distinct five-digit values that expose a swapped row, column or table
    return [[round(offset + 0.001 * i + 0.0001 * j, 5) for j in range(columns)]
            for i in range(rows)]


def cell(name="mcml_buf_1"):
    output = lib.Pin("Y", "output", function="A")
    for k, (related, _, sense) in enumerate(ARCS):
        tables = {kind: grid(0.1 * k + 0.01 * n) for n, kind in enumerate(lib.TABLE_KINDS)}
        output.timing.append(lib.Timing(related, sense, tables))
        output.power.append(lib.Power(related, {kind: grid(1 + k + n)
                                                for n, kind in enumerate(lib.POWER_KINDS)}))
    pins = [lib.Pin("A", "input", capacitance=2.59), lib.Pin("A_N", "input", capacitance=2.341),
            output]
    return lib.Cell(name, 48.989, 24811.0, [("!A & A_N", 24811.0)], pins)


def library(vdd=1.2, slews=SLEWS, loads=LOADS, cells=None):
    return lib.Library("mcml_typ_1p20V_25C", "typ", vdd, 25.0, slews, loads,
                       "tests/test_liberty.py", [cell()] if cells is None else cells)


# ----------------------------------------------------------------------------------------------
# thresholds
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("vdd, share, expected", [
    (1.2, 0.5, 50.0), (1.2, 0.2, 20.0), (1.2, 0.8, 80.0), (1.08, 0.5, 50.0),
    (1.2, 1e-6, 1e-4), (1.2, 1 - 1e-6, 100 - 1e-4),
], ids=["mid", "low", "high", "slow mid", "just above the bottom", "just below the top"])
def test_threshold(vdd, share, expected):
    # a share of each pin's own swing, whatever the supply
    assert library(vdd=vdd).threshold(share) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("share", [-0.01, 0.0, 1.0, 1.01, math.nan],
                         ids=["below", "bottom", "top", "above", "nan"])
def test_threshold_share_outside(share):
    with pytest.raises(LibertyError, match="lies outside 0 to 1"):
        library().threshold(share)


# ----------------------------------------------------------------------------------------------
# numbers and tables
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("value, text", [(1.23456789, "1.2346"), (-0.0, "0"), (25, "25"),
                                         (-1e-7, "-1e-07"), (24811.4, "24811")],
                         ids=["five digits", "negative zero", "integer", "small", "large"])
def test_number(value, text):
    assert lib.number(value) == text


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "1", None],
                         ids=["nan", "inf", "minus inf", "text", "none"])
def test_number_not_finite(value):
    with pytest.raises(LibertyError, match="is not a finite number"):
        lib.number(value)


def test_table_lines():
    lines = lib.table("cell_rise", "delay_template", [[1, 2], [3, 4]], 2, 2, 2)
    assert lines == ["  cell_rise (delay_template) {", "    values ( \\",
                     '      "1, 2", \\', '      "3, 4" \\', "    );", "  }"]


@pytest.mark.parametrize("values", [grid(0, 4, 5), grid(0, 6, 5), grid(0, 5, 4), grid(0, 5, 6),
                                    grid(0)[:4] + [[1, 2, 3, 4]], []],
                         ids=["four rows", "six rows", "four columns", "six columns",
                              "short last row", "empty"])
def test_table_not_5_by_5(values):
    with pytest.raises(LibertyError, match="cell_fall table is not 5 by 5"):
        lib.table("cell_fall", "delay_template", values, 5, 5, 8)


# ----------------------------------------------------------------------------------------------
# writing
# ----------------------------------------------------------------------------------------------
def test_round_trip(tmp_path):
    written = library()
    lib.write(written, tmp_path / "out/typ.lib")
    found = lib.read_tables(tmp_path / "out/typ.lib")
    assert list(found) == ["mcml_buf_1"]
    arcs = found["mcml_buf_1"]
    assert sorted(arcs) == [("A", "Y"), ("A_N", "Y")]
    for timing, power in zip(written.cells[0].pins[2].timing, written.cells[0].pins[2].power):
        arc = arcs[(timing.related, "Y")]
        assert arc["sense"] == timing.sense
        for kind, values in list(timing.tables.items()) + list(power.tables.items()):
            assert arc[kind] == (list(SLEWS), list(LOADS), values)
        assert set(arc) == {"sense", *lib.TABLE_KINDS, *lib.POWER_KINDS}


def test_written_thresholds(tmp_path):
    lib.write(library(vdd=1.08), tmp_path / "slow.lib")
    root = lib.parse((tmp_path / "slow.lib").read_text())
    attributes = root.children("library")[0].attributes
    assert attributes["nom_voltage"] == "1.08"
    for edge in ("rise", "fall"):
        assert attributes[f"input_threshold_pct_{edge}"] == "50"
        assert attributes[f"output_threshold_pct_{edge}"] == "50"
        assert attributes[f"slew_lower_threshold_pct_{edge}"] == "20"
        assert attributes[f"slew_upper_threshold_pct_{edge}"] == "80"


def with_table(kind, values):
    found = cell()
    found.pins[2].timing[1].tables[kind] = values
    return library(cells=[found])


def test_write_table_not_5_by_5(tmp_path):
    with pytest.raises(LibertyError, match="fall_transition table is not 5 by 5"):
        lib.write(with_table("fall_transition", grid(0, 5, 4)), tmp_path / "x.lib")
    assert not (tmp_path / "x.lib").exists()


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf], ids=["nan", "inf", "minus inf"])
def test_write_not_finite(tmp_path, bad):
    values = grid(0)
    values[3][1] = bad
    with pytest.raises(LibertyError, match="is not a finite number"):
        lib.write(with_table("cell_rise", values), tmp_path / "x.lib")


def test_write_input_without_capacitance(tmp_path):
    found = cell()
    found.pins[1].capacitance = None
    with pytest.raises(LibertyError, match="mcml_buf_1/A_N: an input needs a capacitance"):
        lib.write(library(cells=[found]), tmp_path / "x.lib")


def test_write_unknown_sense(tmp_path):
    found = cell()
    found.pins[2].timing[0].sense = "positive"
    with pytest.raises(LibertyError, match="mcml_buf_1/Y: timing sense 'positive'"):
        lib.write(library(cells=[found]), tmp_path / "x.lib")


def test_write_unknown_direction(tmp_path):
    found = cell()
    found.pins[0].direction = "inout"
    with pytest.raises(LibertyError, match="direction 'inout'"):
        lib.write(library(cells=[found]), tmp_path / "x.lib")


@pytest.mark.parametrize("kind", lib.TABLE_KINDS)
def test_write_timing_table_missing(tmp_path, kind):
    found = cell()
    del found.pins[2].timing[0].tables[kind]
    with pytest.raises(LibertyError, match=f"mcml_buf_1/Y from A: no {kind}"):
        lib.write(library(cells=[found]), tmp_path / "x.lib")


@pytest.mark.parametrize("kind", lib.POWER_KINDS)
def test_write_power_table_missing(tmp_path, kind):
    found = cell()
    del found.pins[2].power[1].tables[kind]
    with pytest.raises(LibertyError, match=f"mcml_buf_1/Y from A_N: no {kind}"):
        lib.write(library(cells=[found]), tmp_path / "x.lib")


def test_write_empty_library(tmp_path):
    with pytest.raises(LibertyError, match="holds no cell"):
        lib.write(library(cells=[]), tmp_path / "x.lib")


@pytest.mark.parametrize("slews, loads, name", [
    ((0.04, 0.01, 0.08, 0.16, 0.32), LOADS, "slew"),
    ((0.01, 0.04, 0.04, 0.16, 0.32), LOADS, "slew"),
    ((0.0, 0.04, 0.08, 0.16, 0.32), LOADS, "slew"),
    (SLEWS, (0.5, 1.0, 2.5, 10.0, 5.0), "load"),
    (SLEWS, (-0.5, 1.0, 2.5, 5.0, 10.0), "load"),
], ids=["slews swapped", "slew repeated", "slew zero", "loads swapped", "load negative"])
def test_write_index_does_not_rise(tmp_path, slews, loads, name):
    with pytest.raises(LibertyError, match=f"the {name} index must rise and be positive"):
        lib.write(library(slews=slews, loads=loads), tmp_path / "x.lib")


@pytest.mark.parametrize("slews, loads, name", [
    ((), LOADS, "slew"), (SLEWS, (), "load"), ((0.01, math.nan, 0.08, 0.16, 0.32), LOADS, "slew"),
], ids=["no slews", "no loads", "nan slew"])
def test_write_index_empty_or_not_finite(tmp_path, slews, loads, name):
    with pytest.raises(LibertyError, match=f"the {name} index is empty or holds a value"):
        lib.write(library(slews=slews, loads=loads), tmp_path / "x.lib")


# ----------------------------------------------------------------------------------------------
# tokenizer and parser
# ----------------------------------------------------------------------------------------------
def test_tokens():
    text = 'a : "x y" ; /* one\ntwo */ g (1, b) {\nv ( "1, 2", \\\n "3" );\n}\n'
    assert lib.tokens(text, Path("t.lib")) == ["a", ":", '"x y"', ";", "g", "(", "1", ",", "b",
                                               ")", "{", "v", "(", '"1, 2"', ",", '"3"', ")",
                                               ";", "}"]


@pytest.mark.parametrize("text, message", [
    ('a : "open ;', "cannot read"),
    ("a : b ; /* open", "a comment is not closed"),
], ids=["open string", "open comment"])
def test_tokens_garbled(text, message):
    with pytest.raises(LibertyError, match=message):
        lib.tokens(text, Path("t.lib"))


def test_parse():
    root = lib.parse('library (x) {\n  a : "1ns";\n  m (1, ff);\n  g (p, "q") {\n    b : c;\n'
                     '  }\n  g () {\n  }\n}\n')
    (found,) = root.children("library")
    assert (found.kind, found.name) == ("library", "x")
    assert found.attributes == {"a": "1ns", "m": ["1", "ff"]}
    assert [(g.name, g.attributes) for g in found.children("g")] == [("p, q", {"b": "c"}),
                                                                     ("", {})]


@pytest.mark.parametrize("text, message", [
    ("library (x) {\n  a : b;\n", "group library is not closed"),
    ("library (x) {\n}\n}\n", "a closing brace has no group"),
    ("library (x) {\n  a : b\n  c : d;\n}\n", "attribute a has no semicolon"),
    ("library (x) {\n  a : b\n}\n", "attribute a has no semicolon"),
    ("library (x) {\n  a : ;\n}\n", "attribute a has no value"),
    ("library (x {\n  a : b;\n}\n", r"'library \(' is not closed"),
    ("library (x) {\n  m (1, 2;\n}\n", r"'m \(' is not closed"),
    ("library (x) {\n  { a : b; }\n}\n", "unexpected '{'"),
    ("library (x) {\n  ; \n}\n", "unexpected ';'"),
    ("library (x) {\n  word\n}\n", "unexpected 'word'"),
], ids=["unclosed group", "stray brace", "lost semicolon", "last semicolon", "no value",
        "open group name", "open complex attribute", "bare brace", "bare semicolon",
        "bare word"])
def test_parse_garbled(text, message):
    with pytest.raises(LibertyError, match=message):
        lib.parse(text, Path("t.lib"))


# ----------------------------------------------------------------------------------------------
# reading tables
# ----------------------------------------------------------------------------------------------
SMALL = """/* a library of one arc, a 2 by 3 table */
library (small) {
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04");
    index_2 ("0.5, 1, 2.5");
  }
  cell (buf) {
    pin (A) {
      direction : input;
      capacitance : 2.5;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ("1, 2, 3", \\
                  "4, 5, 6");
        }
      }
    }
  }
}
"""


def read_small(tmp_path, text=SMALL):
    (tmp_path / "small.lib").write_text(text)
    return lib.read_tables(tmp_path / "small.lib")


def test_read_small(tmp_path):
    assert read_small(tmp_path) == {"buf": {("A", "Y"): {
        "sense": "positive_unate",
        "cell_rise": ([0.01, 0.04], [0.5, 1.0, 2.5], [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]])}}}


def test_read_table_own_index(tmp_path):
    text = SMALL.replace('values ("1', 'index_2 ("1, 2, 4");\n          values ("1')
    found = read_small(tmp_path, text)["buf"][("A", "Y")]["cell_rise"]
    assert found[:2] == ([0.01, 0.04], [1.0, 2.0, 4.0])


def test_read_missing(tmp_path):
    with pytest.raises(LibertyError, match="Liberty file .*small.lib is missing"):
        lib.read_tables(tmp_path / "small.lib")


@pytest.mark.parametrize("old, new, message", [
    (SMALL, "", "holds 0 libraries, not one"),
    (SMALL, SMALL + SMALL.replace("small", "other"), "holds 2 libraries, not one"),
    ("cell_rise (delay_template)", "cell_rise (energy_template)",
     "template 'energy_template' is not defined"),
    ("      }\n    }\n  }\n}\n", "      }\n    }\n  }\n", "group library is not closed"),
    (SMALL, SMALL + "}\n", "a closing brace has no group"),
    ('"4, 5, 6"', '"4, 5x, 6"', "garbled number '5x'"),
    ('"4, 5, 6"', '"4, 5.5.5, 6"', "garbled number '5.5.5'"),
    ('"4, 5, 6"', '"4, 5 6, 6"', "is not 2 by 3"),
    ('"4, 5, 6"', '"4, nan, 6"', "garbled number 'nan'"),
    ('"4, 5, 6"', '"4, 1e999, 6"', "1e999 is not finite"),
    ('"4, 5, 6"', '"4, 5"', r"buf/Y cell_rise from A is not 2 by 3"),
    ('"4, 5, 6"', '"4, 5, 6, 7"', "is not 2 by 3"),
    (', \\\n                  "4, 5, 6"', "", "is not 2 by 3"),
    ('"4, 5, 6"', '"4, 5, 6", "7, 8, 9"', "is not 2 by 3"),
    ('"0.5, 1, 2.5"', '"0.5, 2.5, 1"', "index_2 is empty or does not rise"),
    ('"0.01, 0.04"', '"0.04, 0.04"', "index_1 is empty or does not rise"),
    ('"0.01, 0.04"', '""', "index_1 is empty or does not rise"),
    ('    index_1 ("0.01, 0.04");\n', "", "delay_template has no index_1"),
    ("positive_unate", "both_unate", "timing sense 'both_unate'"),
    ('        related_pin : "A";\n', "", "buf/Y has a timing group without related_pin"),
    ("  cell (buf)", "  cell (buf) {\n  }\n  cell (buf)", "cell buf is defined twice"),
    ("  cell (buf) {\n    pin (A) {\n      direction : input;\n      capacitance : 2.5;\n"
     "    }\n    pin (Y) {\n      direction : output;\n      timing () {\n"
     '        related_pin : "A";\n        timing_sense : positive_unate;\n'
     "        cell_rise (delay_template) {\n          values (\"1, 2, 3\", \\\n"
     '                  "4, 5, 6");\n        }\n      }\n    }\n  }\n', "",
     "holds no cell"),
    ("        cell_rise (delay_template) {", "        cell_rise (delay_template) {\n"
     '          values ("1, 2, 3", "4, 5, 6");\n        }\n        cell_rise (delay_template) {',
     "cell_rise from A is given twice"),
    ("timing_sense : positive_unate;", "timing_sense : positive_unate", "has no semicolon"),
    ('"4, 5, 6");', '"4, 5, 6";', r"'values \(' is not closed"),
    ('"4, 5, 6"', '"4, 5, 6', "cannot read"),
], ids=["empty", "two libraries", "undefined template", "unclosed group", "stray brace",
        "garbled number", "two points", "missing comma", "nan", "overflow", "short row",
        "long row", "one row", "three rows", "index_2 falls", "index_1 repeats", "index_1 empty",
        "no index_1", "unknown sense", "no related pin", "cell twice", "no cell", "table twice",
        "lost semicolon", "unclosed values", "open string"])
def test_read_garbled(tmp_path, old, new, message):
    assert SMALL.count(old) == 1
    with pytest.raises(LibertyError, match=message):
        read_small(tmp_path, SMALL.replace(old, new))


# ----------------------------------------------------------------------------------------------
# the committed library
# ----------------------------------------------------------------------------------------------
def test_committed_library():
    cells = lib.read_tables(ROOT / "lib/mcml_typ_1p20V_25C.lib")
    arcs = cells["mcml_buf_1"]
    senses = {("A", "Y"): "positive_unate", ("A_N", "Y"): "negative_unate",
              ("A", "Y_N"): "negative_unate", ("A_N", "Y_N"): "positive_unate"}
    assert {arc: arcs[arc].get("sense") for arc in arcs} == senses
    for arc in senses:
        for kind in lib.TABLE_KINDS:
            index_1, index_2, rows = arcs[arc][kind]
            assert (index_1, index_2) == (list(SLEWS), list(LOADS))
            assert len(rows) == 5 and all(len(row) == 5 for row in rows)


# ----------------------------------------------------------------------------------------------
# latches
# ----------------------------------------------------------------------------------------------
CONSTRAINT_SLEWS = (0.01, 0.08, 0.32)


def latch_cell():
    data = lib.Pin("D", "input", capacitance=2.2)
    for n, kind in enumerate(("setup_falling", "hold_falling")):
        tables = {name: grid(0.5 * n + 0.1 * k, 3, 3)
                  for k, name in enumerate(lib.CONSTRAINT_KINDS)}
        data.timing.append(lib.Timing("CLK", None, tables, kind=kind))
    output = lib.Pin("Q", "output", function="IQ")
    output.timing.append(lib.Timing("D", "positive_unate",
                                    {kind: grid(0.01 * n) for n, kind in
                                     enumerate(lib.TABLE_KINDS)}))
    output.timing.append(lib.Timing("CLK", "non_unate",
                                    {kind: grid(0.2 + 0.01 * n) for n, kind in
                                     enumerate(lib.TABLE_KINDS)}, kind="rising_edge"))
    pins = [data, lib.Pin("CLK", "input", capacitance=4.0), output]
    return lib.Cell("mcml_dlat_1", 60.0, 24000.0, [], pins, latch=lib.Latch("CLK", "D"))


def latch_library(constraint_slews=CONSTRAINT_SLEWS):
    written = library(cells=[latch_cell()])
    written.constraint_slews = constraint_slews
    return written


def test_latch_round_trip(tmp_path):
    lib.write(latch_library(), tmp_path / "latch.lib")
    text = (tmp_path / "latch.lib").read_text()
    assert 'latch (IQ, IQN) {\n      enable : "CLK";\n      data_in : "D";\n    }' in text
    assert "variable_1 : constrained_pin_transition;" in text
    arcs = lib.read_tables(tmp_path / "latch.lib")["mcml_dlat_1"]
    assert sorted(arcs, key=str) == sorted([("CLK", "D", None, "setup_falling"),
                                            ("CLK", "D", None, "hold_falling"),
                                            ("D", "Q"), ("CLK", "Q", None, "rising_edge")],
                                           key=str)
    written = latch_cell().pins[0].timing
    for timing in written:
        arc = arcs[("CLK", "D", None, timing.kind)]
        assert arc["type"] == timing.kind and "sense" not in arc
        for kind, values in timing.tables.items():
            assert arc[kind] == (list(CONSTRAINT_SLEWS), list(CONSTRAINT_SLEWS), values)
    edge = arcs[("CLK", "Q", None, "rising_edge")]
    assert edge["sense"] == "non_unate" and edge["cell_rise"][2] == grid(0.2)


def test_write_constraint_without_slews(tmp_path):
    with pytest.raises(LibertyError, match="needs the library's constraint slews"):
        lib.write(latch_library(()), tmp_path / "latch.lib")


@pytest.mark.parametrize("kind", lib.CONSTRAINT_KINDS)
def test_write_constraint_table_missing(tmp_path, kind):
    written = latch_library()
    del written.cells[0].pins[0].timing[1].tables[kind]
    with pytest.raises(LibertyError, match=f"D from CLK: no {kind}"):
        lib.write(written, tmp_path / "latch.lib")


def test_write_constraint_not_3_by_3(tmp_path):
    written = latch_library()
    written.cells[0].pins[0].timing[0].tables["rise_constraint"] = grid(0, 3, 2)
    with pytest.raises(LibertyError, match="rise_constraint table is not 3 by 3"):
        lib.write(written, tmp_path / "latch.lib")


@pytest.mark.parametrize("pin, arc, change, message", [
    (0, 0, {"sense": "positive_unate"}, "takes no timing sense"),
    (2, 1, {"kind": "three_state_enable"}, "timing type 'three_state_enable'"),
], ids=["constraint with a sense", "unknown type"])
def test_write_bad_timing(tmp_path, pin, arc, change, message):
    written = latch_library()
    timing = written.cells[0].pins[pin].timing[arc]
    for key, value in change.items():
        setattr(timing, key, value)
    with pytest.raises(LibertyError, match=message):
        lib.write(written, tmp_path / "latch.lib")


def test_write_constraint_slews_do_not_rise(tmp_path):
    with pytest.raises(LibertyError, match="constraint slew index must rise"):
        lib.write(latch_library((0.01, 0.32, 0.08)), tmp_path / "latch.lib")


def test_read_unknown_timing_type(tmp_path):
    lib.write(latch_library(), tmp_path / "latch.lib")
    text = (tmp_path / "latch.lib").read_text().replace("hold_falling", "hold_sideways")
    (tmp_path / "latch.lib").write_text(text)
    with pytest.raises(LibertyError, match="timing type 'hold_sideways'"):
        lib.read_tables(tmp_path / "latch.lib")


# ----------------------------------------------------------------------------------------------
# leakage states
# ----------------------------------------------------------------------------------------------
LEAKAGE = ('library (a) {\n  cell (mcml_buf_1) {\n    cell_leakage_power : 24811;\n'
           '    leakage_power () {\n      when : "!A & A_N";\n      value : 24800;\n    }\n'
           '    leakage_power () {\n      when : "A & !A_N";\n      value : 24822;\n    }\n'
           '  }\n}\n')


def test_read_leakage(tmp_path):
    path = tmp_path / "a.lib"
    path.write_text(LEAKAGE)
    assert lib.read_leakage(path) == \
        {"mcml_buf_1": {"cell": 24811.0, "!A & A_N": 24800.0, "A & !A_N": 24822.0}}


@pytest.mark.parametrize("old, new, message", [
    ("value : 24822", "value : 248x22", "garbled number"),
    ("value : 24822", "value : 24822 1", "is not one number"),
    ('when : "A & !A_N"', 'when : "!A & A_N"', "when !A & A_N twice"),
    ('      when : "A & !A_N";\n', "", "without when or value"),
], ids=["garbled", "two numbers", "state twice", "no when"])
def test_read_leakage_refused(tmp_path, old, new, message):
    path = tmp_path / "a.lib"
    path.write_text(LEAKAGE.replace(old, new))
    with pytest.raises(LibertyError, match=message):
        lib.read_leakage(path)


def test_read_leakage_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="is missing"):
        lib.read_leakage(tmp_path / "none.lib")
