# ----------------------------------------------------------------------------------------------
# test_toggle.py  toggle-rate figures of the MCML cells
# ----------------------------------------------------------------------------------------------
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from mcml import toggle
from mcml.measure import MeasureError

ROOT   = Path(__file__).resolve().parent.parent
DECK   = (ROOT / "benches/toggle/toggle.sp").read_text()
VDD    = 1.20
MIDDLE = VDD - 0.15                          # middle of the MCML levels
STATIC = 0.31                                # settled swing of each state
GHZ    = 1e9
RATIO  = (toggle.TOP / toggle.BOTTOM) ** (1 / 2 ** toggle.STEPS)   # the search's resolution


def write(path, columns, times):
    # wrdata's layout, a time column before every vector
    lines = [" ".join(f"{t:.9e} {column[i]:.9e}" for column in columns)
             for i, t in enumerate(times)]
    path.write_text("\n".join(lines) + "\n")
    return path


def trapezoid(t, period, amplitude):
    # rises over the first tenth of each period and falls over the sixth tenth
    phase = (t / period) % 1.0
    if phase < 0.1:
        return amplitude * (phase / 0.05 - 1.0)
    if phase < 0.5:
        return amplitude
    if phase < 0.6:
        return amplitude * (1.0 - (phase - 0.5) / 0.05)
    return -amplitude


def pair(differences):
    return ([MIDDLE + d / 2 for d in differences], [MIDDLE - d / 2 for d in differences])


# ----------------------------------------------------------------------------------------------
# files as the deck writes them
# ----------------------------------------------------------------------------------------------
def static_file(folder, swings=None):
    # A high to 10 ns and low to 20 ns; swings holds each cell's two settled swings
    swings = swings or {}
    times = [i * 0.1e-9 for i in range(201)]
    columns = []
    for cell in toggle.CELLS:
        high, low = swings.get(cell, (STATIC, STATIC))
        columns += pair([0.3 if t <= 10e-9 else -0.3 for t in times])
        columns += pair([high if t <= 10e-9 else -low for t in times])
    return write(Path(folder) / toggle.STATIC_WAVES, columns, times)


def step_file(folder, step, rates, swings, drift=0.0, end=None):
    # each cell toggling at its rate with its peak-to-peak swing, which may grow by drift per ns
    slowest, fastest = min(rates.values()), max(rates.values())
    end = end or toggle.SETTLE + toggle.PERIODS / slowest
    count = int(end * fastest * 40)
    times = [end * i / count for i in range(count + 1)]
    columns = []
    for cell in toggle.CELLS:
        period, swing = 1 / rates[cell], swings[cell]
        columns += pair([trapezoid(t, period, 0.3) for t in times])
        columns += pair([trapezoid(t, period, (swing + drift * t * 1e9) / 2) for t in times])
    return write(Path(folder) / toggle.STEP_WAVES.format(step), columns, times)


def search(folder, kept, static=2 * STATIC):
    # the deck's bisection, with kept(cell, rate) the share of the static swing at that rate
    low = {cell: toggle.BOTTOM for cell in toggle.CELLS}
    high = {cell: toggle.TOP for cell in toggle.CELLS}
    for step in range(toggle.STEPS):
        rates = {cell: math.sqrt(low[cell] * high[cell]) for cell in toggle.CELLS}
        shares = {cell: kept(cell, rates[cell]) for cell in toggle.CELLS}
        step_file(folder, step, rates, {cell: shares[cell] * static for cell in toggle.CELLS})
        for cell in toggle.CELLS:
            if shares[cell] >= toggle.SHARE:
                low[cell] = rates[cell]
            else:
                high[cell] = rates[cell]
    static_file(folder)


def corner_at(edges):
    # a share that falls through 80 % at each cell's own rate
    return lambda cell, rate: toggle.SHARE * math.sqrt(edges[cell] / rate)


EDGES = {"mcml_buf_1": 2.2 * GHZ, "mcml_xor2_1": 1.3 * GHZ, "mcml_dlat_1": 1.6 * GHZ}


# ----------------------------------------------------------------------------------------------
# the search through the files
# ----------------------------------------------------------------------------------------------
def test_search_narrows_to_the_edge(tmp_path):
    search(tmp_path, corner_at(EDGES))
    found, notes = toggle.toggle_figures(tmp_path)
    assert notes == []
    for cell, edge in EDGES.items():
        figure = found[f"{cell}_ghz"] * GHZ
        assert edge / RATIO ** 1.01 <= figure <= edge
        assert found[f"{cell}_static_mv"] == pytest.approx(2 * STATIC * 1e3)
        assert found[f"{cell}_kept_pct"] >= 80.0


@pytest.mark.parametrize("past, kept", [(-0.6e-3, False), (0.6e-3, True)],
                         ids=["just under", "just over"])
def test_just_past_the_share(tmp_path, past, kept):
    # every step at 2.5 GHz with a swing 0.6 mV either side of 80 % of the static 620 mV, the
    # others well inside or outside
    static_file(tmp_path)
    rates = [3.0, 1.5, 2.5, 2.7, 2.6, 2.55, 2.52, 2.51]
    for step, rate in enumerate(rates):
        share = toggle.SHARE + (0.05 if rate < 2.5 else -0.05)
        swing = toggle.SHARE * 2 * STATIC + past if rate == 2.5 else share * 2 * STATIC
        step_file(tmp_path, step, {cell: rate * GHZ for cell in toggle.CELLS},
                  {cell: swing for cell in toggle.CELLS})
    found, _ = toggle.toggle_figures(tmp_path)
    for cell in ("mcml_buf_1", "mcml_dlat_1"):
        assert found[f"{cell}_ghz"] == pytest.approx(2.5 if kept else 1.5, rel=1e-6)
        if kept:
            assert found[f"{cell}_kept_pct"] == pytest.approx(80.0 + past / (2 * STATIC) * 100)


def test_static_swing_of_own_states(tmp_path):
    # the share is taken of the cell's own two states, here 300 mV and 320 mV
    search(tmp_path, corner_at(EDGES), static=0.62)
    static_file(tmp_path, {"mcml_buf_1": (0.30, 0.32), "mcml_xor2_1": (0.32, 0.30)})
    found, _ = toggle.toggle_figures(tmp_path)
    assert found["mcml_buf_1_static_mv"] == pytest.approx(620.0)
    assert found["mcml_xor2_1_static_mv"] == pytest.approx(620.0)


def test_static_swing_against_a_smaller_cell(tmp_path):
    # the same toggling swing kept by a cell of 260 mV and lost against 310 mV
    static_file(tmp_path, {"mcml_buf_1": (0.26, 0.26), "mcml_xor2_1": (0.31, 0.31)})
    for step in range(toggle.STEPS):
        rate = (1.0 + 0.1 * step) * GHZ
        swing = 0.50 if step == 0 else 0.43
        step_file(tmp_path, step, {cell: rate for cell in toggle.CELLS},
                  {cell: swing - 0.1 * (step == toggle.STEPS - 1) for cell in toggle.CELLS})
    found, _ = toggle.toggle_figures(tmp_path)
    assert found["mcml_buf_1_ghz"] == pytest.approx(1.6)
    assert found["mcml_xor2_1_ghz"] == pytest.approx(1.0)


def test_search_that_never_passes(tmp_path):
    search(tmp_path, lambda cell, rate: 0.5 if cell == "mcml_xor2_1" else 0.9)
    with pytest.raises(MeasureError, match=r"mcml_xor2_1 keeps 80% of its static swing at none of"
                                           r" the 8 rates tried, down to 0\.507 GHz"):
        toggle.toggle_figures(tmp_path)


def test_search_that_passes_at_the_top(tmp_path):
    search(tmp_path, lambda cell, rate: 0.95 if cell == "mcml_buf_1" else
           corner_at(EDGES)(cell, rate))
    found, notes = toggle.toggle_figures(tmp_path)
    top = toggle.TOP / RATIO
    assert found["mcml_buf_1_ghz"] == pytest.approx(top / GHZ, rel=1e-6)
    assert notes == [f"mcml_buf_1 keeps 80% of its static swing at every rate tried, so"
                     f" {top / GHZ:.3f} GHz is the top of the search and not a limit of the cell"]


# ----------------------------------------------------------------------------------------------
# picking
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("tried, expected", [
    ([(1.5, 0.9), (1.8, 0.85), (2.2, 0.7)], 1.8),
    ([(1.8, 0.85), (1.5, 0.9), (2.2, 0.7)], 1.8),
    ([(1.8, 0.85), (2.5, 0.6), (2.2, 0.7)], 1.8),
    ([(1.8, 0.85), (2.2, 0.7), (2.5, 0.6)], 1.8),
], ids=["kept rising", "kept falling", "lost falling", "lost rising"])
def test_highest_kept_either_order(tried, expected):
    assert toggle.highest_kept("cell", [(rate * GHZ, share) for rate, share in tried]) == \
        (expected * GHZ, "")


@pytest.mark.parametrize("tried", [[(1.5, 0.9), (2.2, 0.7), (2.5, 0.85)],
                                   [(2.5, 0.85), (2.2, 0.7), (1.5, 0.9)]],
                         ids=["loss first", "loss last"])
def test_highest_kept_below_the_lowest_loss(tried):
    figure, note = toggle.highest_kept("cell", [(rate * GHZ, share) for rate, share in tried])
    assert figure == 1.5 * GHZ
    assert note == "cell keeps 80% of its static swing again at 2.500 GHz, above the loss at" \
                   " 2.200 GHz"


@pytest.mark.parametrize("share, kept", [(0.8, True), (0.8 - 1e-9, False)],
                         ids=["at the share", "just under"])
def test_highest_kept_at_the_share(share, kept):
    tried = [(1.0 * GHZ, 0.9), (2.0 * GHZ, share), (3.0 * GHZ, 0.5)]
    assert toggle.highest_kept("cell", tried)[0] == (2.0 if kept else 1.0) * GHZ


@pytest.mark.parametrize("tried, message", [
    ([], "no rate of cell to pick from"),
    ([(1.0, 0.7), (0.6, 0.75)], r"at none of the 2 rates tried, down to 0\.600 GHz"),
    ([(1.0, 0.7), (2.0, 0.85)], r"loses 80% of its static swing at 1\.000 GHz, below every"),
], ids=["nothing", "never kept", "kept only above a loss"])
def test_highest_kept_fails(tried, message):
    with pytest.raises(MeasureError, match=message):
        toggle.highest_kept("cell", [(rate * GHZ, share) for rate, share in tried])


# ----------------------------------------------------------------------------------------------
# one toggling cell
# ----------------------------------------------------------------------------------------------
def step_waves(tmp_path, **options):
    step_file(tmp_path, 0, {cell: 2 * GHZ for cell in toggle.CELLS},
              {cell: 0.5 for cell in toggle.CELLS}, **options)
    return toggle.measure.read_columns(tmp_path / toggle.STEP_WAVES.format(0), toggle.COLUMNS)


def test_toggled(tmp_path):
    rate, swing = toggle.toggled(*step_waves(tmp_path), "mcml_xor2_1")
    assert rate == pytest.approx(2 * GHZ, rel=1e-6)
    assert swing == pytest.approx(0.5)


@pytest.mark.parametrize("drift, fails", [(1.6e-3, False), (2.4e-3, True)])
def test_toggled_not_periodic(tmp_path, drift, fails):
    # the two windows of two 0.5 ns periods lie 1 ns apart, so the swing moves by drift per ns
    # times 1 ns between them, against 2 mV
    times, waves = step_waves(tmp_path, drift=drift)
    if fails:
        with pytest.raises(MeasureError, match="so it is not yet periodic"):
            toggle.toggled(times, waves, "mcml_buf_1")
    else:
        assert toggle.toggled(times, waves, "mcml_buf_1")[1] > 0.5


def test_toggled_run_too_short(tmp_path):
    times, waves = step_waves(tmp_path, end=3.9e-9)
    with pytest.raises(MeasureError, match=r"ends at 3\.900 ns, before the 4\.000 ns that"
                                           r" mcml_buf_1 needs at 2\.000 GHz"):
        toggle.toggled(times, waves, "mcml_buf_1")


def test_toggled_input_held(tmp_path):
    times, waves = step_waves(tmp_path)
    waves["xor_ina"], waves["xor_ina_n"] = [VDD] * len(times), [VDD - 0.3] * len(times)
    with pytest.raises(MeasureError, match="the input of mcml_xor2_1 falls 0 times"):
        toggle.toggled(times, waves, "mcml_xor2_1")


def test_toggled_input_uneven(tmp_path):
    times, waves = step_waves(tmp_path)
    late = [t > 2.6e-9 for t in times]
    waves["in"] = [v if not shift else waves["in"][max(0, i - 4)]
                   for i, (v, shift) in enumerate(zip(waves["in"], late))]
    with pytest.raises(MeasureError, match="the input of mcml_buf_1 falls at uneven spacings"):
        toggle.toggled(times, waves, "mcml_buf_1")


def test_static_output_not_following(tmp_path):
    search(tmp_path, corner_at(EDGES))
    static_file(tmp_path, {"mcml_xor2_1": (-0.31, 0.31)})
    with pytest.raises(MeasureError, match="with a_high, so Y does not follow A"):
        toggle.toggle_figures(tmp_path)


# ----------------------------------------------------------------------------------------------
# the waveform files
# ----------------------------------------------------------------------------------------------
def good_folder(folder):
    search(folder, corner_at(EDGES))
    return folder


@pytest.mark.parametrize("name", [toggle.STATIC_WAVES, toggle.STEP_WAVES.format(0),
                                  toggle.STEP_WAVES.format(toggle.STEPS - 1)])
def test_missing_file(tmp_path, name):
    (good_folder(tmp_path) / name).unlink()
    with pytest.raises(MeasureError, match=f"{name} is missing"):
        toggle.toggle_figures(tmp_path)


@pytest.mark.parametrize("name", [toggle.STATIC_WAVES, toggle.STEP_WAVES.format(3)])
@pytest.mark.parametrize("kind, message", [
    ("empty", "holds no waveform"),
    ("garbled", "garbled line"),
    ("short row", "numbers, expected 24"),
    ("not finite", "not finite"),
])
def test_bad_file(tmp_path, name, kind, message):
    path = good_folder(tmp_path) / name
    lines = path.read_text().splitlines()
    words = lines[5].split()
    text = {"empty":      "",
            "garbled":    "\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]),
            "short row":  "\n".join(lines + [" ".join(words[:-1])]),
            "not finite": "\n".join(lines[:5] + [" ".join(words[:3] + ["nan"] + words[4:])]
                                    + lines[6:])}[kind]
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        toggle.toggle_figures(tmp_path)


def test_static_file_cut_mid_state(tmp_path):
    path = good_folder(tmp_path) / toggle.STATIC_WAVES
    path.write_text("\n".join(path.read_text().splitlines()[:150]) + "\n")
    with pytest.raises(MeasureError, match=r"ends at 14\.9 ns, before 20\.0 ns"):
        toggle.toggle_figures(tmp_path)


def test_step_file_cut(tmp_path):
    path = good_folder(tmp_path) / toggle.STEP_WAVES.format(5)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) * 3 // 4]) + "\n")
    with pytest.raises(MeasureError, match=r"toggle_5\.txt ends at .* ns, before the .* ns that"):
        toggle.toggle_figures(tmp_path)


# ----------------------------------------------------------------------------------------------
# the deck and the configuration agree with the measurement
# ----------------------------------------------------------------------------------------------
def deck_value(name):
    found = re.findall(rf"(?m)^let {name} += (\S+)$", DECK)
    assert len(found) == 1, name
    return float(found[0])


def test_deck_search_constants():
    assert deck_value("bottom") == toggle.BOTTOM
    assert deck_value("top") == toggle.TOP
    assert deck_value("steps") == toggle.STEPS
    assert deck_value("settle") == toggle.SETTLE
    assert deck_value("periods") == toggle.PERIODS
    assert deck_value("share") == toggle.SHARE
    assert re.findall(r"(?m)^  let from_\w+ = stop - (\d+) / mid_\w+$", DECK) == \
        [str(toggle.MEASURED)] * len(toggle.CELLS)


def test_deck_writes_the_columns_read():
    written = re.findall(r"(?m)^\s*wrdata (\S+) (.*(?:\n\s*\+.*)*)$", DECK)
    assert [name for name, _ in written] == [toggle.STATIC_WAVES,
                                              toggle.STEP_WAVES.format("{$&k}")]
    for _, vectors in written:
        assert vectors.replace("+", " ").split() == [f"v({name})" for name in toggle.COLUMNS]


def test_deck_static_states():
    assert re.search(r"(?m)^tran \S+ (\S+) ", DECK)[1] == f"{toggle.STATES[-1][2] * 1e9:g}n"
    assert re.findall(r"(?m)^meas tran \w+ avg out_\w+ from=\S+ to=(\S+)$", DECK) == \
        [f"{end * 1e9:g}n" for _ in toggle.CELLS for _, _, end in toggle.STATES]


def test_bench_entry():
    config = tomllib.loads((ROOT / "signoff/mcml.toml").read_text())
    entry = [bench for bench in config["bench"] if bench["name"] == "toggle"]
    assert entry == [{"name": "toggle", "deck": "benches/toggle/toggle.sp",
                      "post": "python3 benches/toggle/post.py"}]


# ----------------------------------------------------------------------------------------------
# the post script as signoff runs it
# ----------------------------------------------------------------------------------------------
def post(env):
    return subprocess.run([sys.executable, str(ROOT / "benches/toggle/post.py")], env=env,
                          capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    search(tmp_path, corner_at(EDGES))
    result = post({"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        f"{cell}_{name}" for cell in toggle.CELLS for name in ("ghz", "static_mv", "kept_pct")]


def test_post_notes_the_top(tmp_path):
    search(tmp_path, lambda cell, rate: 0.95)
    result = post({"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    notes = [line for line in result.stdout.splitlines() if " = " not in line]
    assert len(notes) == len(toggle.CELLS)
    assert all("is the top of the search" in note for note in notes)


def test_post_fails_when_never_kept(tmp_path):
    search(tmp_path, lambda cell, rate: 0.5)
    result = post({"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert "toggle post: mcml_buf_1 keeps 80% of its static swing at none" in result.stderr
    assert result.stdout == ""


def test_post_fails_without_waves(tmp_path):
    result = post({"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert "toggle post: " in result.stderr and "is missing" in result.stderr
    assert result.stdout == ""


def test_post_fails_without_folder():
    result = post({})
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
