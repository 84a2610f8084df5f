# ----------------------------------------------------------------------------------------------
# test_lefcuts.py  Via1 cuts added to a LEF's obstructions
# ----------------------------------------------------------------------------------------------
import klayout.db as db
import pytest

from mcml import lefcuts

LEF = """MACRO cell
  SIZE 1.000 BY 3.780 ;
  PIN A
  END A
  OBS
      LAYER Metal1 ;
        RECT 0.100 0.100 0.500 0.500 ;
  END
END cell
"""


def gds(path, boxes, layer=lefcuts.VIA1):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    index = layout.layer(*layer)
    for x0, y0, x1, y1 in boxes:
        top.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def test_cuts_are_read_in_um(tmp_path):
    path = gds(tmp_path / "cell.gds", [(0.3, 1.2, 0.49, 1.39), (0.1, 0.2, 0.29, 0.39)])
    found = lefcuts.cuts(path, "cell")
    assert len(found) == 2
    for box, expected in zip(found, [(0.1, 0.2, 0.29, 0.39), (0.3, 1.2, 0.49, 1.39)]):
        assert box == pytest.approx(expected, abs=1e-9)


def test_no_via_layer_gives_no_cuts(tmp_path):
    path = gds(tmp_path / "cell.gds", [(0.1, 0.2, 0.3, 0.4)], layer=(8, 0))
    assert lefcuts.cuts(path, "cell") == []


def test_missing_gds_and_cell(tmp_path):
    with pytest.raises(lefcuts.LefCutError, match="is missing"):
        lefcuts.cuts(tmp_path / "none.gds", "cell")
    path = gds(tmp_path / "cell.gds", [])
    with pytest.raises(lefcuts.LefCutError, match="no cell other"):
        lefcuts.cuts(path, "other")


def test_cuts_join_the_obstructions():
    text = lefcuts.with_cuts(LEF, "cell", [(0.1, 0.2, 0.29, 0.39)])
    lines = text.splitlines()
    at = lines.index("      LAYER Via1 ;")
    assert lines[at + 1] == "        RECT 0.100 0.200 0.290 0.390 ;"
    assert lines[at + 2] == "  END" and lines[at + 3] == "END cell"
    assert lines.index("      LAYER Metal1 ;") < at


def test_an_obstruction_section_is_made():
    bare = LEF.replace("  OBS\n      LAYER Metal1 ;\n        RECT 0.100 0.100 0.500 0.500 ;\n"
                       "  END\n", "")
    lines = lefcuts.with_cuts(bare, "cell", [(0.1, 0.2, 0.29, 0.39)]).splitlines()
    assert lines[-5:] == ["  OBS", "      LAYER Via1 ;", "        RECT 0.100 0.200 0.290 0.390 ;",
                          "  END", "END cell"]


def test_no_cuts_leaves_the_lef():
    assert lefcuts.with_cuts(LEF, "cell", []) == LEF


@pytest.mark.parametrize("text, message", [
    (LEF.replace("END cell", "END other"), "no 'END cell'"),
    (LEF.replace("      LAYER Metal1 ;", "      LAYER Via1 ;"), "Via1 shapes already"),
    (LEF.replace("  END\nEND cell", "END cell"), "not closed"),
], ids=["no end", "cuts twice", "open obstructions"])
def test_garbled_lef(text, message):
    with pytest.raises(lefcuts.LefCutError, match=message):
        lefcuts.with_cuts(text, "cell", [(0.1, 0.2, 0.29, 0.39)])


def test_main_fails_on_a_missing_lef(tmp_path):
    path = gds(tmp_path / "cell.gds", [])
    assert lefcuts.main(["cell", str(path), str(tmp_path / "none.lef")]) == 1
