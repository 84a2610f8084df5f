# ----------------------------------------------------------------------------------------------
# test_opcheck.py  operating point parsing and hand-value judging
# ----------------------------------------------------------------------------------------------
import pytest

from mcml import opcheck
from mcml.opcheck import CheckError

IREF = 20e-6
VDD = 1.20
LOW = 0.90                  # hand swing 0.30 V
HAND = VDD - LOW


def values(tail=IREF, swing=HAND, low=LOW):
    return {"tail": tail, "swing": swing, "load_low": low}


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
    hand, found = opcheck.judge(values(swing=HAND * ratio), VDD, IREF)
    assert hand == pytest.approx(HAND)
    assert len(found) == misses
    assert all(miss.startswith("swing ") for miss in found)


def test_both_miss():
    _, found = opcheck.judge(values(tail=IREF * 2, swing=HAND * 2), VDD, IREF)
    assert len(found) == 2


def test_default_iref():
    _, found = opcheck.judge(values(), VDD)
    assert found == []


# non-positive values
@pytest.mark.parametrize("bad", [
    values(tail=0.0), values(tail=-IREF), values(swing=0.0), values(swing=-HAND),
    values(low=VDD), values(low=VDD + 0.1),
], ids=["tail zero", "tail negative", "swing zero", "swing negative", "no drop", "rise"])
def test_not_positive(bad):
    with pytest.raises(CheckError, match="is not positive"):
        opcheck.judge(bad, VDD, IREF)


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
    monkeypatch.setattr(opcheck, "run", lambda *args: next(answers))
    sources = {"schematic": []}
    assert opcheck.sweep("footer", ["schematic"], ["typ_1p20V_25C", "slow_1p08V_m40C"],
                         sources) == 1
    printed = capsys.readouterr().out
    assert "agrees" in printed and "footer drop 30.00 mV" in printed


def test_sweep_error_fails(monkeypatch, capsys):
    def broken(*args):
        raise CheckError("ngspice failed")
    monkeypatch.setattr(opcheck, "run", broken)
    assert opcheck.sweep("sleep", ["schematic"], ["fast_1p32V_125C"], {"schematic": []}) == 1
    assert "error: ngspice failed" in capsys.readouterr().out


def test_parse_malformed_number():
    with pytest.raises(CheckError, match="tail"):
        opcheck.parse("tail = 1.2.3\nswing = 0.3\n", ("tail", "swing"))
