# ----------------------------------------------------------------------------------------------
# test_libcompare.py  entries of two Liberty files side by side
# ----------------------------------------------------------------------------------------------
import pytest

from mcml import libcompare
from mcml import liberty as lib

SLEWS, LOADS = (0.01, 0.04), (0.5, 1.0)


def write(path, delay, energy=0.01):
    # one buffer arc of 2 by 2 tables, every delay entry the same
    tables = {kind: [[delay] * 2] * 2 for kind in lib.TABLE_KINDS}
    power = {kind: [[energy] * 2] * 2 for kind in lib.POWER_KINDS}
    output = lib.Pin("Y", "output", function="A", timing=[lib.Timing("A", "positive_unate", tables)],
                     power=[lib.Power("A", power)])
    cell = lib.Cell("mcml_buf_1", 10.0, 24000.0, [], [lib.Pin("A", "input", capacitance=2.5),
                                                       output])
    lib.write(lib.Library("a", "tt", 1.2, 25.0, SLEWS, LOADS, "tests", [cell]), path)
    return path


@pytest.mark.parametrize("old, new, within", [
    (0.100, 0.1009, True), (0.100, 0.1011, False), (0.100, 0.0991, True), (0.100, 0.0989, False),
    (0.020, 0.0204, True), (0.020, 0.0206, False), (0.020, 0.0196, True), (0.020, 0.0194, False)],
    ids=["1 %", "just past 1 %", "1 % below", "just past below", "0.5 ps", "just past 0.5 ps",
         "0.5 ps below", "just past below 0.5 ps"])
def test_time_within_1_percent_or_half_a_picosecond(tmp_path, old, new, within):
    found = libcompare.moves(write(tmp_path / "old.lib", old), write(tmp_path / "new.lib", new))
    times = [move for move in found if move.kind in libcompare.TIMES]
    assert times and all(move.within is within for move in times)


@pytest.mark.parametrize("old, new, within", [(0.01, 0.0101, True), (0.01, 0.01011, False),
                                              (-0.01, -0.01011, False)])
def test_energy_within_1_percent(tmp_path, old, new, within):
    found = libcompare.moves(write(tmp_path / "old.lib", 0.1, old),
                             write(tmp_path / "new.lib", 0.1, new))
    energies = [move for move in found if move.kind.endswith("power")]
    assert energies and all(move.within is within for move in energies)


@pytest.mark.parametrize("old, new, reference, nearer", [(0.100, 0.102, 0.1021, True),
                                                         (0.102, 0.100, 0.1021, False)],
                         ids=["new nearer", "old nearer"])
def test_nearer_the_reference_in_either_order(tmp_path, old, new, reference, nearer):
    found = libcompare.moves(write(tmp_path / "old.lib", old), write(tmp_path / "new.lib", new),
                             write(tmp_path / "ref.lib", reference))
    assert all(move.nearer is nearer for move in found if move.kind in libcompare.TIMES)


def test_summary_counts_the_largest_and_beyond(tmp_path):
    found = libcompare.moves(write(tmp_path / "old.lib", 0.100), write(tmp_path / "new.lib", 0.102))
    count, largest, beyond = libcompare.summary(found)["cell_rise"]
    assert (count, len(beyond)) == (4, 4) and largest == pytest.approx(0.002)


def test_main_fails_beyond_the_tolerance(tmp_path, capsys):
    old, new = write(tmp_path / "old.lib", 0.100), write(tmp_path / "new.lib", 0.102)
    assert libcompare.main([str(old), str(new)]) == 1
    assert "cell_rise: 4 entries, largest move 2.0000 ps, 4 beyond" in capsys.readouterr().out
    assert libcompare.main([str(old), str(old)]) == 0


def test_entries_that_differ(tmp_path):
    old = write(tmp_path / "old.lib", 0.1)
    other = tmp_path / "other.lib"
    other.write_text(old.read_text().replace("cell (mcml_buf_1)", "cell (mcml_buf_2)"))
    with pytest.raises(libcompare.CompareError, match="do not hold the same entries"):
        libcompare.moves(old, other)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_main_refuses_a_bad_file(tmp_path, capsys, damage):
    old = write(tmp_path / "old.lib", 0.1)
    bad = tmp_path / "bad.lib"
    if damage == "garbled":
        bad.write_text(old.read_text().replace("0.1,", "0.x1,", 1))
    assert libcompare.main([str(old), str(bad)]) == 1
    assert "libcompare:" in capsys.readouterr().err
