import math
from pathlib import Path

import numpy as np
import pytest

from measure import loop, post, system
from measure.waveform import (MeasureError, falling_edges, read_table, rising_edges,
                              sample, settling_time)

CASES = Path(__file__).parent / "cases"


# tables

def test_read_table_columns():
    table = read_table(CASES / "wave_ok.txt")
    assert list(table) == ["time", "v(out)", "v(clk)"]
    assert table["v(out)"][1] == pytest.approx(0.5)
    assert table["time"][2] == pytest.approx(2e-9)


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_short_row.txt", "missing.txt"])
def test_read_table_rejects_bad_input(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name)


# sampling and edges

def test_sample_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 6.0])
    assert sample(time, value, [0.5, 1.5]) == pytest.approx([1.0, 4.0])


def test_sample_outside_record_fails():
    with pytest.raises(MeasureError):
        sample([0.0, 1.0], [0.0, 1.0], 1.5)


def test_edges_are_not_swapped():
    time = np.linspace(0, 4e-6, 4001)
    index = np.arange(time.size)
    clock = np.where((index % 2000) < 1000, 1.2, 0.0)
    clock[index % 2000 == 0] = 0.0
    rise = rising_edges(time, clock, 0.6)
    fall = falling_edges(time, clock, 0.6)
    assert rise[0] == pytest.approx(0.0005e-6, abs=1e-9)
    assert rise[1] == pytest.approx(2.0005e-6, abs=1e-9)
    assert fall[0] == pytest.approx(0.9995e-6, abs=1e-9)
    assert len(rise) == 2 and len(fall) == 2


# settling

@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_settling_of_exponential(direction):
    tau, end, band = 50e-9, 800e-9, 1e-3
    time = np.linspace(0, end, 80001)
    value = 0.8 - direction * 0.49 * (1 - np.exp(-time / tau))
    expected = -tau * math.log(band / 0.49 + math.exp(-end / tau))
    assert settling_time(time, value, 0.0, end, band) == pytest.approx(expected, rel=2e-3)


def test_settling_counts_late_ringing():
    time = np.linspace(0, 1e-6, 10001)
    value = np.where(time < 0.1e-6, 0.0, 1.0)
    value = value + np.where((time > 0.6e-6) & (time < 0.61e-6), 5e-3, 0.0)
    assert settling_time(time, value, 0.0, 1e-6, 1e-3) == pytest.approx(0.61e-6, abs=2e-10)


def test_settling_window_must_not_be_empty():
    with pytest.raises(MeasureError):
        settling_time([0.0, 1.0], [0.0, 1.0], 0.5, 0.5, 1e-3)


# loop

def _two_pole(frequency, a0, p1, p2):
    s = 1j * frequency
    return a0 / ((1 + s / p1) * (1 + s / p2))


def _crossing(a0, p1, p2):
    low, high = p1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(_two_pole(middle, a0, p1, p2)) > 1:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("p2", [2e7, 5e7])
def test_phase_margin_two_pole(p2):
    a0, p1 = 3000.0, 1e4
    frequency = np.logspace(2, 10, 1601)
    margin, crossing = loop.phase_margin(frequency, _two_pole(frequency, a0, p1, p2))
    fc = _crossing(a0, p1, p2)
    expected = 180 - math.degrees(math.atan(fc / p1)) - math.degrees(math.atan(fc / p2))
    assert crossing == pytest.approx(fc, rel=5e-3)
    assert margin == pytest.approx(expected, abs=0.2)


def test_phase_margin_single_pole_is_ninety():
    frequency = np.logspace(2, 10, 801)
    margin, _ = loop.phase_margin(frequency, _two_pole(frequency, 1e4, 1e3, 1e15))
    assert margin == pytest.approx(90, abs=0.5)


def test_phase_margin_needs_positive_gain():
    frequency = np.logspace(2, 10, 801)
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, -_two_pole(frequency, 1e4, 1e3, 1e7))


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(2, 4, 81)
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, _two_pole(frequency, 1e4, 1e9, 1e10))


@pytest.mark.parametrize("p1", [2e4, 4e4])
def test_slow_pole_of_two_pole_gain(p1):
    frequency = np.logspace(1, 10, 1801)
    found = loop.slow_pole(frequency, _two_pole(frequency, 100.0, p1, 5e7))
    assert found == pytest.approx(p1, rel=0.01)


def test_slow_pole_is_not_the_crossing():
    frequency = np.logspace(1, 10, 1801)
    gain = _two_pole(frequency, 1000.0, 2e4, 1e9)
    _, crossing = loop.phase_margin(frequency, gain)
    assert loop.slow_pole(frequency, gain) == pytest.approx(2e4, rel=0.01)
    assert crossing > 100 * loop.slow_pole(frequency, gain)


def test_slow_pole_needs_a_fall():
    frequency = np.logspace(1, 3, 41)
    with pytest.raises(MeasureError):
        loop.slow_pole(frequency, _two_pole(frequency, 100.0, 1e6, 1e8))


def test_slow_pole_needs_increasing_frequency():
    frequency = np.logspace(1, 10, 181)[::-1]
    with pytest.raises(MeasureError):
        loop.slow_pole(frequency, _two_pole(frequency, 100.0, 2e4, 5e7))


def test_rz_gm6_is_gm_over_gds():
    assert loop.rz_gm6(1.4e-3, 3.5e-4) == pytest.approx(4.0)
    assert loop.rz_gm6(3.5e-4, 1.4e-3) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        loop.rz_gm6(1.4e-3, 0.0)


def test_read_values_of_ngspice_print(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("gm6 = 1.387819e-03\ngds_z = 3.251755e-04\n")
    values = loop.read_values(path, ("gm6", "gds_z"))
    assert values == {"gm6": pytest.approx(1.387819e-3), "gds_z": pytest.approx(3.251755e-4)}


@pytest.mark.parametrize("text", ["gm6 = 1.4e-3\n", "gm6 = 1.4e-3\ngds_z = abc\n",
                                  "gm6 1.4e-3\ngds_z = 3e-4\n", "gm6 = 1.4e-3\ngds_z = nan\n"])
def test_read_values_rejects_bad_input(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        loop.read_values(path, ("gm6", "gds_z"))


def test_read_values_needs_the_file(tmp_path):
    with pytest.raises(MeasureError):
        loop.read_values(tmp_path / "absent.txt", ("gm6",))


# whole circuit

def test_window_at_gain_16():
    assert system.window(16, 0.018) == pytest.approx(0.02 * 0.288 + 16 * 250e-6 + 1e-3)


def test_misses_counts_only_outliers():
    gains = [16, 16, 4, 4]
    vins = [0.018, -0.018, 0.075, -0.075]
    ideal = [0.6 + g * v for g, v in zip(gains, vins)]
    outputs = list(ideal)
    outputs[1] += 0.012
    outputs[2] -= 0.003
    count, _, allowed = system.misses(outputs, 0.6, gains, vins)
    assert count == 1
    assert allowed[1] == pytest.approx(0.010760)


def test_misses_in_both_orders():
    forward = system.misses([0.888, 0.6], 0.6, [16, 16], [0.018, 0.0])[0]
    backward = system.misses([0.6, 0.888], 0.6, [16, 16], [0.0, 0.018])[0]
    assert forward == backward == 0
    assert system.misses([0.6, 0.888], 0.6, [16, 16], [0.018, 0.0])[0] == 2


def test_misses_rejects_mismatched_lengths():
    with pytest.raises(MeasureError):
        system.misses([0.6], 0.6, [16, 16], [0.0, 0.0])


def _probe_runs(gain, zo, zl):
    """Probe readings for a driver -gain*v(fb) behind zo, loaded by zl at fb."""
    results = []
    for injected_voltage, injected_current in ((1.0, 0.0), (0.0, 1.0)):
        # unknowns v_fb, v_out, i; equations: v_fb - v_out = Vi,
        # Ii = v_fb / zl + i, i = (v_out + gain v_fb) / zo
        matrix = np.array([[1, -1, 0],
                           [1 / zl, 0, 1],
                           [gain / zo, 1 / zo, -1]], dtype=complex)
        rhs = np.array([injected_voltage, injected_current, 0], dtype=complex)
        v_fb, _, current = np.linalg.solve(matrix, rhs)
        results.append((v_fb, current))
    return results


@pytest.mark.parametrize("zo, zl", [(1e3 + 200j, 5e3 - 3e3j), (5e3 - 3e3j, 1e3 + 200j)])
def test_tian_matches_return_ratio(zo, zl):
    gain = 300 * np.exp(-1j * 1.2)
    voltage_run, current_run = _probe_runs(gain, zo, zl)
    expected = gain * zl / (zl + zo)
    assert loop.tian_loop_gain(voltage_run, current_run) == pytest.approx(expected, rel=1e-9)


def test_tian_is_not_the_voltage_ratio_alone():
    gain, zo, zl = 300.0, 5e3, 1e3
    voltage_run, current_run = _probe_runs(gain, zo, zl)
    exact = loop.tian_loop_gain(voltage_run, current_run)
    assert abs(exact) == pytest.approx(50.0, rel=1e-9)


# range_edge: g16 falls after the CLK edge at 4.5 us, the one at 2.5 us changes nothing
RANGE_VDD = 1.2
RANGE_EDGES = {"clock": 4.5e-6, "before": 2.5e-6}


def range_time():
    pieces = [np.linspace(0, 10e-6, 1001)]
    for edge in RANGE_EDGES.values():
        pieces.append(np.arange(edge - 30e-9, edge + 60e-9, 0.01e-9))
    return np.unique(np.concatenate(pieces))


def ramp(time, start_ns, end_ns, rising):
    """A line that moves between 0 and VDD from start to end after the CLK edge at 4.5 us."""
    edge = RANGE_EDGES["clock"]
    level = np.interp(time, [edge + start_ns * 1e-9, edge + end_ns * 1e-9], [0.0, 1.0])
    return (level if rising else 1 - level) * RANGE_VDD


def range_table(join_start_ns=1.7, out_step=1e-3):
    time = range_time()
    clk = np.zeros_like(time)
    for edge in RANGE_EDGES.values():
        clk = np.maximum(clk, np.interp(time, [edge - 0.5e-9, edge + 0.5e-9, edge + 1e-6, edge + 1.001e-6],
                                        [0.0, RANGE_VDD, RANGE_VDD, 0.0], left=0.0, right=0.0))
    phi2 = np.full_like(time, RANGE_VDD)
    for edge in RANGE_EDGES.values():
        phi2 = np.where((time > edge + 0.4e-9) & (time < edge + 0.5e-6),
                        np.interp(time, [edge + 0.4e-9, edge + 0.6e-9], [RANGE_VDD, 0.0]), phi2)
    clock = RANGE_EDGES["clock"]
    out = 0.6 + np.where((time > clock - 10e-9) & (time < clock + 0.5e-6), out_step, 0.0)
    return {"time": time, "v(clk)": clk, "v(out)": out,
            "v(xdut.g16)": ramp(time, 1.0, 1.1, rising=False),
            "v(xdut.xafe.phi2)": phi2,
            "v(xdut.xafe.phi1)": ramp(time, 1.25, 1.35, rising=True),
            "v(xdut.xafe.rhold)": ramp(time, 1.45, 1.55, rising=False),
            "v(xdut.xafe.rholdb)": ramp(time, 1.5, 1.6, rising=True),
            "v(xdut.xafe.rjoin)": ramp(time, join_start_ns, join_start_ns + 0.1, rising=True),
            "v(xdut.xafe.rjoinb)": ramp(time, join_start_ns + 0.05, join_start_ns + 0.15, rising=False)}


def test_range_edge_order_and_gaps():
    figures = post.range_edge_figures(range_table())
    assert figures["g16_after_clk_ns"] == pytest.approx(1.05, abs=1e-3)
    assert figures["phi2_low_after_clk_ns"] == pytest.approx(0.58, abs=1e-3)
    assert figures["range_move_after_clk_ns"] == pytest.approx(1.46, abs=1e-3)
    assert figures["range_after_phi2_low_ns"] == pytest.approx(0.88, abs=1e-3)
    assert figures["break_before_make_ns"] == pytest.approx(0.12, abs=1e-3)
    assert figures["out_move_uv"] == pytest.approx(1000, rel=1e-6)
    assert figures["out_move_phase_before_uv"] == pytest.approx(0, abs=1e-6)


def test_range_edge_make_before_break_is_negative():
    figures = post.range_edge_figures(range_table(join_start_ns=1.5))
    assert figures["break_before_make_ns"] == pytest.approx(-0.08, abs=1e-3)


def test_range_edge_needs_g16_to_fall():
    table = range_table()
    table["v(xdut.g16)"] = np.full_like(table["time"], RANGE_VDD)
    with pytest.raises(MeasureError):
        post.range_edge_figures(table)


def test_range_edge_needs_every_line_to_move():
    table = range_table()
    table["v(xdut.xafe.rjoin)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        post.range_edge_figures(table)


# core_loop: the two probe runs of a two-pole loop, read back through the post's tables
def _core_loop_tables(a0=3000.0, p1=1e4, p2=3e7, zo=1e3, zl=1e9):
    frequency = np.logspace(1, 10, 181)
    columns = {"voltage": {"frequency": frequency}, "current": {"frequency": frequency}}
    for name in ("re_v", "im_v", "re_i", "im_i"):
        for table in columns.values():
            table[name] = np.zeros_like(frequency)
    for index, f in enumerate(frequency):
        runs = _probe_runs(_two_pole(f, a0, p1, p2), zo, zl)
        for table, (v_fb, current) in zip(columns.values(), runs):
            table["re_v"][index], table["im_v"][index] = v_fb.real, v_fb.imag
            table["re_i"][index], table["im_i"][index] = current.real, current.imag
    return columns["voltage"], columns["current"]


@pytest.mark.parametrize("p2", [2e7, 5e7])
def test_core_loop_two_pole(p2):
    a0, p1 = 3000.0, 1e4
    figures = post.core_loop_figures(*_core_loop_tables(a0=a0, p1=p1, p2=p2))
    fc = _crossing(a0, p1, p2)
    expected = 180 - math.degrees(math.atan(fc / p1)) - math.degrees(math.atan(fc / p2))
    assert figures["pm_az_deg"] == pytest.approx(expected, abs=0.3)
    assert figures["ugf_az_mhz"] == pytest.approx(fc / 1e6, rel=5e-3)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(a0), abs=0.05)


def test_core_loop_runs_in_the_wrong_order():
    # swapped runs give a loop gain below 1 at 10 Hz, which must not pass as a margin
    voltage_table, current_table = _core_loop_tables()
    with pytest.raises(MeasureError):
        post.core_loop_figures(current_table, voltage_table)


def test_core_loop_needs_matching_sweeps():
    voltage_table, current_table = _core_loop_tables()
    current_table = dict(current_table, frequency=current_table["frequency"] * 1.01)
    with pytest.raises(MeasureError):
        post.core_loop_figures(voltage_table, current_table)


# loop: both auto-zero settings and both amplify ranges, each a two-pole loop of its own
def _loop_tables(p2_of):
    return {name: _core_loop_tables(p2=p2_of[name]) for name in post.LOOP_CONFIGURATIONS}


def _two_pole_margin(p2, a0=3000.0, p1=1e4):
    fc = _crossing(a0, p1, p2)
    return 180 - math.degrees(math.atan(fc / p1)) - math.degrees(math.atan(fc / p2))


@pytest.mark.parametrize("slow", ["az", "az_g4"])
def test_loop_auto_zero_margin_is_the_worse_setting(slow):
    # the gain-16 and gain-4 auto-zero loops differ, and the worse sets pm_az_deg in either order
    p2_of = {"az": 5e7, "az_g4": 5e7, "amplify_g16": 5e7, "amplify_g4": 5e7}
    p2_of[slow] = 1.5e7
    figures = post.loop_figures(_loop_tables(p2_of))
    assert figures["pm_az_deg"] == pytest.approx(_two_pole_margin(1.5e7), abs=0.3)
    assert _two_pole_margin(5e7) - figures["pm_az_deg"] > 20
    other = "pm_az_g4_deg" if slow == "az" else "pm_az_g16_deg"
    assert figures[other] == pytest.approx(_two_pole_margin(5e7), abs=0.3)
    assert figures["pm_amplify_deg"] == pytest.approx(_two_pole_margin(5e7), abs=0.3)


def test_loop_needs_the_gain_4_auto_zero_run():
    tables = _loop_tables(dict.fromkeys(post.LOOP_CONFIGURATIONS, 5e7))
    del tables["az_g4"]
    with pytest.raises(MeasureError):
        post.loop_figures(tables)


# dac_loop: diff with a transconductor back from gref, a follower from diff to gref
DAC_MODEL = {"gm_r": 10e-6, "g_d": 1e-8, "c_d": 2e-12, "gm_f": 50e-6, "g_l": 1e-6, "c_g": 4e-12}


def dac_model(frequency, c_d=DAC_MODEL["c_d"]):
    m = DAC_MODEL
    s = 2j * np.pi * frequency
    y11, y12 = m["g_d"] + s * c_d, m["gm_r"] * np.ones_like(s)
    y21, y22 = -m["gm_f"] * np.ones_like(s), m["gm_f"] + m["g_l"] + s * m["c_g"]
    expected = m["gm_r"] * m["gm_f"] / ((m["g_d"] + s * c_d) * (m["gm_f"] + m["g_l"] + s * m["c_g"]))
    admittance = np.stack([np.stack([y11, y12], -1), np.stack([y21, y22], -1)], -2)
    return np.linalg.inv(admittance), expected


def dac_runs(impedance, frequency):
    def run(column):
        return {"frequency": frequency, "re_d": impedance[:, 0, column].real, "im_d": impedance[:, 0, column].imag,
                "re_g": impedance[:, 1, column].real, "im_g": impedance[:, 1, column].imag}
    return run(0), run(1)


def test_two_node_return_ratio_of_the_model():
    frequency = np.logspace(1, 10, 181)
    impedance, expected = dac_model(frequency)
    gain = loop.two_node_return_ratio(impedance[:, 0, 0], impedance[:, 0, 1], impedance[:, 1, 0], impedance[:, 1, 1])
    assert np.allclose(gain, expected, rtol=1e-6)
    assert gain[0].real == pytest.approx(980.4, rel=1e-3)


@pytest.mark.parametrize("c_d", [2e-12, 0.5e-12])
def test_dac_loop_margin_of_the_model(c_d):
    frequency = np.logspace(1, 10, 361)
    impedance, expected = dac_model(frequency, c_d)
    figures = post.dac_loop_figures(*dac_runs(impedance, frequency))
    # two poles: the crossing where |T| = 1, and 90 degrees less the second pole's phase there
    m = DAC_MODEL
    p2 = (m["gm_f"] + m["g_l"]) / m["c_g"]
    k = m["gm_r"] * m["gm_f"] / (c_d * (m["gm_f"] + m["g_l"]))
    w = np.sqrt((-p2**2 + np.sqrt(p2**4 + 4 * k**2 * p2**2)) / 2)
    assert figures["ugf_mhz"] == pytest.approx(w / 2 / np.pi / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(90 - np.degrees(np.arctan(w / p2)), abs=0.2)


def test_dac_loop_margin_falls_with_less_compensation():
    frequency = np.logspace(1, 10, 361)
    strong = post.dac_loop_figures(*dac_runs(dac_model(frequency, 2e-12)[0], frequency))
    weak = post.dac_loop_figures(*dac_runs(dac_model(frequency, 0.5e-12)[0], frequency))
    assert strong["pm_deg"] > 60 > weak["pm_deg"]


def test_dac_loop_runs_swapped_fail():
    frequency = np.logspace(1, 10, 181)
    diff_run, gref_run = dac_runs(dac_model(frequency)[0], frequency)
    with pytest.raises(MeasureError):
        post.dac_loop_figures(gref_run, diff_run)


def test_dac_loop_runs_must_share_frequencies():
    frequency = np.logspace(1, 10, 181)
    diff_run, gref_run = dac_runs(dac_model(frequency)[0], frequency)
    gref_run["frequency"] = gref_run["frequency"] * 1.01
    with pytest.raises(MeasureError):
        post.dac_loop_figures(diff_run, gref_run)


# phase lines at the operating point of the AC benches
def phase_print(phase1, gain16, vdd=1.08, swap=None):
    levels = {name: level(phase1, gain16) * vdd for name, level in post.PHASE_LINES.items()}
    if swap:
        levels[swap] = vdd - levels[swap]
    lines = [f"v(vdd) = {vdd}"] + [f"{name} = {value + 1e-8:.10e}" for name, value in levels.items()]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("state", list(post.LOOP_STATES.values()))
def test_phase_lines_in_their_state(tmp_path, state):
    path = tmp_path / "phases.txt"
    path.write_text(phase_print(*state))
    post.read_phase_lines(path, *state)


@pytest.mark.parametrize("swap", ["v(xafe.phi1)", "v(xafe.phi2)", "v(xafe.rjoin)", "v(xafe.rhold)"])
def test_phase_lines_one_line_wrong(tmp_path, swap):
    path = tmp_path / "phases.txt"
    path.write_text(phase_print(0, 0, swap=swap))
    with pytest.raises(MeasureError):
        post.read_phase_lines(path, 0, 0)


def test_phase_lines_of_the_other_phase_fail(tmp_path):
    path = tmp_path / "phases.txt"
    path.write_text(phase_print(1, 1))
    with pytest.raises(MeasureError):
        post.read_phase_lines(path, 0, 1)
    with pytest.raises(MeasureError):
        post.read_phase_lines(path, 1, 0)


@pytest.mark.parametrize("text", ["", "v(vdd) = 1.2\n", "v(vdd) = nan\nv(xafe.phi1) = 1\n"])
def test_phase_lines_incomplete_fail(tmp_path, text):
    path = tmp_path / "phases.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        post.read_phase_lines(path, 1, 1)


def test_dac_loop_needs_its_phase_lines(tmp_path, monkeypatch):
    frequency = np.logspace(1, 10, 181)
    diff_run, gref_run = dac_runs(dac_model(frequency)[0], frequency)
    for name, run in (("dac_loop_diff.txt", diff_run), ("dac_loop_gref.txt", gref_run)):
        columns = ["frequency", "re_d", "im_d", "re_g", "im_g"]
        rows = np.column_stack([run[column] for column in columns])
        np.savetxt(tmp_path / name, rows, header=" ".join(columns), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        post.main(["post", "dac_loop"])
    (tmp_path / "dac_loop_phases.txt").write_text(phase_print(0, 1))
    post.main(["post", "dac_loop"])


# crossings report
from measure import crossings


def test_crossings_parse_figures_and_errors():
    benches = crossings.parse_results((CASES / "crossings_results.txt").read_text())
    assert list(benches) == ["tgate_ron", "gain"]
    runs = benches["tgate_ron"]["runs"]
    assert runs["slow_cold"] == {"s5_ron_max": 4100, "s3_pole_mhz": 90.5}
    assert isinstance(runs["fs_low"], str) and "timestep too small" in runs["fs_low"]
    assert benches["gain"]["seconds"] == 50
    assert len(benches["gain"]["rows"]) == 2


def test_crossings_failures_are_listed():
    benches = crossings.parse_results((CASES / "crossings_results.txt").read_text())
    found = crossings.failures(benches)
    assert any("tgate_ron at fast_hot_low: s5_ron_max = 5200" in item for item in found)
    assert any("tgate_ron at fs_low:" in item and "timestep" in item for item in found)
    assert any("gain_error_g16_stretch, missed" in item for item in found)
    assert not any("slow_cold" in item for item in found)
    assert not any("gain at" in item for item in found)
    assert len(found) == 3


@pytest.mark.parametrize("value, least, greatest, out", [
    (4100, None, 5000, False), (5200, None, 5000, True), (0.0, 0, None, True), (0.04, 0, None, False),
    (-0.04, 0, None, True), (0.9, 0.9, None, False), (0.89, 0.9, None, True), (float("nan"), None, 5000, True)])
def test_crossings_budget_bounds(value, least, greatest, out):
    assert crossings.outside(value, least, greatest) is out


def test_crossings_missing_corner_is_a_failure():
    text = "== tgate_ron seconds=1\ntgate_ron slow_cold: s5_ron_max=100\n"
    found = crossings.failures(crossings.parse_results(text))
    assert "tgate_ron at fast_hot_low: no output" in found


def test_crossings_render_names_every_corner_and_failure():
    benches = crossings.parse_results((CASES / "crossings_results.txt").read_text())
    text = crossings.render(benches, "make crossings")
    assert text.startswith("..\n   Generated by measure/crossings.py")
    for corner in crossings.CORNER_NAMES:
        assert corner in text
    assert "tgate_ron at fs_low" in text
    assert "     - 5200" in text


def test_crossings_extracted_loop_runs_at_its_own_crossings():
    text = ("== loop_extracted seconds=40\n"
            "loop_extracted ss_cold_bcs_cm04: pm_az_deg=67.45, dc_gain_db=81.9\n"
            "row phase_margin_az_crossing, met on the schematic: 67.4 deg (at least 55) at ss_cold_bcs_cm04\n")
    benches = crossings.parse_results(text)
    found = crossings.failures(benches)
    assert found == ["loop_extracted at ss_cold_bcs_cm08: no output"]
    text = crossings.render(benches, "make crossings")
    assert "   * - ss_cold_bcs_cm08\n     - ss\n     - 1.08 V\n     - 0 C\n     - bcs\n     - 0.8 V" in text
    assert "     - 67.45" in text


@pytest.mark.parametrize("text", ["", "tgate_ron tt: s5_ron_max=1\n", "== tgate_ron seconds=1\nsomething else\n"])
def test_crossings_garbled_results_fail(text):
    with pytest.raises(MeasureError):
        crossings.parse_results(text)


def test_crossings_missing_results_fail(tmp_path):
    with pytest.raises(MeasureError):
        crossings.main(["crossings", str(tmp_path / "missing.txt"), str(tmp_path / "out.rst")])


def test_crossings_signoff_error_is_one_failure():
    text = "== caps_values seconds=0\nSIGNOFF ERROR: the deck of bench caps_values never uses {vdd}\n"
    found = crossings.failures(crossings.parse_results(text))
    assert found == ["caps_values: SIGNOFF ERROR: the deck of bench caps_values never uses {vdd}"]


def test_crossings_shortened_line_keeps_its_figures():
    text = "== clkgen_timing seconds=1\nclkgen_timing slow_cold: lead_e_ns=0.579, skew_1_fall_ps=4 and 4 more\n"
    benches = crossings.parse_results(text)
    assert benches["clkgen_timing"]["runs"]["slow_cold"] == {"lead_e_ns": 0.579, "skew_1_fall_ps": 4}
    assert benches["clkgen_timing"]["left_out"] == 4
    assert "all but the last 4 figures" in crossings.render(benches, "make crossings")
