import math
from pathlib import Path

import numpy as np
import pytest

from measure import post, ripple
from measure.ripple import Window
from measure.waveform import MeasureError, read_table
from records import VDD, clocked_table

CASES = Path(__file__).parent / "cases"
VCM = 0.6


def ripple_table(bench, moves=None, step=10e-9, shift=0.0, extra_phases=1, level=None):
    """A record of the bench's schedule: the rails follow its windows, and OUT sits at
    VCM + G Vin in every phase, plus moves[phase] in volts at OUT."""
    windows = ripple.WINDOWS[bench]
    moves = moves or {}
    last = max(max(ripple.phases_inside(window)) for window in windows)

    def configuration_of(phase):
        chosen = windows[0]
        for window in windows:
            if ripple.reference_phase(window) - 1 <= phase:
                chosen = window
        return chosen

    def out_of_phase(phase):
        window = configuration_of(phase)
        base = level(window) if level else VCM + window.gain * window.vin
        return base + moves.get(phase, 0.0)

    table = clocked_table(last + extra_phases, out_of_phase, step=step)
    shifted = [Window(w.name, w.rail, w.gain, w.vin, w.frequency, w.start + shift, w.cycles) for w in windows]
    table["v(vdd)"] = VDD + ripple.rail_formula(table["time"], shifted, "vdd")
    if any(window.rail == "vss" for window in windows):
        table["v(vss)"] = ripple.rail_formula(table["time"], shifted, "vss")
    return table


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.9e")


def silent(report):
    pass


def some_moves(bench):
    return {ripple.phases_inside(window)[1]: 1e-4 for window in ripple.WINDOWS[bench]}


def referred_db(out_move, gain):
    return 20 * math.log10(0.01 / (out_move / gain))


# schedule

@pytest.mark.parametrize("bench", list(ripple.WINDOWS))
def test_schedule_of_each_bench_holds(bench):
    windows = ripple.WINDOWS[bench]
    ripple.check_schedule(windows)
    for window in windows:
        assert len(ripple.phases_inside(window)) == 6
        assert window.cycles / window.frequency >= 12e-6
        assert window.frequency in (230e3, 730e3, 2.23e6)


def test_phases_of_the_first_window():
    window = ripple.WINDOWS["ripple"][0]
    assert ripple.phases_inside(window) == [4, 5, 6, 7, 8, 9]
    assert ripple.reference_phase(window) == 3
    assert ripple.quiet_phases(ripple.WINDOWS["ripple"]) == [[2, 3], [11], [19, 20]]


def test_quiet_phases_settle_after_a_change():
    phases = ripple.quiet_phases(ripple.WINDOWS["ripple_tt"])
    assert phases[3] == [26]
    assert phases[4] == [34, 35]


@pytest.mark.parametrize("windows", [
    (Window("short", "vdd", 16, 0.009, 730e3, 6.75e-6, 8),),
    (Window("early", "vdd", 16, 0.009, 730e3, 0.75e-6, 9),),
    (Window("first", "vdd", 16, 0.009, 730e3, 6.75e-6, 9), Window("close", "vdd", 16, 0.009, 730e3, 20.75e-6, 9)),
    (Window("first", "vdd", 16, 0.009, 730e3, 6.75e-6, 9), Window("overlap", "vss", 16, 0.009, 730e3, 16.75e-6, 9)),
    (Window("rail", "vcc", 16, 0.009, 730e3, 6.75e-6, 9),),
    (),
])
def test_bad_schedules_fail(windows):
    with pytest.raises(MeasureError):
        ripple.check_schedule(windows)


# known answers

def test_known_move_at_gain_16():
    # the largest move is the negative one, so a signed maximum would read 150 uV at OUT
    moves = {4: 150e-6, 6: -320e-6, 9: 90e-6, 12: 40e-6, 15: -64e-6, 23: -40e-6}
    figures = ripple.ripple_figures(ripple_table("ripple", moves), "ripple", silent)
    assert figures["vdd_g16_730k_uv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["vdd_g16_730k_db"] == pytest.approx(referred_db(320e-6, 16), abs=0.01)
    assert figures["vdd_g16_730k_db"] == pytest.approx(53.98, abs=0.01)
    assert figures["vdd_g16_2230k_uv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["vdd_g16_2230k_db"] == pytest.approx(67.96, abs=0.01)
    # gain 4 refers its 40 uV at OUT by 4, not 16
    assert figures["vdd_g4_2230k_uv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["vdd_g4_2230k_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["vdd_uv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["vdd_rejection_db"] == pytest.approx(53.98, abs=0.01)
    assert figures["quiet_spread_uv"] == pytest.approx(0.0, abs=1e-6)


def test_move_is_measured_from_the_reference():
    # phase 3 is the reference of the first window, so every phase inside moves against it
    moves = {3: 480e-6, 5: 480e-6 + 160e-6, 12: 16e-6, 22: 8e-6}
    figures = ripple.ripple_figures(ripple_table("ripple", moves), "ripple", silent)
    assert figures["vdd_g16_730k_uv"] == pytest.approx(480 / 16, rel=1e-3)
    assert figures["quiet_spread_uv"] == pytest.approx(480 / 16, rel=1e-3)


def test_phases_outside_the_windows_do_not_count():
    # phase 10 follows the first window, phase 18 the second and phase 27 the third, and none is inside
    moves = {10: 5e-3, 18: 5e-3, 27: 5e-3, 7: 32e-6, 13: 48e-6, 24: 12e-6}
    figures = ripple.ripple_figures(ripple_table("ripple", moves, extra_phases=2), "ripple", silent)
    assert figures["vdd_g16_730k_uv"] == pytest.approx(2.0, rel=1e-3)
    assert figures["vdd_g16_2230k_uv"] == pytest.approx(3.0, rel=1e-3)
    assert figures["vdd_g4_2230k_uv"] == pytest.approx(3.0, rel=1e-3)


def test_quiet_spread_is_that_of_the_references():
    # phase 2 settles after start-up and phase 10 after the first window, and only 3 and 11 are references
    moves = {2: -3e-3, 10: 2e-3, 11: -80e-6, 6: 16e-6, 13: 16e-6, 25: 12e-6}
    figures = ripple.ripple_figures(ripple_table("ripple", moves), "ripple", silent)
    assert figures["quiet_spread_uv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["vdd_g16_2230k_uv"] == pytest.approx(6.0, rel=1e-3)


def test_quiet_spread_of_each_range():
    # references of gain 16 at 2, 10, 18, 26 and of gain 4 at 35, 43, 51, 59, 67, 75
    moves = {phase: 40e-6 for phase in (3, 11, 19, 27, 36, 44, 52, 60, 68, 76)}
    moves.update({18: 160e-6, 19: 160e-6, 51: -120e-6})
    figures = ripple.ripple_figures(ripple_table("ripple_tt", moves), "ripple_tt", silent)
    assert figures["quiet_spread_uv"] == pytest.approx(30.0, rel=1e-3)


@pytest.mark.parametrize("first, last", [(800e-6, 160e-6), (160e-6, 800e-6)])
def test_worst_window_in_both_orders(first, last):
    figures = ripple.ripple_figures(ripple_table("ripple", {5: first, 16: last, 22: 40e-6}), "ripple", silent)
    assert figures["vdd_uv"] == pytest.approx(50.0, rel=1e-3)
    assert figures["vdd_rejection_db"] == pytest.approx(referred_db(800e-6, 16), abs=0.01)
    assert figures["vdd_g16_730k_uv"] == pytest.approx(first / 16 * 1e6, rel=1e-3)
    assert figures["vdd_g16_2230k_uv"] == pytest.approx(last / 16 * 1e6, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_tt_worst_of_each_rail(order):
    # VDD: gain 16 at 230 kHz (phases 3 to 8) against gain 4 at 2.23 MHz (52 to 57)
    # VSS: gain 16 at 230 kHz (11 to 16) against gain 4 at 2.23 MHz (76 to 81)
    big, small = (1.6e-3, 0.2e-3)[::order]
    moves = {5: big, 54: small / 4, 13: -small, 78: -big / 4, 40: 10e-6, 45: 10e-6, 62: 10e-6,
             70: 10e-6, 20: 10e-6, 29: 10e-6}
    figures = ripple.ripple_figures(ripple_table("ripple_tt", moves), "ripple_tt", silent)
    assert figures["vdd_g16_230k_uv"] == pytest.approx(big / 16 * 1e6, rel=1e-3)
    assert figures["vdd_g4_2230k_uv"] == pytest.approx(small / 16 * 1e6, rel=1e-3)
    assert figures["vss_g16_230k_uv"] == pytest.approx(small / 16 * 1e6, rel=1e-3)
    assert figures["vss_g4_2230k_uv"] == pytest.approx(big / 16 * 1e6, rel=1e-3)
    assert figures["vdd_g4_230k_uv"] == pytest.approx(2.5, rel=1e-3)
    assert figures["vdd_uv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["vss_uv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["vdd_rejection_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["vss_rejection_db"] == pytest.approx(40.0, abs=0.01)
    assert len([name for name in figures if name.endswith("k_db")]) == 10


def test_ripple_tt_gain_4_is_referred_by_4():
    moves = {46: 400e-6, 3: 16e-6, 11: 16e-6, 19: 16e-6, 27: 16e-6, 36: 4e-6, 52: 4e-6, 60: 4e-6,
             68: 4e-6, 76: 4e-6}
    figures = ripple.ripple_figures(ripple_table("ripple_tt", moves), "ripple_tt", silent)
    assert figures["vdd_g4_730k_uv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["vdd_g4_730k_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["vss_uv"] == pytest.approx(1.0, rel=1e-3)


# records that must not pass

@pytest.mark.parametrize("bench", list(ripple.WINDOWS))
def test_record_of_the_failing_cases_passes_as_built(bench):
    figures = ripple.ripple_figures(ripple_table(bench, some_moves(bench)), bench, silent)
    # the same move at OUT is worst at gain 4, which both benches now hold
    assert figures["vdd_rejection_db"] == pytest.approx(referred_db(1e-4, 4), abs=0.01)


def test_no_move_has_no_rejection():
    with pytest.raises(MeasureError):
        ripple.ripple_figures(ripple_table("ripple"), "ripple", silent)


@pytest.mark.parametrize("bench, column", [("ripple", "v(vdd)"), ("ripple", "v(out)"), ("ripple", "v(clk)"),
                                           ("ripple_tt", "v(vss)"), ("ripple_tt", "v(vcm)")])
def test_missing_column_fails(bench, column):
    table = ripple_table(bench, some_moves(bench))
    del table[column]
    with pytest.raises(MeasureError):
        ripple.ripple_figures(table, bench, silent)


def test_record_too_short_fails():
    table = ripple_table("ripple", some_moves("ripple"))
    keep = table["time"] < 30e-6
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(MeasureError):
        ripple.ripple_figures(short, "ripple", silent)


@pytest.mark.parametrize("shift", [0.5e-6, -0.2e-6, 2e-9])
def test_ripple_off_the_schedule_fails(shift):
    table = ripple_table("ripple", some_moves("ripple"), shift=shift)
    with pytest.raises(MeasureError):
        ripple.ripple_figures(table, "ripple", silent)


def test_coarse_record_fails():
    table = ripple_table("ripple", some_moves("ripple"), step=40e-9)
    with pytest.raises(MeasureError, match="stepped past"):
        ripple.ripple_figures(table, "ripple", silent)


def test_ripple_on_the_wrong_rail_fails():
    table = ripple_table("ripple_tt", some_moves("ripple_tt"))
    table["v(vdd)"], table["v(vss)"] = VDD + table["v(vss)"], table["v(vdd)"] - VDD
    with pytest.raises(MeasureError):
        ripple.ripple_figures(table, "ripple_tt", silent)


@pytest.mark.parametrize("level", [lambda w: VCM - w.gain * w.vin, lambda w: VCM + 4 * w.vin, lambda w: VCM])
def test_wrong_quiet_level_fails(level):
    table = ripple_table("ripple", some_moves("ripple"), level=level)
    with pytest.raises(MeasureError):
        ripple.ripple_figures(table, "ripple", silent)


def test_clock_off_the_schedule_fails():
    table = ripple_table("ripple", some_moves("ripple"))
    table["v(clk)"] = np.roll(table["v(clk)"], 100)
    with pytest.raises(MeasureError):
        ripple.ripple_figures(table, "ripple", silent)


def test_unknown_schedule_fails():
    with pytest.raises(MeasureError):
        ripple.ripple_figures(ripple_table("ripple", some_moves("ripple")), "ripple_ff", silent)


# through measure.post, as signoff runs it

def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "ripple.txt", ripple_table("ripple", {5: -320e-6, 12: 64e-6, 22: 40e-6}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main(["post", "ripple"])
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(printed["vdd_g16_730k_uv"]) == pytest.approx(20.0, rel=1e-3)
    assert float(printed["vdd_rejection_db"]) == pytest.approx(53.98, abs=0.01)
    assert set(printed) == {"vdd_g16_730k_uv", "vdd_g16_730k_db", "vdd_g16_2230k_uv", "vdd_g16_2230k_db",
                            "vdd_g4_2230k_uv", "vdd_g4_2230k_db", "vdd_uv", "vdd_rejection_db", "quiet_spread_uv"}


def test_post_reads_its_own_record(tmp_path, monkeypatch):
    write_table(tmp_path / "ripple.txt", ripple_table("ripple", {5: -320e-6, 12: 64e-6, 22: 40e-6}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        post.main(["post", "ripple_tt"])


@pytest.mark.parametrize("name", ["ripple_garbled.txt", "ripple_short_row.txt", "missing.txt"])
def test_bad_record_files_fail(tmp_path, monkeypatch, name):
    target = tmp_path / "ripple.txt"
    if (CASES / name).exists():
        target.write_text((CASES / name).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        post.main(["post", "ripple"])


def test_written_record_reads_back(tmp_path):
    table = ripple_table("ripple", {5: -320e-6, 12: 64e-6, 22: 40e-6})
    write_table(tmp_path / "ripple.txt", table)
    figures = ripple.ripple_figures(read_table(tmp_path / "ripple.txt"), "ripple", silent)
    assert figures["vdd_g16_730k_uv"] == pytest.approx(20.0, rel=1e-3)
