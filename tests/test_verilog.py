# ----------------------------------------------------------------------------------------------
# test_verilog.py  specify delays of the cell models from Liberty
# ----------------------------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from mcml import verilog
from mcml.verilog import VerilogError

ROOT    = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib/mcml_typ_1p20V_25C.lib"
SLEWS   = [0.01, 0.04, 0.08]                 # three slews against four loads expose a swap
LOADS   = [0.5, 1.0, 2.5, 5.0]
MODEL   = """// ----------------------------------------------------------------------------------
// mcml_buf_1.v  functional model of the MCML buffer, drive 1
// ----------------------------------------------------------------------------------
`timescale 1ns / 1ps

module mcml_buf_1 (A, A_N, Y, Y_N, VBN, VBP, SLEEP_N);
    input  A, A_N;
    output Y, Y_N;
    input  VBN, VBP, SLEEP_N;

    assign Y   = SLEEP_N ? A   : 1'b1;
    assign Y_N = SLEEP_N ? A_N : 1'b1;
endmodule
"""


def table(offset):
    # entry [i][j] is offset + 10 i + j, in ps
    return (SLEWS, LOADS, [[(offset + 10 * i + j) / 1000 for j in range(len(LOADS))]
                           for i in range(len(SLEWS))])


def arcs(offset=0):
    return {("A", "Y"): {"sense": "positive_unate", "cell_rise": table(offset),
                         "cell_fall": table(offset + 100)},
            ("A", "Y_N"): {"sense": "negative_unate", "cell_rise": table(offset + 200),
                           "cell_fall": table(offset + 300)}}


# ----------------------------------------------------------------------------------------------
# table look-up
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("value, expected", [
    (0.04, 0.04), (0.05, 0.04), (0.07, 0.08), (0.001, 0.01), (1.0, 0.08), (-1.0, 0.01),
], ids=["exact", "nearer below", "nearer above", "below the first", "above the last",
        "negative"])
def test_nearest(value, expected):
    for index in (SLEWS, SLEWS[::-1]):
        assert index[verilog.nearest(index, value)] == expected


@pytest.mark.parametrize("index, value, expected", [
    ([1.0, 2.0], 1.5, 2.0), ([0.01, 0.04], 0.025, 0.04), ([0.5, 1.0, 2.5], 1.75, 2.5),
    ([1.0, 2.0], 1.5 - 1e-6, 1.0), ([1.0, 2.0], 1.5 + 1e-6, 2.0),
], ids=["tie", "decimal tie", "tie of three", "just below the tie", "just above the tie"])
def test_nearest_tie_takes_the_greater(index, value, expected):
    # a tie goes to the greater index value in either order of the index
    assert index[verilog.nearest(index, value)] == expected
    assert index[::-1][verilog.nearest(index[::-1], value)] == expected


@pytest.mark.parametrize("index, value, message", [
    ([], 0.04, "an empty index"), (SLEWS, math.nan, "is not finite"),
    ([0.01, math.inf], 0.04, "is not finite"),
], ids=["empty", "nan value", "infinite index"])
def test_nearest_bad(index, value, message):
    with pytest.raises(VerilogError, match=message):
        verilog.nearest(index, value)


@pytest.mark.parametrize("slew, load, expected", [
    (0.04, 2.5, 0.012), (0.01, 5.0, 0.003), (0.08, 0.5, 0.020), (0.08, 5.0, 0.023),
], ids=["default", "first row last column", "last row first column", "corner"])
def test_entry(slew, load, expected):
    assert verilog.entry(table(0), slew, load) == pytest.approx(expected)


def test_entry_defaults():
    assert (verilog.SLEW, verilog.LOAD) == (0.04, 2.5)
    assert verilog.entry(table(0)) == pytest.approx(0.012)


@pytest.mark.parametrize("rows", [[[0.0] * 4] * 2, [[0.0] * 4] * 2 + [[0.0] * 3],
                                  [[0.0] * 3] * 4], ids=["short", "ragged", "transposed"])
def test_entry_wrong_size(rows):
    with pytest.raises(VerilogError, match="is not 3 by 4"):
        verilog.entry((SLEWS, LOADS, rows))


# ----------------------------------------------------------------------------------------------
# specify blocks
# ----------------------------------------------------------------------------------------------
def test_specify():
    assert verilog.specify(arcs(), "x.lib") == [
        "    // path delays from x.lib, written by mcml/verilog.py",
        "    specify",
        "        (A => Y) = (0.0120, 0.1120);",
        "        (A => Y_N) = (0.2120, 0.3120);",
        "    endspecify"]


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall"])
def test_specify_arc_lacks_table(kind):
    found = arcs()
    del found[("A", "Y_N")][kind]
    with pytest.raises(VerilogError, match=f"arc A to Y_N has no {kind} table"):
        verilog.specify(found, "x.lib")


def test_specify_skips_power_only_arc():
    found = arcs()
    found[("SLEEP_N", "Y")] = {"rise_power": table(0)}
    assert not any("SLEEP_N" in line for line in verilog.specify(found, "x.lib"))


def test_specify_without_timing():
    assert verilog.specify({}, "x.lib") == []
    assert verilog.specify({("A", "Y"): {"rise_power": table(0)}}, "x.lib") == []


# ----------------------------------------------------------------------------------------------
# models
# ----------------------------------------------------------------------------------------------
def test_with_delays_places_block_before_endmodule():
    text = verilog.with_delays(MODEL, arcs(), "x.lib", "mcml_buf_1")
    assert text.endswith("1'b1;\n\n" + "\n".join(verilog.specify(arcs(), "x.lib"))
                         + "\nendmodule\n")


def test_with_delays_replaces_old_block():
    old = verilog.with_delays(MODEL, arcs(offset=500), "old.lib", "mcml_buf_1")
    new = verilog.with_delays(old, arcs(), "x.lib", "mcml_buf_1")
    assert new == verilog.with_delays(MODEL, arcs(), "x.lib", "mcml_buf_1")
    assert new.count("endspecify") == 1 and new.count("// path delays from") == 1
    assert "old.lib" not in new and "0.5120" not in new
    assert verilog.with_delays(new, arcs(), "x.lib", "mcml_buf_1") == new


def test_with_delays_removes_block_without_timing():
    old = verilog.with_delays(MODEL, arcs(), "x.lib", "mcml_buf_1")
    assert verilog.with_delays(old, {}, "x.lib", "mcml_buf_1") == MODEL


def test_with_delays_hand_written_block():
    text = MODEL.replace("endmodule", "    specify\n        (A => Y) = (1, 1);\n"
                                      "    endspecify\nendmodule")
    with pytest.raises(VerilogError, match="a specify block that this script did not write"):
        verilog.with_delays(text, arcs(), "x.lib", "mcml_buf_1")


@pytest.mark.parametrize("text, message", [
    (MODEL + MODEL.replace("mcml_buf_1", "mcml_buf_2"), "expected one module"),
    (MODEL.replace("endmodule\n", ""), "expected one module"),
    (MODEL.replace("module mcml_buf_1", "mcml_buf_1"), "expected one module"),
    (MODEL.replace("module mcml_buf_1", "module mcml_buf_2"),
     "the model holds module mcml_buf_2"),
], ids=["two modules", "no endmodule", "no module", "another module"])
def test_with_delays_module(text, message):
    with pytest.raises(VerilogError, match=message):
        verilog.with_delays(text, arcs(), "x.lib", "mcml_buf_1")


# ----------------------------------------------------------------------------------------------
# the command
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", ["mcml_buf_1", "mcml_bias"])
def test_main_repeats_committed_models(tmp_path, cell):
    model = ROOT / f"cells/{cell}/{cell}.v"
    assert verilog.main(["--liberty", str(LIBERTY), "--out", str(tmp_path / "out"),
                         str(model)]) == 0
    assert (tmp_path / "out" / model.name).read_text() == model.read_text()


def run_failing(tmp_path, capsys, liberty, models, message):
    assert verilog.main(["--liberty", str(liberty), "--out", str(tmp_path / "out"),
                         *map(str, models)]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_main_missing_model(tmp_path, capsys):
    run_failing(tmp_path, capsys, LIBERTY, [tmp_path / "mcml_buf_1.v"], "is missing")


def test_main_cell_not_in_liberty(tmp_path, capsys):
    (tmp_path / "mcml_inv_1.v").write_text(MODEL.replace("mcml_buf_1", "mcml_inv_1"))
    run_failing(tmp_path, capsys, LIBERTY, [tmp_path / "mcml_inv_1.v"], "has no cell mcml_inv_1")


def test_main_missing_liberty(tmp_path, capsys):
    run_failing(tmp_path, capsys, tmp_path / "none.lib", [ROOT / "cells/mcml_buf_1/mcml_buf_1.v"],
                "none.lib is missing")


def test_main_garbled_liberty(tmp_path, capsys):
    # the first number of the first table of mcml_buf_1, with an x in place of its third digit
    text = LIBERTY.read_text()
    start = text.index('"', text.index("values (", text.index("cell (mcml_buf_1)"))) + 1
    first = re.match(r"[-0-9.e]+", text[start:]).group(0)
    garbled = first[:3] + "x" + first[4:]
    (tmp_path / "typ.lib").write_text(text[:start] + garbled + text[start + len(first):])
    run_failing(tmp_path, capsys, tmp_path / "typ.lib", [ROOT / "cells/mcml_buf_1/mcml_buf_1.v"],
                f"garbled number '{garbled}'")


def test_main_writes_nothing_when_a_later_model_fails(tmp_path, capsys):
    shutil.copy(ROOT / "cells/mcml_buf_1/mcml_buf_1.v", tmp_path)
    (tmp_path / "mcml_inv_1.v").write_text(MODEL.replace("mcml_buf_1", "mcml_inv_1"))
    run_failing(tmp_path, capsys, LIBERTY, [tmp_path / "mcml_buf_1.v", tmp_path / "mcml_inv_1.v"],
                "has no cell mcml_inv_1")


# ----------------------------------------------------------------------------------------------
# latches: clock edge and setup and hold
# ----------------------------------------------------------------------------------------------
def constraint(offset):
    # data slew by clock slew, both on the slew index
    return (SLEWS, SLEWS, [[(offset + 10 * i + j) / 1000 for j in range(len(SLEWS))]
                           for i in range(len(SLEWS))])


def latch_arcs(setup_rise=0, setup_fall=5, hold_rise=-20, hold_fall=-30):
    return {("D", "Q"): {"sense": "positive_unate", "cell_rise": table(0),
                         "cell_fall": table(100)},
            ("CLK", "Q", None, "rising_edge"): {"sense": "non_unate", "type": "rising_edge",
                                                "cell_rise": table(400),
                                                "cell_fall": table(500)},
            ("CLK", "D", None, "setup_falling"): {"type": "setup_falling",
                                                  "rise_constraint": constraint(setup_rise),
                                                  "fall_constraint": constraint(setup_fall)},
            ("CLK", "D", None, "hold_falling"): {"type": "hold_falling",
                                                 "rise_constraint": constraint(hold_rise),
                                                 "fall_constraint": constraint(hold_fall)}}


def test_specify_latch():
    # the entry at 40 ps of data and of clock slew is [1][1], offset + 11 ps
    assert verilog.specify(latch_arcs(), "x.lib")[2:] == [
        "        (D => Q) = (0.0120, 0.1120);",
        "        (posedge CLK => (Q : D)) = (0.4120, 0.5120);",
        "        $setuphold(negedge CLK, D, 0.0160, -0.0090);",
        "    endspecify"]


@pytest.mark.parametrize("rise, fall, expected", [(0, 5, "0.0160"), (5, 0, "0.0160")],
                         ids=["fall greater", "rise greater"])
def test_specify_setup_takes_the_greater(rise, fall, expected):
    lines = verilog.specify(latch_arcs(setup_rise=rise, setup_fall=fall), "x.lib")
    assert f"$setuphold(negedge CLK, D, {expected}, -0.0090);" in lines[-2]


@pytest.mark.parametrize("rise, fall, expected", [(-20, -30, "-0.0090"), (-30, -20, "-0.0090")],
                         ids=["rise greater", "fall greater"])
def test_specify_hold_takes_the_greater(rise, fall, expected):
    lines = verilog.specify(latch_arcs(hold_rise=rise, hold_fall=fall), "x.lib")
    assert lines[-2].endswith(f", {expected});")


@pytest.mark.parametrize("kind, lacking", [("setup_falling", "setup"),
                                           ("hold_falling", "hold")])
def test_specify_setup_without_hold(kind, lacking):
    found = latch_arcs()
    del found[("CLK", "D", None, kind)]
    with pytest.raises(VerilogError, match=f"D against CLK has no {lacking}_falling group"):
        verilog.specify(found, "x.lib")


@pytest.mark.parametrize("kind", ["rise_constraint", "fall_constraint"])
def test_specify_constraint_lacks_table(kind):
    found = latch_arcs()
    del found[("CLK", "D", None, "hold_falling")][kind]
    with pytest.raises(VerilogError, match=f"hold_falling of D to CLK has no {kind} table"):
        verilog.specify(found, "x.lib")


def test_specify_edge_without_data_pin():
    found = latch_arcs()
    del found[("CLK", "D", None, "setup_falling")], found[("CLK", "D", None, "hold_falling")]
    with pytest.raises(VerilogError, match="edge arc CLK to Q has no pin with setup and hold"):
        verilog.specify(found, "x.lib")


def test_specify_unknown_edge_type():
    found = latch_arcs()
    found[("CLK", "Q", None, "rising_edge")]["type"] = "clear"
    with pytest.raises(VerilogError, match="timing type 'clear'"):
        verilog.specify(found, "x.lib")


LATCH_MODEL = ROOT / "cells/mcml_dlat_1/mcml_dlat_1.v"
LATCH_BENCH = """`timescale 1ns / 1ps
module bench;
    reg D = 0, CLK = 0, SLEEP_N = 1;
    wire Q, Q_N;
    mcml_dlat_1 dut (.D(D), .D_N(~D), .CLK(CLK), .CLK_N(~CLK), .Q(Q), .Q_N(Q_N),
                     .VBN(1'b0), .VBP(1'b0), .SLEEP_N(SLEEP_N));
    initial begin
        #1 $display("start %b%b", Q, Q_N);
        D = 1; #1 $display("held %b%b", Q, Q_N);
        CLK = 1; #1 $display("open %b%b", Q, Q_N);
        D = 0; #1 $display("follows %b%b", Q, Q_N);
        CLK = 0; D = 1; #1 $display("closed %b%b", Q, Q_N);
        SLEEP_N = 0; #1 $display("asleep %b%b", Q, Q_N);
        SLEEP_N = 1; #1 $display("woken %b%b", Q, Q_N);
        CLK = 1; #1 $display("open %b%b", Q, Q_N);
        $finish;
    end
endmodule
"""


def test_latch_model_takes_its_delays(tmp_path):
    text = verilog.with_delays(LATCH_MODEL.read_text(), latch_arcs(), "x.lib", "mcml_dlat_1")
    assert "$setuphold(negedge CLK, D, 0.0160, -0.0090);" in text
    assert text.rstrip().endswith("endspecify\nendmodule")


def test_latch_model_in_iverilog(tmp_path):
    # power-up state 0, transparent while CLK is high, lost in sleep until open again
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog is not on PATH"
    (tmp_path / "bench.v").write_text(LATCH_BENCH)
    model = tmp_path / "mcml_dlat_1.v"
    model.write_text(verilog.with_delays(LATCH_MODEL.read_text(), latch_arcs(), "x.lib",
                                         "mcml_dlat_1"))
    subprocess.run([iverilog, "-o", str(tmp_path / "bench"), str(tmp_path / "bench.v"),
                    str(model)], check=True)
    found = subprocess.run([vvp, "-n", str(tmp_path / "bench")], check=True,
                           capture_output=True, text=True).stdout.split("\n")
    assert [line for line in found if line and "$finish" not in line] == [
        "start 01", "held 01", "open 10", "follows 01", "closed 01", "asleep 11", "woken xx",
        "open 10"]
