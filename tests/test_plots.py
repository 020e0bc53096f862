import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import loop, plots
from measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases" / "plots"
RUN = CASES / "run"


# run folders and views

def test_find_run_takes_the_first_folder_that_holds_it():
    assert plots.find_run([CASES / "missing", RUN], "noise", "tt") == RUN / "spec" / "noise" / "tt"
    assert plots.find_run([CASES / "other", RUN], "noise", "tt") == CASES / "other" / "spec" / "noise" / "tt"
    assert plots.find_run([RUN, CASES / "other"], "noise", "tt") == RUN / "spec" / "noise" / "tt"


def test_find_run_fails_without_the_run():
    with pytest.raises(MeasureError):
        plots.find_run([RUN], "noise", "ss_hot")


def test_view_of_each_run():
    assert plots.view_of(RUN / "spec" / "noise" / "tt") == "extracted core"
    assert plots.view_of(RUN / "spec" / "offset_drift" / "tt") == "schematic"


def test_view_of_fails_on_missing_or_foreign_cells(tmp_path):
    with pytest.raises(MeasureError):
        plots.view_of(tmp_path)
    shutil.copy(CASES / "cells_garbled.spice", tmp_path / "cells.spice")
    with pytest.raises(MeasureError):
        plots.view_of(tmp_path)


# settling

def clocked_steps(stop=8.6e-6, taus=(50e-9, 80e-9)):
    """Bench clock (high 0.5 to 1.5 us of every 2 us) and OUT stepping from 0.6 V in every phi2."""
    time = np.arange(0, stop, 1e-9)
    offset = np.mod(time, 2e-6)
    clock = np.where((offset >= 0.5e-6) & (offset < 1.5e-6), 1.2, 0.0)
    out = np.full_like(time, 0.6)
    targets = {1.5e-6: 0.312, 3.5e-6: 0.888, 5.5e-6: 0.888, 7.5e-6: 0.312}
    for start, target in targets.items():
        tau = taus[0] if target > 0.6 else taus[1]
        window = (time >= start) & (time < start + 1e-6)
        out[window] = target + (0.6 - target) * np.exp(-(time[window] - start) / tau)
    return {"time": time, "v(out)": out, "v(clk)": clock}


@pytest.mark.parametrize("taus", [(50e-9, 80e-9), (80e-9, 50e-9)])
def test_settling_steps_known_answer(taus):
    steps = plots.settling_steps(clocked_steps(taus=taus))
    assert set(steps) == {"pos", "neg"}
    time, out, final, settled = steps["pos"]
    assert final == pytest.approx(0.888, abs=1e-5)
    assert settled == pytest.approx(taus[0] * np.log(0.288 / 1e-3), abs=2e-9)
    assert time[0] >= 0 and time[-1] == pytest.approx(0.98e-6, abs=2e-9)
    time, out, final, settled = steps["neg"]
    assert final == pytest.approx(0.312, abs=1e-5)
    assert settled == pytest.approx(taus[1] * np.log(0.288 / 1e-3), abs=2e-9)


def test_settling_steps_fail_on_short_record():
    with pytest.raises(MeasureError):
        plots.settling_steps(clocked_steps(stop=7e-6))


def test_read_settling_fails_without_table(tmp_path):
    with pytest.raises(MeasureError):
        plots.read_settling(tmp_path)


# loop

def write_probe_runs(folder, configuration, gain):
    """Probe tables whose Tian reduction is `gain`: v = T / (1 + T) in the voltage run, all else 0."""
    frequency = np.logspace(1, 9, 161)
    t = gain(frequency)
    v1 = t / (1 + t)
    zero = np.zeros_like(frequency)
    header = "frequency re_v im_v re_i im_i"
    np.savetxt(folder / f"loop_{configuration}_v.txt", np.column_stack((frequency, v1.real, v1.imag, zero, zero)),
               header=header, comments="")
    np.savetxt(folder / f"loop_{configuration}_i.txt", np.column_stack((frequency, zero, zero, zero, zero)),
               header=header, comments="")


def test_read_loop_known_answer(tmp_path):
    write_probe_runs(tmp_path, "az", lambda f: 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e8)))
    frequency, gain = plots.read_loop(tmp_path, "az")
    assert abs(gain[0]) == pytest.approx(1000, rel=1e-3)
    margin, crossing = loop.phase_margin(frequency, gain)
    assert crossing == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(0.01)), abs=0.1)


def test_read_loop_fails_without_current_run(tmp_path):
    write_probe_runs(tmp_path, "az", lambda f: 1000 / (1 + 1j * f / 1e3))
    (tmp_path / "loop_az_i.txt").unlink()
    with pytest.raises(MeasureError):
        plots.read_loop(tmp_path, "az")


# noise

def test_read_noise_known_answer():
    frequency, sampled, amplify = plots.read_noise(RUN / "spec" / "noise" / "tt")
    assert frequency == pytest.approx([1e5, 1e6, 1e7])
    assert sampled == pytest.approx([40e-9, 15e-9, 10e-9])
    assert amplify == pytest.approx([40e-9, 20e-9, 3e-9])


@pytest.mark.parametrize("case", ["noise_columns.txt", "noise_frequencies.txt", "noise_negative.txt", None])
def test_read_noise_fails_on_bad_input(tmp_path, case):
    shutil.copy(RUN / "spec" / "noise" / "tt" / "noise_sampled.txt", tmp_path / "noise_sampled.txt")
    if case:
        shutil.copy(CASES / case, tmp_path / "noise_amplify.txt")
    with pytest.raises(MeasureError):
        plots.read_noise(tmp_path)


# offset drift

def test_read_drift_known_answer():
    offsets, code = plots.read_drift(RUN / "spec" / "offset_drift" / "tt")
    assert code == 31
    assert offsets == {(1.2, 27): 24.8, (1.08, 0): 19.7, (1.08, 105): 31.1, (1.32, 0): -28.6, (1.32, 105): 131.5}


@pytest.mark.parametrize("case", ["drift_missing_point.log", "drift_garbled.log", "drift_no_code.log", None])
def test_read_drift_fails_on_bad_input(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "command.log")
    with pytest.raises(MeasureError):
        plots.read_drift(tmp_path)


# trim transfer

def test_read_trim_transfer_known_answer():
    codes, offsets = plots.read_trim_transfer(RUN / "spec" / "model" / "tt" / "trim_transfer.txt")
    assert list(codes) == [0, 1, 2, 3, 32, 63]
    assert offsets[4] == pytest.approx(-600)
    assert plots.trim_step(codes, offsets) == pytest.approx(-37.5)


def test_trim_step_keeps_its_sign():
    codes = np.arange(64)
    assert plots.trim_step(codes, 37.5 * codes - 1200) == pytest.approx(37.5)


@pytest.mark.parametrize("case", ["trim_transfer_header.txt", "trim_transfer_garbled.txt",
                                  "trim_transfer_repeated.txt", "trim_transfer_range.txt",
                                  "trim_transfer_short_row.txt", "trim_transfer_empty.txt", "missing.txt"])
def test_read_trim_transfer_fails_on_bad_input(case):
    with pytest.raises(MeasureError):
        plots.read_trim_transfer(CASES / case)


# command line

def test_unknown_plot_fails():
    with pytest.raises(MeasureError):
        plots.main(["--only", "bode", str(RUN)])


# ripple

def ripple_figures(worst_db, **windows):
    figures = {"vdd_rejection_db": worst_db}
    figures.update({f"{name}_db": value for name, value in windows.items()})
    return figures


def test_ripple_points_in_frequency_order():
    figures = ripple_figures(50.0, vdd_g16_2230k=58.0, vdd_g16_230k=66.0, vdd_g16_730k=61.0, vdd_g4_2230k=50.0)
    assert plots.ripple_points(figures, "vdd", 16) == [(230e3, 66.0), (730e3, 61.0), (2.23e6, 58.0)]
    assert plots.ripple_points(figures, "vdd", 4) == [(2.23e6, 50.0)]


def test_ripple_points_fail_without_the_series():
    with pytest.raises(MeasureError):
        plots.ripple_points(ripple_figures(50.0, vdd_g16_730k=61.0), "vss", 16)


@pytest.mark.parametrize("hot, cold", [(48.0, 52.0), (52.0, 48.0)])
def test_worst_ripple_corner_in_both_orders(hot, cold):
    by_corner = {"tt": ripple_figures(40.0), "ss_hot": ripple_figures(hot), "ss_cold": ripple_figures(cold),
                 "ff_cold": ripple_figures(60.0)}
    # tt is drawn anyway, so it is never the worst corner even when it is the lowest
    assert plots.worst_ripple_corner(by_corner) == ("ss_hot" if hot < cold else "ss_cold")


def test_worst_ripple_corner_needs_another_corner():
    with pytest.raises(MeasureError):
        plots.worst_ripple_corner({"tt": ripple_figures(40.0)})
