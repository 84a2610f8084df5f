# ----------------------------------------------------------------------------------------------
# test_runner.py  ngspice runner: threads, bounds and failures
# ----------------------------------------------------------------------------------------------
import shutil
import stat

import pytest

from mcml import opcheck
from mcml.opcheck import CheckError

DECK = """* runner test deck
v1 in 0 1
r1 in 0 1k
.control
op
print v(in)
.endc
.end
"""

NGSPICE = shutil.which("ngspice")


@pytest.fixture
def deck(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text(DECK)
    return path


def stub(tmp_path, monkeypatch, output, status=0):
    # a stand-in ngspice that prints a fixed text and exits with a fixed status
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "output.txt").write_text(output)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n/bin/cat {folder / 'output.txt'}\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", str(folder))
    return folder


# one thread
def test_spiceinit_sets_one_thread(tmp_path, monkeypatch, deck):
    stub(tmp_path, monkeypatch, "v_in = 1.0\n")
    opcheck.run(deck, "typ_1p20V_25C", [], ("v_in",), tmp_path / "run")
    lines = (tmp_path / "run/.spiceinit").read_text().splitlines()
    assert "set num_threads=1" in [line.strip() for line in lines]
    assert any(line.startswith("osdi") for line in lines)


# failure paths, each with a stand-in ngspice
def test_ngspice_missing(tmp_path, monkeypatch, deck):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(CheckError, match="ngspice is not on PATH"):
        opcheck.run(deck, "typ_1p20V_25C", [], ("v_in",), tmp_path / "run")


FAILURES = [
    ("v_in = 1.0\n", 1, "exit status 1"),
    ("Error: unknown subckt: xdut\nv_in = 1.0\n", 0, "reported an error"),
    ("Error: measure  wake_at  (WHEN) : out of interval\n", 0, "a measure found no crossing"),
    ("tran simulation interrupted\nv_in = 1.0\n", 0, "stopped after"),
    ("", 0, "no value for v_in"),
    ("v_in = 1.2.3\n", 0, "no value for v_in"),
]


@pytest.mark.parametrize("output, status, message", FAILURES,
                         ids=["exit", "error", "measure", "interrupted", "empty", "garbled"])
def test_failed_run(tmp_path, monkeypatch, deck, output, status, message):
    stub(tmp_path, monkeypatch, output, status)
    with pytest.raises(CheckError, match=message):
        opcheck.run(deck, "typ_1p20V_25C", [], ("v_in",), tmp_path / "run")


def test_clean_run_passes(tmp_path, monkeypatch, deck):
    stub(tmp_path, monkeypatch, "v_in = 1.0\n")
    assert opcheck.run(deck, "typ_1p20V_25C", [], ("v_in",), tmp_path / "run") == {"v_in": 1.0}


# the count that bounds every analysis
def test_deck_bounded_by_count(deck):
    lines = opcheck.deck(deck, "typ_1p20V_25C", []).splitlines()
    start = lines.index(".control")
    assert lines[start + 1] == f"stop after {opcheck.MAX_POINTS}"


def test_deck_without_control_fails(tmp_path):
    path = tmp_path / "bare.sp"
    path.write_text("* no control block\nr1 a 0 1k\n.op\n.end\n")
    with pytest.raises(CheckError, match="no .control block"):
        opcheck.deck(path, "typ_1p20V_25C", [])


def test_no_seconds_limit():
    assert not hasattr(opcheck, "TIMEOUT_S")


def test_real_run_stops_at_count(tmp_path):
    assert NGSPICE is not None, "ngspice is not on PATH"
    path = tmp_path / "long.sp"
    path.write_text("* long transient\nv1 in 0 pulse(0 1 0 10p 10p 1n 2n)\nr1 in out 1k\n"
                    "c1 out 0 1p\n.control\ntran 1p 20n\nmeas tran v_out find v(out) at=19n\n"
                    ".endc\n.end\n")
    with pytest.raises(CheckError, match="stopped after 200 points"):
        opcheck.run(path, "typ_1p20V_25C", [], ("v_out",), tmp_path / "run", max_points=200)
    found = opcheck.run(path, "typ_1p20V_25C", [], ("v_out",), tmp_path / "run2",
                        max_points=100000)
    assert 0.0 < found["v_out"] < 1.0
