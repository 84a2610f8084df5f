# ----------------------------------------------------------------------------------------------
# test_opcheck.py  operating point parsing and hand-value judging
# ----------------------------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from mcml import opcheck, schematic
from mcml.opcheck import CheckError
from mcml.ngspice import parse, simulate

ROOT = Path(__file__).resolve().parent.parent
IREF = 20e-6
VDD = 1.20
LOW = 0.90                  # hand swing 0.30 V
HAND = VDD - LOW


def values(tail=IREF, swing=HAND, low=LOW, most=25e-6, target=HAND):
    return {"tail": tail, "swing": swing, "load_low": low, "load_most": most, "target": target}


# tail against IREF
@pytest.mark.parametrize("ratio, misses", [(1.19, 0), (0.81, 0), (1.21, 1), (0.79, 1)])
def test_tail_tolerance(ratio, misses):
    assert opcheck.TAIL_TOL == 0.20
    _, found = opcheck.judge(values(tail=IREF * ratio), VDD, IREF)
    assert len(found) == misses
    assert all(miss.startswith("tail ") for miss in found)


# swing against the hand value
@pytest.mark.parametrize("ratio, misses", [(1.24, 0), (0.76, 0), (1.26, 1), (0.74, 1)])
def test_swing_tolerance(ratio, misses):
    assert opcheck.SWING_TOL == 0.25
    hand, found = opcheck.judge(values(swing=HAND * ratio, target=HAND * ratio), VDD, IREF)
    assert hand == pytest.approx(HAND)
    assert len(found) == misses
    assert all(miss.startswith("swing ") and "target" not in miss for miss in found)


# swing against the replica's target
@pytest.mark.parametrize("ratio, misses", [(1.14, 0), (0.86, 0), (1.16, 1), (0.84, 1),
                                           (2.0, 1), (0.5, 1)])
def test_target_tolerance(ratio, misses):
    assert opcheck.TARGET_TOL == 0.15
    # the swing is ratio times the target
    _, found = opcheck.judge(values(target=HAND / ratio), VDD, IREF)
    assert len(found) == misses
    assert all("against the target" in miss for miss in found)


def test_reference_resistance_by_hand():
    # four segments of 0.5 um by 7.4 um: 4 x (260 x 14.8 + 2 x 70) Ohm
    bias = schematic.read(ROOT / "cells/mcml_bias/mcml_bias.spice")
    assert opcheck.reference_resistance(bias) == pytest.approx(15952.0)


def test_reference_resistance_missing(tmp_path):
    with pytest.raises(CheckError, match="has no rppd segment"):
        opcheck.reference_resistance(schematic.read(ROOT / "cells/mcml_buf_1/mcml_buf_1.spice"))


def test_both_miss():
    _, found = opcheck.judge(values(tail=IREF * 2, swing=HAND * 2, target=HAND * 2), VDD, IREF)
    assert len(found) == 2


def test_default_iref():
    _, found = opcheck.judge(values(), VDD)
    assert found == []


# non-positive values
@pytest.mark.parametrize("bad", [
    values(tail=0.0), values(tail=-IREF), values(swing=0.0), values(swing=-HAND),
    values(low=VDD), values(low=VDD + 0.1), values(most=0.0), values(target=0.0),
], ids=["tail zero", "tail negative", "swing zero", "swing negative", "no drop", "rise",
        "no load current", "no target"])
def test_not_positive(bad):
    with pytest.raises(CheckError, match="is not positive"):
        opcheck.judge(bad, VDD, IREF)


# a load that cannot carry the cell's tail leaves the swing without a hand value
@pytest.mark.parametrize("most, hand", [(19.9e-6, None), (20.0e-6, HAND), (20.1e-6, HAND)])
def test_load_limit(most, hand):
    found = values(most=most)
    result, misses = opcheck.judge(found, VDD, IREF)
    assert found["hand_swing"] == (None if hand is None else pytest.approx(hand))
    assert result == found["hand_swing"]
    assert len(misses) == (hand is None)
    assert all("no hand value" in miss for miss in misses)


def test_load_carries_but_no_low_fails():
    found = values()
    del found["load_low"]
    with pytest.raises(CheckError, match="printed no load_low"):
        opcheck.judge(found, VDD, IREF)


def test_load_short_still_judges_tail():
    _, misses = opcheck.judge(values(tail=IREF * 0.7, most=13e-6), VDD, IREF)
    assert len(misses) == 2 and misses[0].startswith("tail ")


def test_load_judged_at_the_cells_tail():
    # 19 uA of tail, a load that carries 19.5 uA: the hand value exists
    _, misses = opcheck.judge(values(tail=19e-6, most=19.5e-6), VDD, IREF)
    assert misses == []


def test_sweep_prints_none(monkeypatch, capsys):
    monkeypatch.setattr(opcheck, "run", lambda *args, **keywords: values(most=18e-6))
    assert opcheck.sweep("op", ["schematic"], ["slow_1p08V_125C"], {"schematic": []}) == 1
    printed = capsys.readouterr().out
    assert "      none    319.040  the load carries at most 18.00 uA" in printed


# ngspice output
def test_parse_values():
    found = opcheck.parse("tail = 2.0e-05\n  swing=0.31\nload_low = 9.0e-01\n",
                          ("tail", "swing", "load_low"))
    assert found == {"tail": 2e-5, "swing": 0.31, "load_low": 0.9}


def test_parse_trailing_text():
    found = opcheck.parse("tail = 2.0e-05 from= 0.0 to= 1.0e-09\n", ("tail",))
    assert found == {"tail": 2e-5}


def test_parse_missing_name():
    with pytest.raises(CheckError, match="no value for load_low"):
        opcheck.parse("tail = 2.0e-05\nswing = 0.31\n", ("tail", "swing", "load_low"))


def test_parse_garbled_lines():
    output = "Note: tail measured\nswing = abc\nload_low 0.9\ntail == 2.0e-05\n= 0.3\n"
    with pytest.raises(CheckError, match="no value for tail, swing, load_low"):
        opcheck.parse(output, ("tail", "swing", "load_low"))


# decks and runs
def test_unknown_corner(tmp_path):
    with pytest.raises(CheckError, match="unknown corner 'nokit_corner'"):
        opcheck.deck(tmp_path / "deck.sp", "nokit_corner", [])


def test_missing_netlist(tmp_path):
    absent = tmp_path / "absent.spice"
    with pytest.raises(CheckError, match="absent.spice is missing"):
        opcheck.run(tmp_path / "deck.sp", "typ_1p20V_25C", [absent], ("tail",), tmp_path / "run")


# footer limit
@pytest.mark.parametrize("drop, misses", [(0.019, 0), (0.020, 0), (0.021, 1), (-0.001, 2)])
def test_footer_limit(drop, misses):
    values = {"footer_drop": drop, "alone_drop": 0.019}
    assert len(opcheck.judge_footer(values, 1.08)) == misses


# footer against one half alone, unequal both ways
@pytest.mark.parametrize("drop, alone, misses", [
    (0.0090, 0.0080, 0), (0.0080, 0.0090, 0), (0.0101, 0.0080, 1), (0.0080, 0.0107, 1),
])
def test_footer_against_alone(drop, alone, misses):
    values = {"footer_drop": drop, "alone_drop": alone}
    assert len(opcheck.judge_footer(values, 1.08)) == misses


def test_footer_alone_not_positive():
    with pytest.raises(CheckError):
        opcheck.judge_footer({"footer_drop": 0.009, "alone_drop": 0.0}, 1.08)


# sleep limit and restorer
@pytest.mark.parametrize("current, sgb, misses", [
    (199e-9, 1.3, 0), (201e-9, 1.3, 1), (-1e-9, 1.3, 1), (10e-9, 0.65, 1), (201e-9, 0.5, 2),
])
def test_sleep_limit(current, sgb, misses):
    assert len(opcheck.judge_sleep({"sleep_na": current, "sgb_v": sgb}, 1.32)) == misses


# sweep over corners
def test_sweep_counts_misses_and_errors(monkeypatch, capsys):
    answers = iter([{"footer_drop": 0.005, "alone_drop": 0.005, "sg": 1.2},
                    {"footer_drop": 0.030, "alone_drop": 0.030, "sg": 1.2}])
    monkeypatch.setattr(opcheck, "run", lambda *args, **keywords: next(answers))
    sources = {"schematic": []}
    assert opcheck.sweep("footer", ["schematic"], ["typ_1p20V_25C", "slow_1p08V_m40C"],
                         sources) == 1
    printed = capsys.readouterr().out
    assert "agrees" in printed and "footer drop 30.00 mV" in printed


def test_sweep_error_fails(monkeypatch, capsys):
    def broken(*args, **keywords):
        raise CheckError("ngspice failed")
    monkeypatch.setattr(opcheck, "run", broken)
    assert opcheck.sweep("sleep", ["schematic"], ["fast_1p32V_125C"], {"schematic": []}) == 2
    assert "error: ngspice failed" in capsys.readouterr().out


# misses that stand in signoff/pending, and errors that never do
def asleep_run(monkeypatch, result):
    def measure(corner, netlists, rundir, seed=None):
        if result == "error":
            raise CheckError("ngspice failed")
        return {"sg_b1": 1.08, "sg_b2": 0.45 if result == "miss" else 1.08}
    monkeypatch.setitem(opcheck.CHECKS, "asleep", (measure,) + opcheck.CHECKS["asleep"][1:])


def listed_main(tmp_path, monkeypatch, rows):
    pending = tmp_path / "pending"
    pending.write_text(rows)
    monkeypatch.setattr(opcheck, "PENDING", pending)
    monkeypatch.setattr(opcheck.listed, "__defaults__", (pending,))
    return opcheck.main(["asleep", "--netlist", "schematic", "--corner", "slow_1p08V_m40C",
                         "--samples", "2", "--listed", "library:case:wake_mismatch"])


@pytest.mark.parametrize("result, rows, status", [
    ("pass", "", 0),
    ("miss", "library:case:wake_mismatch   2 of 24 asleep\n", 0),
    ("miss", "library:case:wake_mismatch_other   x\n", 1),
    ("miss", "", 1),
    ("error", "library:case:wake_mismatch   2 of 24 asleep\n", 2),
])
def test_listed_misses_only(tmp_path, monkeypatch, capsys, result, rows, status):
    asleep_run(monkeypatch, result)
    assert listed_main(tmp_path, monkeypatch, rows) == status


def test_listed_without_pending_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        opcheck.listed("library:case:wake_mismatch", tmp_path / "none")


def test_parse_malformed_number():
    with pytest.raises(CheckError, match="tail"):
        opcheck.parse("tail = 1.2.3\nswing = 0.3\n", ("tail", "swing"))


# sleep current against the off devices alone
@pytest.mark.parametrize("ratio, misses", [(1.24, 0), (0.76, 0), (1.26, 1), (0.74, 1),
                                           (2.0, 1), (0.5, 1)])
def test_leak_tolerance(ratio, misses):
    assert opcheck.LEAK_TOL == 0.25
    found = opcheck.judge_leak({"sleep_na": 13e-9 * ratio, "alone_na": 13e-9}, 1.32)
    assert len(found) == misses


def test_leak_alone_not_positive():
    with pytest.raises(CheckError, match="off devices alone draw"):
        opcheck.judge_leak({"sleep_na": 13e-9, "alone_na": 0.0}, 1.32)


def test_leak_passes_node_voltages_on(monkeypatch):
    calls = []

    def fake(template, corner, netlists, names, rundir, values=None):
        calls.append((template.name, values))
        if template.name == "case_sleep_fast_hot.sp":
            return {"sleep_na": 13e-9, "sgb_v": 1.31, "sg_v": 1e-6, "ft1_v": 0.43, "ft2_v": 0.44}
        return {"alone_na": 12e-9}
    monkeypatch.setattr(opcheck, "run", fake)
    values = opcheck.measure_leak("fast_1p32V_125C", [], "unused")
    assert values["alone_na"] == 12e-9 and values["sleep_na"] == 13e-9
    assert "v(xdut.ft1)" in calls[0][1]["PROBES"]
    fills = calls[1][1]
    assert (fills["FT1"], fills["FT2"], fills["SG"], fills["SGB"]) == (0.43, 0.44, 1e-6, 1.31)
    assert (fills["W_XMK"], fills["L_XMK"]) == (0.15, 0.5)
    assert (fills["W_XMF1"], fills["L_XMF1"]) == (0.9, 0.13)


# hand estimate of many cells waking on one bias cell
PARTS = {"q_cell": 1.088e-15, "c_cell": 13.895e-15, "z_out": 13127.0, "z_diode": 5615.0}


def test_wake_estimate_by_hand():
    dip, wake = opcheck.wake_estimate(dict(PARTS))
    assert dip == pytest.approx(0.07830, rel=1e-3)
    # tau 64 * 13.895 fF * 13.127 kOhm = 11.674 ns, settled at 0.15 * 20 uA * 5.615 kOhm
    assert wake == pytest.approx(11.674e-9 * math.log(0.07830 / 0.016845), rel=1e-3)
    assert wake == pytest.approx(17.94e-9, rel=2e-3)


def test_wake_estimate_scales_with_cells():
    _, wake_64 = opcheck.wake_estimate(dict(PARTS), cells=64)
    _, wake_32 = opcheck.wake_estimate(dict(PARTS), cells=32)
    assert wake_64 == pytest.approx(2 * wake_32)


@pytest.mark.parametrize("name", sorted(PARTS))
def test_wake_estimate_not_positive(name):
    with pytest.raises(CheckError, match=f"{name} is 0.0, not positive"):
        opcheck.wake_estimate({**PARTS, name: 0.0})


@pytest.mark.parametrize("ratio, fails", [(1.04, False), (1.0, False), (1.06, True)])
def test_wake_estimate_diode_above_output(ratio, fails):
    parts = {**PARTS, "z_diode": PARTS["z_out"] * ratio}
    if fails:
        with pytest.raises(CheckError, match="exceeds the"):
            opcheck.wake_estimate(parts)
    else:
        opcheck.wake_estimate(parts)


def wake_values(dip_ratio=1.0, wake_ratio=1.0):
    dip, wake = opcheck.wake_estimate(dict(PARTS))
    return {**PARTS, "vbn_before": 0.48, "vbn_least": 0.48 - dip * dip_ratio,
            "wake_ns": wake * 1e9 * wake_ratio}


@pytest.mark.parametrize("ratio, misses", [(1.24, 0), (0.76, 0), (1.26, 1), (0.74, 1)])
def test_wake_hand_dip_tolerance(ratio, misses):
    assert opcheck.DIP_TOL == 0.25
    found = opcheck.judge_wake_hand(wake_values(dip_ratio=ratio), 1.2)
    assert len(found) == misses
    assert all(miss.startswith("VBN dip") for miss in found)


@pytest.mark.parametrize("ratio, misses", [(1.34, 0), (0.66, 0), (1.36, 1), (0.64, 1),
                                           (2.0, 1), (0.5, 1)])
def test_wake_hand_time_tolerance(ratio, misses):
    assert opcheck.WAKE_TOL == 0.35
    found = opcheck.judge_wake_hand(wake_values(wake_ratio=ratio), 1.2)
    assert len(found) == misses
    assert all(miss.startswith("wake-up") for miss in found)


def test_wake_hand_prints_both_values():
    values = wake_values()
    opcheck.judge_wake_hand(values, 1.2)
    assert values["hand_dip_mv"] == pytest.approx(values["vbn_dip_mv"])
    assert values["hand_wake_ns"] == pytest.approx(values["wake_ns"])


def test_wake_hand_no_dip_fails():
    with pytest.raises(CheckError, match="no wake-up time to compare"):
        opcheck.judge_wake_hand({**wake_values(), "q_cell": 1e-17}, 1.2)


def test_wake_hand_rise_fails():
    with pytest.raises(CheckError, match="is not positive"):
        opcheck.judge_wake_hand({**wake_values(), "vbn_least": 0.49}, 1.2)


# wake-up against the specification's 2 ns
@pytest.mark.parametrize("wake_ns, misses", [(1.99, 0), (2.0, 0), (2.01, 1), (31.2, 1)])
def test_wake_limit(wake_ns, misses):
    assert len(opcheck.judge_wake({"wake_ns": wake_ns}, 1.2)) == misses


def test_wake_not_positive():
    with pytest.raises(CheckError, match="not positive"):
        opcheck.judge_wake({"wake_ns": -0.5}, 1.2)


# placeholders
def test_deck_fills_values(tmp_path):
    path = tmp_path / "fill.sp"
    path.write_text("* fill\nvft ft 0 {FT1}\nx1 d g 0 0 nmos w={W_XMF1}u\n.control\nop\n.endc\n")
    text = opcheck.deck(path, "typ_1p20V_25C", [], {"FT1": 0.4385, "W_XMF1": 0.9})
    assert "vft ft 0 4.385000e-01" in text and "w=9.000000e-01u" in text


def test_deck_unfilled_placeholder_fails(tmp_path):
    path = tmp_path / "fill.sp"
    path.write_text("* fill\nvft ft 0 {FT1}\n.control\nop\n.endc\n")
    with pytest.raises(CheckError, match="placeholder {FT1} is not filled"):
        opcheck.deck(path, "typ_1p20V_25C", [])


# the bias cell opened at its replica load's gate
BIAS_TEXT = """* bias
.subckt mcml_bias IREF SLEEP_N VBN VBP VDD VSS
XMRL    RPL     VBP     VDD     VDD     sg13_lv_pmos  w=0.60u  l=0.20u
XMCP1   VDD     VBP     VDD     VDD     sg13_lv_pmos  w=1.20u  l=2.00u
XMCP2   VDD     VBP     VDD     VDD     sg13_lv_pmos  w=1.20u  l=2.00u
XMBC    VBP     SLB     VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u
.ends mcml_bias
"""


def test_open_loop_moves_only_the_replica_gate():
    opened = opcheck.open_loop(BIAS_TEXT).splitlines()
    assert opened[1] == ".subckt mcml_bias_open IREF SLEEP_N VBN VBP VDD VSS VBPL"
    assert opened[2].split()[:4] == ["XMRL", "RPL", "VBPL", "VDD"]
    assert opened[3].split()[2] == "VBP" and opened[5].split()[1] == "VBP"
    assert opened[-1] == ".ends mcml_bias_open"


@pytest.mark.parametrize("change, message", [
    (("XMRL    RPL     VBP ", "XMRL    RPL     VBN "), "gate on VBN, not VBP"),
    (("XMRL    RPL ", "XMRL    RPX "), "0 replica loads"),
    ((".subckt mcml_bias ", ".subckt other "), "no mcml_bias subcircuit"),
])
def test_open_loop_fails(change, message):
    with pytest.raises(CheckError, match=message):
        opcheck.open_loop(BIAS_TEXT.replace(*change))


def test_small_compensation_cuts_every_finger():
    cut = opcheck.small_compensation(BIAS_TEXT).splitlines()
    assert [line.split()[-1] for line in cut if line.startswith("XMCP")] == ["l=0.667u"] * 2
    assert "l=0.20u" in cut[2] and "l=0.13u" in cut[5]


def test_small_compensation_without_fingers_fails():
    text = "\n".join(line for line in BIAS_TEXT.splitlines() if not line.startswith("XMC"))
    with pytest.raises(CheckError, match="no compensation device"):
        opcheck.small_compensation(text)


def test_extracted_names_found_by_connection():
    text = BIAS_TEXT.replace("XMRL    RPL ", "X33 rpl ").replace("XMCP1 ", "X7 ")
    text = text.replace("XMCP2   VDD     VBP     VDD     VDD     sg13_lv_pmos",
                        "X8 VBP VDD VBP VSS sg13_lv_nmos")
    assert opcheck.open_loop(text).splitlines()[2].split()[:3] == ["X33", "rpl", "VBPL"]
    cut = opcheck.small_compensation(text).splitlines()
    assert [line.split()[-1] for line in cut if line.startswith(("X7", "X8"))] == ["l=0.667u"] * 2


def test_second_replica_load_fails():
    text = BIAS_TEXT.replace(".ends mcml_bias",
                             "XMRX    RPL     VBP     VDD     VDD     sg13_lv_pmos  w=0.60u  l=0.20u\n"
                             ".ends mcml_bias")
    with pytest.raises(CheckError, match="2 replica loads"):
        opcheck.open_loop(text)


def test_small_compensation_without_length_fails():
    with pytest.raises(CheckError, match="XMCP1 has no length in um"):
        opcheck.small_compensation(BIAS_TEXT.replace("l=2.00u", "l=2.00e-6", 1))


def loop_values(found, predicted, small_found=20.0, small_predicted=20.0):
    return {"loop_step_pct": found, "predicted_pct": predicted, "margin_deg": 70.0,
            "loop_step_small_pct": small_found, "predicted_small_pct": small_predicted,
            "margin_small_deg": 48.0}


# the loop's own step against the margin: 2 points plus 35 % of the prediction
@pytest.mark.parametrize("found, predicted, misses", [
    (10.0, 10.0, 0), (15.4, 10.0, 0), (4.6, 10.0, 0), (15.6, 10.0, 1), (4.4, 10.0, 1),
    (20.0, 10.0, 1), (5.0, 10.0, 0), (0.0, 0.0, 0), (2.1, 0.0, 1),
])
def test_loop_tolerance(found, predicted, misses):
    assert (opcheck.LOOP_POINTS, opcheck.LOOP_SHARE) == (2.0, 0.35)
    assert len(opcheck.judge_loop(loop_values(found, predicted), 1.2)) == misses


@pytest.mark.parametrize("small_found, misses", [(20.0, 0), (40.0, 1), (10.0, 1)])
def test_loop_small_compensation_judged(small_found, misses):
    found = opcheck.judge_loop(loop_values(1.0, 1.0, small_found, 20.0), 1.2)
    assert len(found) == misses
    assert all("a third of the" in miss for miss in found)


# resistor corners and mismatch samples
def test_deck_resistor_and_mismatch_sections(tmp_path):
    path = tmp_path / "sections.sp"
    path.write_text("* sections\n.lib {LIB} {CORNER}\n.lib {RES} {RES_CORNER}\n.control\nop\n.endc\n")
    plain = opcheck.deck(path, "slow_1p08V_m40C", [])
    assert " mos_ss\n" in plain and " res_typ\n" in plain
    varied = opcheck.deck(path, "slow_1p08V_m40C", [], res="res_bcs", mismatch=True)
    assert " mos_ss_mismatch\n" in varied and " res_bcs_mismatch\n" in varied


def test_deck_unknown_resistor_corner(tmp_path):
    with pytest.raises(CheckError, match="unknown resistor corner 'nokit_res'"):
        opcheck.deck(tmp_path / "any.sp", "typ_1p20V_25C", [], res="nokit_res")


def fake_ngspice(tmp_path, monkeypatch, *lines):
    # an ngspice on PATH that prints the given lines
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines))
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


def test_run_writes_seed(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "v_in = 1.0")
    path = tmp_path / "deck.sp"
    path.write_text("* seed\n.control\nop\n.endc\n")
    opcheck.run(path, "typ_1p20V_25C", [], ("v_in",), tmp_path / "run", seed=7)
    lines = (tmp_path / "run/deck.sp").read_text().splitlines()
    assert lines[:2] == ["* seed", ".option seed=7"]


# a mismatch draw repeats with its seed and moves with another
@pytest.mark.ngspice
def test_seed_fixes_the_draw(tmp_path):
    deck = ("* seed\n.param x = agauss(0, 1, 1)\nr1 a 0 {1k + 100 * x}\nv1 a 0 1\n"
            ".control\nop\nprint i(v1)\n.endc\n.end\n")
    draws = [simulate(deck, tmp_path / f"run{k}", seed=seed)
             for k, seed in enumerate((3, 3, 4))]
    values = [parse(text, ("i(v1)",))["i(v1)"] for text in draws]
    assert values[0] == values[1] != values[2]


@pytest.mark.parametrize("swings, outside", [
    ([0.300, 0.320, 0.280], 0), ([0.249, 0.320, 0.280], 1), ([0.300, 0.401, 0.280], 1),
    ([0.250, 0.400, 0.300], 0), ([0.401, 0.249, 0.300], 2),
])
def test_spread_counts_outside(capsys, swings, outside):
    assert opcheck.spread("label", swings, 3) == (1 if outside else 0)
    assert f"{outside} outside 250 mV to 400 mV" in capsys.readouterr().out


def test_spread_statistics(capsys):
    opcheck.spread("label", [0.300, 0.320, 0.340], 3)
    assert "mean 320.0 mV, standard deviation 20.0 mV, 300.0 mV to 340.0 mV" in \
        capsys.readouterr().out


def test_spread_missing_sample(capsys):
    assert opcheck.spread("label", [0.300, 0.320], 3) == 1
    assert "1 of 3 samples did not run" in capsys.readouterr().out


def test_only_sampled_checks_take_samples():
    with pytest.raises(CheckError, match="only the op, asleep and held checks"):
        opcheck.sweep("footer", ["schematic"], ["typ_1p20V_25C"], {"schematic": []},
                      samples=3)
    with pytest.raises(CheckError, match="only the op check takes a resistor"):
        opcheck.sweep("asleep", ["schematic"], ["typ_1p20V_25C"], {"schematic": []},
                      res="res_bcs")


# ----------------------------------------------------------------------------------------------
# cells still asleep long after SLEEP_N rose
# ----------------------------------------------------------------------------------------------
def test_asleep_just_past_half_supply():
    assert opcheck.judge_asleep({"sg_b1": 1.08, "sg_x1": 0.541}, 1.08) == []
    misses = opcheck.judge_asleep({"sg_b1": 1.08, "sg_x1": 0.539}, 1.08)
    assert misses == ["1 of 2 cells asleep (x1)"]


@pytest.mark.parametrize("order", [(0.44, 1.08), (1.08, 0.44)])
def test_asleep_least_in_both_orders(order):
    values = {"sg_b1": order[0], "sg_b2": order[1]}
    assert len(opcheck.judge_asleep(values, 1.08)) == 1
    assert values["sg_least"] == 0.44 and values["asleep"] == 1 and values["cells"] == 2


def test_asleep_without_sg_fails():
    with pytest.raises(CheckError, match="no SG"):
        opcheck.judge_asleep({"tail": 20e-6}, 1.08)


def test_asleep_garbled_output_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "sg_b1 = 1.0", "sg_b2 = x")
    with pytest.raises(CheckError, match="no value for sg_b2"):
        opcheck.measure_asleep("slow_1p08V_m40C", [], tmp_path / "run", seed=1)


def test_sampled_sweep_fails_on_one_sample(monkeypatch, capsys):
    draws = {1: 1.08, 2: 0.45, 3: 1.08}

    def measure(corner, netlists, rundir, seed=None):
        return {"sg_b1": 1.08, "sg_b2": draws[seed]}

    monkeypatch.setitem(opcheck.CHECKS, "asleep",
                        (measure,) + opcheck.CHECKS["asleep"][1:])
    assert opcheck.sweep("asleep", ["schematic"], ["slow_1p08V_m40C"], {"schematic": []},
                         samples=3, jobs=2) == 1
    out = capsys.readouterr().out
    assert "#2" in out and "1 of 2 cells asleep (b2)" in out
    draws[2] = 1.08
    assert opcheck.sweep("asleep", ["schematic"], ["slow_1p08V_m40C"], {"schematic": []},
                         samples=3, jobs=2) == 0


# ----------------------------------------------------------------------------------------------
# latch hold
# ----------------------------------------------------------------------------------------------
def hold_values(**changes):
    return {"trans": 0.300, "hold": 0.290, "dsw": -0.305, "after": -0.300} | changes


def test_hold_met():
    assert opcheck.judge_hold(hold_values(), 1.32) == []


@pytest.mark.parametrize("name, value, missed", [("hold", 0.2499, True), ("hold", 0.2501, False),
                                                 ("hold", -0.298, True),
                                                 ("trans", 0.2499, True), ("trans", 0.2501, False),
                                                 ("after", -0.2499, True), ("after", -0.2501, False),
                                                 ("after", 0.300, True)])
def test_hold_just_past_each_limit(name, value, missed):
    assert bool(opcheck.judge_hold(hold_values(**{name: value}), 1.32)) is missed


def test_hold_without_opposing_data_fails():
    with pytest.raises(opcheck.CheckError, match="never opposes"):
        opcheck.judge_hold(hold_values(dsw=-0.2), 1.32)


def test_hold_missing_value_fails():
    values = hold_values()
    del values["hold"]
    with pytest.raises(KeyError):
        opcheck.judge_hold(values, 1.32)


# ----------------------------------------------------------------------------------------------
# a closed latch against D under mismatch
# ----------------------------------------------------------------------------------------------
def held(high=0.2, low=-0.2, open_high=0.3, open_low=-0.3, clock=-0.25):
    return {"open_high": open_high, "held_high": high, "open_low": open_low, "held_low": low,
            "clock_low": clock}


def test_held_just_inside_each_side():
    values = held(high=0.001, low=-0.001)
    assert opcheck.judge_held(values, 1.32) == []
    assert values["held_least"] == 0.001 and values["clock_swing"] == 0.25


@pytest.mark.parametrize("high, low, lost", [(-0.001, -0.2, "high"), (0.2, 0.001, "low")])
def test_held_just_past_each_side(high, low, lost):
    misses = opcheck.judge_held(held(high=high, low=low), 1.32)
    assert len(misses) == 1 and f"the stored {lost} is lost" in misses[0]


@pytest.mark.parametrize("high, low", [(0.2, -0.1), (0.1, -0.2)])
def test_held_least_in_both_orders(high, low):
    values = held(high=high, low=low)
    opcheck.judge_held(values, 1.32)
    assert values["held_least"] == pytest.approx(0.1)


@pytest.mark.parametrize("open_high, open_low", [(-0.001, -0.3), (0.3, 0.001)])
def test_held_level_not_taken_while_open(open_high, open_low):
    misses = opcheck.judge_held(held(open_high=open_high, open_low=open_low), 1.32)
    assert len(misses) == 1 and "while open" in misses[0]


def test_held_clock_never_closes_fails():
    with pytest.raises(CheckError, match="never closes"):
        opcheck.judge_held(held(clock=0.0), 1.32)


def test_held_garbled_output_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "open_high = 0.3", "held_high = 0.2", "open_low = -0.3",
                 "held_low = x", "clock_low = -0.25")
    with pytest.raises(CheckError, match="no value for held_low"):
        opcheck.measure_held("fast_1p32V_125C", [], tmp_path / "run", seed=1)


def test_held_deck_fills_every_placeholder():
    text = opcheck.deck(ROOT / opcheck.HOLD_MISMATCH, "fast_1p08V_125C", [], mismatch=True)
    assert "mos_ff_mismatch" in text and "res_typ_mismatch" in text and "{" not in text
