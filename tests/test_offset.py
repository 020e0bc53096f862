import re
from pathlib import Path

import numpy as np
import pytest

from measure import offset, runner
from measure.waveform import MeasureError
from records import FIRST_EDGE, PERIOD, VDD, clocked_table

ROOT = Path(__file__).resolve().parent.parent


def test_code_is_read_lsb_first():
    table = {"time": np.array([0.0, 1.0]), "v(clk)": np.array([0.0, VDD])}
    for bit in range(6):
        table[f"v(trim{bit})"] = np.full(2, VDD * ((0b100110 >> bit) & 1))
    assert offset.code_at(table, 0.5, "trim") == 38


def test_phase_offset_is_referred_to_the_input():
    table = clocked_table(6, lambda k: 0.6 + 16 * 150e-6)
    assert offset.phase_offsets(table, (2, 3), 16) == pytest.approx(150e-6, rel=1e-6)
    table = clocked_table(6, lambda k: 0.6 - 4 * 80e-6)
    assert offset.phase_offsets(table, (2, 3), 4) == pytest.approx(-80e-6, rel=1e-6)


# Both searches with a tracking length of 4. The first sees its threshold at 35.4 and tracks
# 35, 36, 35, 36 (mean 35.5); the second at 29.6 and tracks 29, 30, 29, 30 (mean 29.5). The held
# code is the rounded mean, 32.5 up to 33. A high decision is q in the first search and not q in
# the second.
FIRST_TRIALS = [32, 48, 40, 36, 34, 35, 35, 36, 35, 36]
FIRST_HIGHS = [1, 0, 0, 0, 1, 1, 1, 0, 1, 0]
SECOND_TRIALS = [32, 16, 24, 28, 30, 29, 29, 30, 29, 30]
SECOND_HIGHS = [0, 1, 1, 1, 0, 1, 1, 0, 1, 0]


def search_table(first_trials, first_highs, second_trials, second_highs, settle=3, held=33):
    """Decisions on the falling edges after settle idle periods; swap rises on the last edge of
    the first search and CAL_DONE on the last of the second."""
    trials = first_trials + second_trials
    latch = first_highs + [1 - high for high in second_highs]
    periods = settle + len(trials) + 3
    table = clocked_table(periods, lambda k: 0.6)
    time = table["time"]
    falls = FIRST_EDGE + PERIOD / 2 + PERIOD * np.arange(periods + 1)
    trial = np.full(time.size, held)
    q = np.zeros(time.size)
    for index, (code, decision) in enumerate(zip(trials, latch)):
        edge = falls[settle + index]
        inside = (time > edge - PERIOD) & (time <= edge)
        trial[inside] = code
        q[inside] = VDD * decision
    swap_edge = falls[settle + len(first_trials) - 1]
    done_edge = falls[settle + len(trials) - 1]
    table["v(cal_done)"] = np.where(time > done_edge, VDD, 0.0)
    table["v(cal_clip)"] = np.zeros(time.size)
    table["v(xdut.swap)"] = np.where((time > swap_edge) & (time <= done_edge), VDD, 0.0)
    table["v(xdut.q)"] = q
    for bit in range(6):
        table[f"v(xdut.t{bit})"] = VDD * ((trial >> bit) & 1)
        table[f"v(trim{bit})"] = np.full(time.size, VDD * ((held >> bit) & 1))
    return table


def test_search_codes_read_both_searches():
    first, second, held = offset.search_codes(search_table(FIRST_TRIALS, FIRST_HIGHS, SECOND_TRIALS, SECOND_HIGHS))
    assert first == pytest.approx(35.5)
    assert second == pytest.approx(29.5)
    assert held == 33


def test_search_codes_sum_every_tracking_trial():
    # the first search walks 35, 36, 37, 36 (mean 36) and the held code becomes (36 + 29.5) / 2 rounded
    trials = FIRST_TRIALS[:6] + [35, 36, 37, 36]
    highs = FIRST_HIGHS[:6] + [1, 1, 0, 0]
    first, second, held = offset.search_codes(search_table(trials, highs, SECOND_TRIALS, SECOND_HIGHS))
    assert first == pytest.approx(36.0)
    assert second == pytest.approx(29.5)
    assert held == 33
    # the other way round, 29.5 and 36 give the same held code
    trials = SECOND_TRIALS[:6] + [29, 28, 29, 30]
    highs = SECOND_HIGHS[:6] + [0, 1, 1, 0]
    first, second, held = offset.search_codes(search_table(FIRST_TRIALS, FIRST_HIGHS, trials, highs))
    assert (first, second, held) == (pytest.approx(35.5), pytest.approx(29.0), 32)


def test_search_codes_hold_the_rail():
    trials = [32, 16, 8, 4, 2, 1, 0, 0, 0, 0]
    highs = [0] * 10
    first, second, held = offset.search_codes(search_table(trials, highs, SECOND_TRIALS, SECOND_HIGHS))
    assert first == 0.0
    assert held == 15


def test_search_codes_find_the_tracking_length():
    trials = FIRST_TRIALS[:8]
    second = SECOND_TRIALS[:8]
    first, second_mean, held = offset.search_codes(search_table(trials, FIRST_HIGHS[:8], second, SECOND_HIGHS[:8]))
    assert (first, second_mean, held) == (pytest.approx(35.5), pytest.approx(29.5), 33)


def test_second_search_inverts_the_latch():
    latch = [1 - high for high in SECOND_HIGHS]
    with pytest.raises(MeasureError, match="search 2"):
        offset.search_codes(search_table(FIRST_TRIALS, FIRST_HIGHS, SECOND_TRIALS, latch))


def test_latch_read_one_edge_late_fails():
    late = [0] + FIRST_HIGHS[:-1]
    with pytest.raises(MeasureError, match="search 1"):
        offset.search_codes(search_table(FIRST_TRIALS, late, SECOND_TRIALS, SECOND_HIGHS))


def test_search_without_cal_done_fails():
    table = search_table(FIRST_TRIALS, FIRST_HIGHS, SECOND_TRIALS, SECOND_HIGHS)
    table["v(cal_done)"] = np.zeros(table["time"].size)
    with pytest.raises(MeasureError, match="did not finish"):
        offset.search_codes(table)


def test_search_without_swap_fails():
    table = search_table(FIRST_TRIALS, FIRST_HIGHS, SECOND_TRIALS, SECOND_HIGHS)
    table["v(xdut.swap)"] = np.zeros(table["time"].size)
    with pytest.raises(MeasureError, match="swap"):
        offset.search_codes(table)


def test_search_with_too_few_decisions_fails():
    with pytest.raises(MeasureError, match="power of two"):
        offset.search_codes(search_table(FIRST_TRIALS[:7], FIRST_HIGHS[:7], SECOND_TRIALS[:7],
                                         SECOND_HIGHS[:7]))


def test_search_of_a_cut_first_search_fails():
    with pytest.raises(MeasureError):
        offset.search_codes(search_table(FIRST_TRIALS[2:], FIRST_HIGHS[2:], SECOND_TRIALS[:8],
                                         SECOND_HIGHS[:8], settle=0))


def test_searched_checks_the_held_code_and_the_edge():
    table = search_table(FIRST_TRIALS, FIRST_HIGHS, SECOND_TRIALS, SECOND_HIGHS)
    # CAL 0.5 us before falling edge 0, so the last decision is on edge 3 + 19 = 22
    figures = offset.searched(table, 1.0e-6, 22)
    assert figures["code"] == 33
    assert figures["done_periods"] == pytest.approx(22.25, abs=0.01)
    with pytest.raises(MeasureError, match="edge 22"):
        offset.searched(table, 1.0e-6, 21)
    wrong = search_table(FIRST_TRIALS, FIRST_HIGHS, SECOND_TRIALS, SECOND_HIGHS, held=32)
    with pytest.raises(MeasureError, match="pins hold 32"):
        offset.searched(wrong, 1.0e-6, 22)


def test_one_run_schedule_of_the_short_logic():
    schedule = offset.one_run_schedule(2)
    assert schedule["cal"] == pytest.approx(3.0e-6)
    assert schedule["done"] == 21
    assert schedule["trimmed"] == (22, 23)
    assert schedule["gain4"] == (24, 25)
    assert schedule["range"] == pytest.approx(47.0e-6)
    assert schedule["stop"] == pytest.approx(52.6e-6)
    assert offset.one_run_schedule(128)["done"] == 273


def test_two_run_search_ends_after_cal_done():
    assert offset.done_edge(0, 2) == 20
    assert offset.SEARCH_STOP == pytest.approx(42.1e-6)


def test_track_lengths_match_the_logic_builds():
    makefile = (ROOT / "Makefile").read_text()
    recipe = makefile.split("$(RTL_OUT)/cal_short.vvp:")[1].split("\n\n")[0]
    assert f"-Pcal_cosim.TRACK={offset.SHORT_TRACK} " in recipe
    assert "-Pcal_cosim.VOTES=1 " in recipe
    assert re.search(rf"parameter int TRACK = {offset.PRODUCT_TRACK}\b", (ROOT / "rtl" / "cal.sv").read_text())


def test_clock_of_a_long_run_extends_the_bench_clock(tmp_path):
    path = offset.clock_file(tmp_path, offset.one_run_schedule(128)["stop"])
    text = path.read_text()
    committed = (ROOT / "benches" / "include" / "clock.spice").read_text().splitlines()
    assert text.splitlines()[:40] == committed[:40]
    assert "556.5000u 0 " in text
    assert text.rstrip().endswith(".ends clock")


def test_product_run_needs_the_long_clock_and_the_short_one_does_not():
    assert offset.one_run_schedule(128)["stop"] > offset.CLOCK_LENGTH
    assert offset.one_run_schedule(offset.SHORT_TRACK)["stop"] < offset.CLOCK_LENGTH


def test_short_logic_wrapper_comes_from_the_build(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "logic_short.spice").write_text('sim_args=["$ROOT/build/rtl/cal_short.vvp"]\n')
    monkeypatch.setattr(runner, "ROOT", root)
    path = runner.logic_file(tmp_path, short=True)
    assert path.name == "logic_short.spice"
    assert path.read_text() == f'sim_args=["{root}/build/rtl/cal_short.vvp"]\n'


def test_missing_short_logic_wrapper_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="make rtl"):
        runner.logic_file(tmp_path, short=True)
