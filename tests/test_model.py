import math
from pathlib import Path

import numpy as np
import pytest

from measure import model
from measure.waveform import MeasureError, read_table

CASES = Path(__file__).parent / "cases"


# values printed by ngspice

def test_read_values():
    values = model.read_values(CASES / "model_gain.txt", ["a0", "beta16", "beta4"])
    assert values["a0"] == pytest.approx(24432.497295)
    assert values["beta16"] == pytest.approx(0.05)
    assert values["vx_static"] == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("name", ["model_gain_garbled.txt", "model_gain_missing.txt",
                                  "model_gain_twice.txt", "no_such_file.txt"])
def test_read_values_rejects_bad_input(name):
    with pytest.raises(MeasureError):
        model.read_values(CASES / name, ["a0", "beta16", "beta4"])


# capacitor network

def test_parasitic_from_feedback_factor():
    # Cf / (Cs + Cf + Cp) with Cs = 3200, Cf = 200 and Cp = 500 fF, then with Cf = 800
    assert model.parasitic_ff(200 / 3900, 3200, 200) == pytest.approx(500.0)
    assert model.parasitic_ff(800 / 4500, 3200, 800) == pytest.approx(500.0)


@pytest.mark.parametrize("beta", [0.0, 1.0, -0.05, 1.5])
def test_parasitic_rejects_an_impossible_feedback_factor(beta):
    with pytest.raises(MeasureError):
        model.parasitic_ff(beta, 3200, 200)


def test_closed_gain_and_referral():
    assert model.closed_gain(1e12, 16.0, 0.05) == pytest.approx(16.0)
    assert model.closed_gain(1e12, 4.0, 0.17) == pytest.approx(4.0)
    # 1 / (beta A0) with beta = 1 / 20 and A0 = 2000 is 1 %
    assert model.closed_gain(2000.0, 16.0, 0.05) == pytest.approx(16.0 / 1.01)
    # Cs 3200, Cf 200 and Cp 400 fF give (Cs + Cf + Cp) / Cs = 1.1875
    assert model.input_referral(16.0, 200 / 3800) == pytest.approx(3800 / 3200)
    assert model.input_referral(4.0, 800 / 4400) == pytest.approx(4400 / 3200)


# trim transfer

def test_trim_transfer_from_bit_weights():
    levels, superposition = model.trim_transfer(read_table(CASES / "model_trim.txt"))
    assert levels.size == 64
    assert levels[0] == pytest.approx(1.0e-3)
    assert levels[5] == pytest.approx(1.0e-3 - 32.5e-6 * 5)
    assert levels[40] == pytest.approx(1.0e-3 - 32.5e-6 * 40)
    assert superposition == pytest.approx(-2e-6)
    assert model.trim_step(levels) == pytest.approx(-32.5e-6)


def test_trim_transfer_rejects_a_short_sweep():
    with pytest.raises(MeasureError):
        model.trim_transfer(read_table(CASES / "model_trim_short.txt"))


def test_trim_transfer_rejects_a_missing_column():
    table = read_table(CASES / "model_trim.txt")
    del table["trim_level"]
    with pytest.raises(MeasureError):
        model.trim_transfer(table)


def test_trim_step_needs_every_code():
    with pytest.raises(MeasureError):
        model.trim_step(np.zeros(63))


def test_write_transfer(tmp_path):
    path = tmp_path / "trim_transfer.txt"
    model.write_transfer(path, [0, 1], [1.5e-4, -2.5e-5])
    assert path.read_text() == "code offset_uv\n0 150.000\n1 -25.000\n"


def test_trim_bits_select_one_bit_at_each_whole_index():
    for line in model.trim_bits().splitlines()[1:]:
        name, _, _, expression = line.split(maxsplit=3)
        bit = int(name[2:])
        formula = expression[2:].replace("{vdd}", "1").replace("v(index)", "x")
        for index in range(8):
            level = eval(formula, {"min": min, "max": max, "x": float(index)})
            expected = 1 if index == 7 or index == bit + 1 else 0
            assert level == pytest.approx(expected), (bit, index)


# step response

def step_record(start_level, final_level, slew, tau, start=100e-9, length=1e-6):
    """OUT slewing at `slew` from start_level until the error is slew * tau, then one pole."""
    time = np.arange(0, start + length, 0.1e-9)
    step = final_level - start_level
    linear = max(abs(step) - slew * tau, 0.0)
    slewing = linear / slew
    out = np.full(time.size, start_level)
    after = time >= start
    elapsed = time[after] - start
    error = np.where(elapsed < slewing, abs(step) - slew * elapsed,
                     min(abs(step), slew * tau) * np.exp(-(elapsed - slewing) / tau))
    out[after] = final_level - math.copysign(1, step) * error
    return time, out


@pytest.mark.parametrize("start_level, final_level", [(0.6, 0.312), (0.312, 0.6)])
def test_step_figures_of_a_known_step(start_level, final_level):
    time, out = step_record(start_level, final_level, slew=10e6, tau=20e-9)
    slew, tau = model.step_figures(time, out, 100e-9, 1.09e-6)
    assert slew == pytest.approx(10e6, rel=0.02)
    assert tau == pytest.approx(20e-9, rel=0.02)


def test_step_figures_without_slewing():
    time, out = step_record(0.6, 0.5, slew=100e6, tau=50e-9)
    slew, tau = model.step_figures(time, out, 100e-9, 1.09e-6)
    assert tau == pytest.approx(50e-9, rel=0.02)
    assert slew == pytest.approx(0.1 / 50e-9, rel=0.02)


def test_step_figures_reject_an_unsettled_step():
    time, out = step_record(0.6, 0.3, slew=10e6, tau=400e-9)
    with pytest.raises(MeasureError):
        model.step_figures(time, out, 100e-9, 1.09e-6)


def test_step_figures_reject_no_step():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(MeasureError):
        model.step_figures(time, np.full(time.size, 0.6), 0, 0.9e-6)


# phases of a switched record

def clock_record(levels, high=1.2):
    """CLK as the bench clock (high from 0.5 us, 2 us period), OUT at levels[n] in phi2 number n."""
    time = np.arange(0, 0.5e-6 + 2e-6 * len(levels) + 0.2e-6, 1e-9)
    phase = (time - 0.5e-6) % 2e-6
    clock = np.where((time >= 0.5e-6) & (phase < 1e-6), high, 0.0)
    out = np.full(time.size, 0.6)
    for number, level in enumerate(levels):
        inside = (time > 1.5e-6 + 2e-6 * number) & (time < 2.5e-6 + 2e-6 * number)
        out[inside] = 0.6 + level
    return {"time": time, "v(clk)": clock, "v(out)": out, "v(vcm)": np.full(time.size, 0.6)}


def test_amplify_levels_in_order():
    table = clock_record([0.01, -0.02, 0.03])
    assert model.amplify_levels(table, [0, 1, 2]) == pytest.approx([0.01, -0.02, 0.03])
    assert model.amplify_levels(table, [2, 0]) == pytest.approx([0.03, 0.01])


def test_amplify_levels_past_the_record_fail():
    with pytest.raises(MeasureError):
        model.amplify_levels(clock_record([0.01, 0.02]), [2])


def test_amplify_and_autozero_windows():
    table = clock_record([0.01, 0.02])
    start, end = model.amplify_window(table, 1)
    assert start == pytest.approx(3.5e-6, abs=2e-9)
    assert end == pytest.approx(4.5e-6 - 20e-9, abs=2e-9)
    start, end = model.autozero_window(table, 0)
    assert start == pytest.approx(2.5e-6, abs=2e-9)
    assert end == pytest.approx(3.5e-6 - 20e-9, abs=2e-9)


# ramp stimulus

def test_ramp_levels_span_full_scale():
    levels = model.ramp_levels(16)
    assert len(levels) == 32
    assert levels[0] == pytest.approx(-0.018)
    assert levels[-1] == pytest.approx(0.018)
    assert model.ramp_levels(4)[-1] == pytest.approx(0.075)


@pytest.mark.parametrize("gain", [16, 4])
def test_ramp_changes_only_inside_phi2(gain):
    for time, _ in model.ramp_changes(gain)[1:]:
        into = (time - 1.5e-6) % 2e-6
        assert 0.1e-6 < into < 0.9e-6


@pytest.mark.parametrize("gain", [16, 4])
def test_each_level_is_sampled_and_read_in_its_own_period(gain):
    changes = model.ramp_changes(gain)
    for step, read in enumerate(model.sample_times(gain)):
        sampled = read + 20e-9 - 1e-6 - 0.0005e-6
        in_effect = [level for time, level in changes if time <= sampled][-1]
        assert in_effect == pytest.approx(model.ramp_levels(gain)[step])
        assert read < model.RAMP_STOP


def test_pwl_splits_the_difference_with_its_sign():
    changes = [(0.0, -0.018), (6e-6, 0.01)]
    assert model.pwl(changes, 1) == "0 {vin_cm-0.009} 5.9990u {vin_cm-0.009} 6.0000u {vin_cm+0.005}"
    assert model.pwl(changes, -1) == "0 {vin_cm+0.009} 5.9990u {vin_cm+0.009} 6.0000u {vin_cm-0.005}"


# model samples and the comparison

def test_read_and_match_samples():
    samples = model.read_samples(CASES / "model_samples.txt")
    assert samples.shape == (4, 2)
    assert model.match_samples([4.4805e-6, 2.4805e-6], samples) == pytest.approx([0.31, 0.30])


def test_match_samples_needs_a_near_sample():
    samples = model.read_samples(CASES / "model_samples.txt")
    with pytest.raises(MeasureError):
        model.match_samples([3.4805e-6], samples)


@pytest.mark.parametrize("name", ["model_samples_garbled.txt", "model_samples_no_header.txt",
                                  "no_such_file.txt"])
def test_read_samples_rejects_bad_input(name):
    with pytest.raises(MeasureError):
        model.read_samples(CASES / name)


def test_worst_error_in_both_orders():
    assert model.worst_error({16: [0.001, -0.0015], 4: [0.0005]}) == (pytest.approx(0.0015), 16)
    assert model.worst_error({16: [0.0005], 4: [0.001, -0.0015]}) == (pytest.approx(0.0015), 4)


@pytest.mark.parametrize("errors", [{}, {16: [0.001], 4: []}])
def test_worst_error_needs_every_range(errors):
    with pytest.raises(MeasureError):
        model.worst_error(errors)
