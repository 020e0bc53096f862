import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model
from measure.waveform import MeasureError, read_table

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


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


# capacitor network and gain

def test_network_from_the_capacitor_run():
    terms = model.network(model.read_values(CASES / "model_caps.txt", model.CAPS_NAMES))
    expected = {"cs_ff": 3202, "csn_ff": 3202, "cb_ff": 1000, "cs_sample_ff": 3200, "csn_sample_ff": 3200,
                "cf16_ff": 200, "cyo16_ff": 0.5, "cx16_ff": 300, "cy16_ff": 480,
                "cf4_ff": 800, "cyo4_ff": 2, "cx4_ff": 400, "cy4_ff": 1190}
    assert terms == pytest.approx(expected)


def test_network_rejects_a_missing_value():
    with pytest.raises(MeasureError):
        model.read_values(CASES / "model_caps_missing.txt", model.CAPS_NAMES)


def test_network_rejects_a_reversed_current():
    with pytest.raises(MeasureError):
        model.network(model.read_values(CASES / "model_caps_flipped.txt", model.CAPS_NAMES))


def caps_control_lines():
    return model.caps_control().splitlines()


def test_caps_control_prints_every_value_once():
    lines = caps_control_lines()
    for name in model.CAPS_NAMES:
        assert sum(line.startswith(f"let {name} = ") for line in lines) == 1, name
    printed = [line for line in lines if line.startswith("print ")]
    assert printed[0].endswith("> caps.txt") and not printed[0].endswith(">> caps.txt")
    assert all(line.endswith(">> caps.txt") for line in printed[1:])
    assert sorted(word for line in printed for word in line.split()[1:-2]) == sorted(model.CAPS_NAMES)


def network_of(cs=3200.0, csn=3200.0, cb=500.0, cf=200.0, cyo=0.0, cx=0.0, cy=200.0, sample=3200.0):
    return {"cs_ff": cs, "csn_ff": csn, "cb_ff": cb, "cs_sample_ff": sample, "csn_sample_ff": sample,
            "cf16_ff": cf, "cyo16_ff": cyo, "cx16_ff": cx, "cy16_ff": cy,
            "cf4_ff": 4 * cf, "cyo4_ff": cyo, "cx4_ff": cx, "cy4_ff": 4 * cy}


def test_matched_networks_give_the_capacitor_ratio():
    # Cfy matches Cf and nothing else loads X or Y, so each half gives Cs / 2Cf
    assert model.ideal_gain(network_of(), 16) == pytest.approx(16.0)
    assert model.ideal_gain(network_of(), 4) == pytest.approx(4.0)


@pytest.mark.parametrize("cx, cy, expected", [(0.0, 400.0, 12.0), (200.0, 200.0, 24.0)])
def test_gain_follows_the_x_and_y_networks(cx, cy, expected):
    # With no plate anchor b = u, Y gives u = Cs / 2Cy and X then G = Cs/2Cf (1 + (Cf + Cx) / Cy):
    # more on Y lowers the gain, more on X raises it
    assert model.ideal_gain(network_of(cb=0.0, cx=cx, cy=cy), 16) == pytest.approx(expected)


def test_gain_with_y_coupled_to_out():
    # as the matched case with 2 fF from Y to OUT and no anchor: Cs (1 + c / 2S) / (Cf - c (1 - Cf / S)),
    # S = Cf + Cx = Cy = 400 fF
    expected = 3200 * (1 + 2 / 800) / (200 - 2 * (1 - 200 / 400))
    assert model.ideal_gain(network_of(cb=0.0, cx=200.0, cy=400.0, cyo=2.0), 16) == pytest.approx(expected)


def test_gain_scales_with_the_sampled_charge():
    terms = network_of(cx=35.0, cy=180.0, cyo=1.0)
    reference = model.ideal_gain(terms, 16)
    terms.update(cs_sample_ff=0.99 * 3200, csn_sample_ff=0.99 * 3200)
    assert model.ideal_gain(terms, 16) == pytest.approx(0.99 * reference)


def test_loop_factor():
    # 1 / (beta A0) with beta = 1 / 20 and A0 = 2000 is 1 %
    assert model.loop_factor(2000.0, 0.05) == pytest.approx(1 / 1.01)
    assert model.loop_factor(1e12, 0.17) == pytest.approx(1.0)


@pytest.mark.parametrize("a0, beta", [(2000.0, 0.0), (2000.0, 1.0), (2000.0, -0.05), (0.0, 0.05)])
def test_loop_factor_rejects_impossible_values(a0, beta):
    with pytest.raises(MeasureError):
        model.loop_factor(a0, beta)


# the model itself

def plusargs_of_the_model():
    text = (ROOT / "model" / "cutazi.sv").read_text()
    return set(re.findall(r'\$value\$plusargs\("(\w+)=%f"', text))


def test_bench_sets_every_plusarg_of_the_model():
    assert plusargs_of_the_model() == set(model.MODEL_PARAMETERS) | {"step_ns"}


def run_ramp(tmp_path, parameters, levels, gain16=1, code=12):
    vvp = tmp_path / "ramp_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model" / "cutazi.sv"),
                    str(ROOT / "model" / "ramp_tb.sv")], check=True)
    ramp = tmp_path / "levels.txt"
    ramp.write_text("".join(f"{time:.3f} {0.6 + level / 2:.9f} {0.6 - level / 2:.9f}\n" for time, level in levels))
    samples = tmp_path / "samples.txt"
    arguments = [f"+{key}={value:.9g}" for key, value in parameters.items()]
    arguments += [f"+ramp={ramp}", f"+samples={samples}", "+stop_ns=8600", f"+code={code}", f"+g16={gain16}"]
    subprocess.run(["vvp", "-n", str(vvp)] + arguments, check=True, capture_output=True)
    return model.read_samples(samples)


@pytest.mark.parametrize("gain16, gain", [(1, 16), (0, 4)])
def test_model_output_of_a_known_network(tmp_path, gain16, gain):
    # Cf + Cx twice Cy without an anchor gives 3 Cs / 2Cf: 24 at gain 16 and 6 at gain 4
    parameters = {key: value for key, value in network_of(cb=1e-9, cx=200.0, cy=200.0).items()}
    parameters.update(cx4_ff=800.0, cy4_ff=800.0)
    parameters.update(a0=1e12, beta16=0.05, beta4=0.2, vos16_uv=100.0, vos4_uv=-50.0, vtrim_uv=-30.0)
    samples = run_ramp(tmp_path, parameters, [(0.0, 0.01), (4000.0, -0.01)], gain16=gain16)
    ideal = 24.0 if gain == 16 else 6.0
    offset = 100e-6 if gain == 16 else -50e-6
    trim = -30e-6 * (12 - 32) / (0.05 if gain == 16 else 0.2)
    # phases read before 2.5, 4.5, 6.5 and 8.5 us sample the level of the phi1 before each
    assert model.match_samples([2.4805e-6, 4.4805e-6], samples) == pytest.approx(
        [0.6 + ideal * (0.01 + offset) + trim] * 2, abs=1e-6)
    assert model.match_samples([6.4805e-6, 8.4805e-6], samples) == pytest.approx(
        [0.6 + ideal * (-0.01 + offset) + trim] * 2, abs=1e-6)


def test_model_gain_matches_the_bench():
    terms = network_of(cx=404.8, cy=584.1, cyo=0.8, cb=1107.0)
    terms.update(cs_sample_ff=3219.7, csn_sample_ff=3219.5)
    # the bench's own equations against a direct solve of the three charge equations
    for gain in (16, 4):
        cf, cyo = terms[f"cf{gain}_ff"], terms[f"cyo{gain}_ff"]
        cx, cy = terms[f"cx{gain}_ff"], terms[f"cy{gain}_ff"]
        cs, csn, cb = terms["cs_ff"], terms["csn_ff"], terms["cb_ff"]
        kx, ky = terms["cs_sample_ff"], terms["csn_sample_ff"]
        matrix = np.array([[cs + cf + cx, -cs, -cf], [csn + cyo + cy, -csn, -cyo], [-(cs + csn), cs + csn + cb, 0]])
        charge = np.array([-kx / 2, ky / 2, (kx - ky) / 2])
        assert model.ideal_gain(terms, gain) == pytest.approx(np.linalg.solve(matrix, charge)[2])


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


def pole_record(tau, start, step=0.3, length=1.2e-6):
    """OUT from 0.6 V by `step` with one pole from `start`, on a 0.1 ns grid."""
    time = np.arange(0, start + length, 0.1e-9)
    out = 0.6 + step * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    return time, out, start


def test_step_comparison_of_two_poles():
    # 1 mV of 0.3 V is reached after tau ln 300, and two poles differ most at
    # t = ln(t1 / t2) t1 t2 / (t1 - t2)
    slow, fast = pole_record(80e-9, 100e-9), pole_record(50e-9, 300e-9)
    settle_slow, settle_fast, difference = model.step_comparison(slow, fast, 0.98e-6)
    assert settle_slow == pytest.approx(80e-9 * math.log(300), rel=1e-3)
    assert settle_fast == pytest.approx(50e-9 * math.log(300), rel=1e-3)
    peak = math.log(80 / 50) * 80e-9 * 50e-9 / 30e-9
    assert difference == pytest.approx(0.3 * (math.exp(-peak / 80e-9) - math.exp(-peak / 50e-9)), rel=1e-3)
    # the other order
    assert model.step_comparison(fast, slow, 0.98e-6) == pytest.approx((settle_fast, settle_slow, difference))


def test_step_comparison_needs_a_step():
    time = np.arange(0, 1.5e-6, 1e-9)
    flat = (time, np.full(time.size, 0.6), 100e-9)
    with pytest.raises(MeasureError):
        model.step_comparison(pole_record(80e-9, 100e-9), flat, 0.98e-6)
    with pytest.raises(MeasureError):
        model.step_comparison(flat, pole_record(80e-9, 100e-9), 0.98e-6)


def test_step_comparison_needs_a_settled_end():
    with pytest.raises(MeasureError):
        model.step_comparison(pole_record(400e-9, 100e-9), pole_record(80e-9, 100e-9), 0.98e-6)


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


def test_ramp_edges_and_the_phase_before():
    table = clock_record([0.01, 0.02, 0.03])
    edges = model.ramp_edges(table, "ramp", [2.4805e-6, 6.4805e-6])
    assert edges == pytest.approx([2.5e-6, 6.5e-6], abs=2e-9)
    assert model.last_phase(table, "ramp", edges[1]) == pytest.approx(5.5e-6, abs=2e-9)


def test_ramp_edges_need_an_edge_near_each_reading():
    with pytest.raises(MeasureError):
        model.ramp_edges(clock_record([0.01, 0.02]), "ramp", [2.4805e-6, 3.4805e-6])


def test_last_phase_needs_its_falling_edge():
    with pytest.raises(MeasureError):
        model.last_phase(clock_record([0.01]), "ramp", 0.6e-6)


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
