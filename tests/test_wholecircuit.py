import re
from pathlib import Path

import numpy as np
import pytest

from measure import wholecircuit
from measure.waveform import MeasureError, read_table
from records import FIRST_EDGE, PERIOD, VDD, clocked_table

def system_outputs(error_at=None, error=0.0):
    levels = {phase: (gain, vin) for phase, gain, vin in wholecircuit.system_schedule()}

    def out(k):
        if k not in levels:
            return 0.8
        gain, vin = levels[k]
        return 0.6 + gain * vin + (error if k == error_at else 0.0)
    return out


def system_table(**kwargs):
    extra = {"v(cal_done)": VDD, "v(cal_clip)": 0.0}
    extra.update({f"v(trim{bit})": VDD * ((37 >> bit) & 1) for bit in range(6)})
    last = wholecircuit.system_schedule()[-1][0]
    return clocked_table(last + 1, system_outputs(**kwargs), extra)


def test_system_ideal_circuit_has_no_miss():
    figures = wholecircuit.system_figures(system_table(), report=lambda line: None)
    assert figures["misses"] == 0
    assert figures["code"] == 37
    assert figures["worst_error_mv"] == pytest.approx(0.0, abs=1e-6)


FIRST = wholecircuit.SYSTEM_FIRST_PHASE
LAST = wholecircuit.system_schedule()[-1][0]


@pytest.mark.parametrize("phase", [FIRST, LAST])
def test_system_counts_one_bad_phase_at_either_end(phase):
    table = system_table(error_at=phase, error=0.010)
    figures = wholecircuit.system_figures(table, report=lambda line: None)
    assert figures["misses"] == 1
    assert figures["worst_error_mv"] == pytest.approx(10.0, rel=1e-6)


def test_system_error_inside_window_is_not_a_miss():
    # the first phase is at gain 16 and +15 mV, so its window is 9.8 mV
    table = system_table(error_at=FIRST, error=0.0050)
    assert wholecircuit.system_figures(table, report=lambda line: None)["misses"] == 0


def test_system_needs_finished_calibration():
    table = system_table()
    table["v(cal_done)"] = np.zeros(table["time"].size)
    with pytest.raises(MeasureError):
        wholecircuit.system_figures(table, report=lambda line: None)


def test_system_needs_every_phase():
    table = system_table()
    keep = table["time"] < FIRST_EDGE + PERIOD * LAST
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(MeasureError):
        wholecircuit.system_figures(short, report=lambda line: None)


# start-up

CASES = Path(__file__).parent / "cases"
BRANCHES = list(wholecircuit.STARTUP_COLUMNS)

# Operating points of the bias tree, OTA and DAC with one branch's feed device at half width and
# with it left out; for idd, the OTA's second-stage source xm7 at half width and left out. The Rz
# replica of one whole M6 finger moved vrz and added 3.3 uA to idd in each of these states.
HALF_FED_TT = {"idd": 176.8e-6, "vbn": 0.3237, "vbnc": 0.6073, "vbcn": 0.4419, "vbp": 0.7750,
               "vbpf": 0.7082, "vbpc": 0.5237, "vrz": 0.7096, "dac_unit": 3.12e-9}
DEAD_TT = {"idd": 131.6e-6, "vbn": 0.0046, "vbnc": 0.4193, "vbcn": 0.0055, "vbp": 1.1504,
           "vbpf": 1.1180, "vbpc": 1.0795, "vrz": 0.0000, "vx": 0.0, "dac_unit": 0.063e-9}
# the corner that leaves a half-fed branch closest to its range
HALF_FED_CLOSEST = {
    "idd": ("ss_hot", 171.2e-6), "vbn": ("ff_cold", 0.2910), "vbnc": ("ff_cold", 0.5523),
    "vbcn": ("ff_cold", 0.4020), "vbp": ("ff_cold", 0.9344), "vbpf": ("ff_cold", 0.8644),
    "vbpc": ("ff_cold", 0.6745), "vrz": ("ff_cold", 0.6499), "dac_unit": ("ss_hot", 2.73e-9),
}


def design_values(corner="tt"):
    index = wholecircuit.STARTUP_CORNERS.index(corner)
    return {name: values[index] for name, values in wholecircuit.STARTUP_DESIGN.items()}


def good_output(k):
    return 0.6 + 16 * 0.010


def startup_table(ramp, out_of_phase=good_output, corner="tt", **branches):
    phases = int((ramp + 23e-6) / PERIOD)
    table = clocked_table(phases, out_of_phase)
    values = design_values(corner)
    values.update(branches)
    for name, column in wholecircuit.STARTUP_COLUMNS.items():
        sign = -1.0 if name == "idd" else 1.0
        table[column] = np.full(table["time"].size, sign * values[name])
    return table


def startup_tables(corner="tt", **overrides):
    tables = {name: startup_table(ramp, corner=corner) for name, ramp in wholecircuit.STARTUP_RAMPS.items()}
    tables.update(overrides)
    return tables


def startup_count(tables, corner="tt", lines=None):
    report = (lambda line: None) if lines is None else lines.append
    return wholecircuit.startup_failures(tables, wholecircuit.startup_ranges(corner), report=report)


@pytest.mark.parametrize("corner", wholecircuit.STARTUP_CORNERS)
def test_startup_design_values_pass_at_every_corner(corner):
    tables = startup_tables(corner)
    assert wholecircuit.startup_figures(tables, corner, report=lambda line: None) == {"failures": 0}


def test_startup_report_gives_every_branch():
    lines = []
    startup_count(startup_tables(), lines=lines)
    branch_lines = [line for line in lines if "after the ramp" in line]
    assert len(branch_lines) == 2
    assert "vbcn 0.5251 V, vbp 0.7290 V, vbpf 0.6395 V" in branch_lines[0]
    assert "dac_unit 8.96 nA" in branch_lines[0]
    assert "idd 225.4 uA" in branch_lines[1]


HALF_FED_OR_DEAD = ([("tt", branch, value) for branch, value in HALF_FED_TT.items()]
                    + [("tt", branch, value) for branch, value in DEAD_TT.items()]
                    + [(corner, branch, value)
                       for branch, (corner, value) in HALF_FED_CLOSEST.items()])


@pytest.mark.parametrize("corner, branch, value", HALF_FED_OR_DEAD)
def test_startup_half_fed_or_dead_branch_fails_and_is_named(corner, branch, value):
    lines = []
    tables = startup_tables(corner, ramp10=startup_table(10e-6, corner=corner, **{branch: value}))
    assert startup_count(tables, corner, lines) == 1
    named = [line for line in lines if "outside its design range" in line]
    assert len(named) == 1
    assert named[0].startswith(f"ramp10: {branch} ")


@pytest.mark.parametrize("branch", BRANCHES)
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_startup_branch_off_by_a_factor_of_two_fails(branch, factor):
    value = design_values()[branch] * factor
    tables = startup_tables(ramp1=startup_table(1e-6, **{branch: value}))
    assert startup_count(tables) == 1


@pytest.mark.parametrize("corner", wholecircuit.STARTUP_CORNERS)
@pytest.mark.parametrize("branch", BRANCHES)
def test_startup_range_edges(corner, branch):
    low, high = wholecircuit.startup_ranges(corner)[branch]
    assert low < design_values(corner)[branch] < high
    inside = [low * 1.0001, high * 0.9999]
    outside = [low * 0.999, high * 1.001]
    for value in inside:
        tables = startup_tables(corner, ramp1=startup_table(1e-6, corner=corner, **{branch: value}))
        assert startup_count(tables, corner) == 0
    for value in outside:
        tables = startup_tables(corner, ramp1=startup_table(1e-6, corner=corner, **{branch: value}))
        assert startup_count(tables, corner) == 1


def test_startup_supply_current_is_read_as_drawn_from_vdd():
    table = startup_table(1e-6)
    table["i(vdd)"] = -table["i(vdd)"]
    assert startup_count(startup_tables(ramp1=table)) == 1


def test_startup_ranges_follow_the_corner():
    # vbpc sits 0.16 V lower at ss_hot than at tt, far outside either range
    tables = startup_tables("tt", ramp1=startup_table(1e-6, corner="ss_hot"))
    lines = []
    assert startup_count(tables, "tt", lines) >= 1
    assert any(line.startswith("ramp1: vbpc ") for line in lines)


@pytest.mark.parametrize("bad", ["ramp1", "ramp10"])
def test_startup_one_bad_ramp_in_either_order(bad):
    good = "ramp10" if bad == "ramp1" else "ramp1"
    ramps = wholecircuit.STARTUP_RAMPS
    tables = {bad: startup_table(ramps[bad], vrz=HALF_FED_TT["vrz"]),
              good: startup_table(ramps[good])}
    lines = []
    assert startup_count(tables, lines=lines) == 1
    assert [line for line in lines if "outside" in line] == [
        f"{bad}: vrz 0.7096 V outside its design range 0.7644 V to 0.8444 V"]


@pytest.mark.parametrize("fifth, tenth", [(0.7612, 0.7588), (0.7588, 0.7612)])
def test_startup_phases_that_differ_fail_in_either_order(fifth, tenth):
    first = int(np.searchsorted(FIRST_EDGE + PERIOD * np.arange(40), 1e-6 + 0.3e-6))
    levels = {first + 4: fifth, first + 9: tenth}
    table = startup_table(1e-6, lambda k: levels.get(k, good_output(k)))
    lines = []
    assert startup_count(startup_tables(ramp1=table), lines=lines) == 1
    assert any("differ by 2.400 mV" in line for line in lines)


def test_startup_check_reads_ten_us_after_each_ramp():
    # vbcn is dead only for the period that the ramp10 check averages, 20 to 22 us
    table = startup_table(10e-6)
    time = table["time"]
    table["v(xdut.xafe.vbcn)"] = np.where((time > 19.9e-6) & (time < 22.1e-6), 0.0055, 0.5251)
    assert startup_count(startup_tables(ramp10=table)) == 1
    table["v(xdut.xafe.vbcn)"] = np.where((time < 19.9e-6) | (time > 22.1e-6), 0.0055, 0.5251)
    assert startup_count(startup_tables(ramp10=table)) == 0


def test_startup_dead_branch_in_a_stable_wrong_state_fails():
    dead = startup_table(1e-6, lambda k: 0.8, **{branch: 0.0 for branch in BRANCHES})
    assert startup_count(startup_tables(ramp1=dead)) == len(BRANCHES) + 2


@pytest.mark.parametrize("name, ramp", [("ramp1", 1e-6), ("ramp10", 10e-6)])
def test_startup_slow_output_fails_on_either_ramp(name, ramp):
    drifting = lambda k: 0.76 + 0.002 * max(0, 12 - k)
    tables = startup_tables(**{name: startup_table(ramp, drifting)})
    assert startup_count(tables) >= 1


@pytest.mark.parametrize("branch", BRANCHES)
def test_startup_missing_column_fails_and_names_it(branch):
    table = startup_table(1e-6)
    column = wholecircuit.STARTUP_COLUMNS[branch]
    del table[column]
    with pytest.raises(MeasureError, match=re.escape(column)):
        startup_count(startup_tables(ramp1=table))


def test_startup_record_without_the_dac_column_fails():
    table = read_table(CASES / "startup_no_dac_unit.txt")
    with pytest.raises(MeasureError, match="dac_unit"):
        wholecircuit.branch_values(table, 11e-6)


def test_startup_missing_ramp_fails():
    tables = startup_tables()
    del tables["ramp10"]
    with pytest.raises(MeasureError):
        startup_count(tables)


def test_startup_record_ending_before_the_check_fails():
    table = startup_table(10e-6)
    keep = table["time"] < 21e-6
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(MeasureError):
        startup_count(startup_tables(ramp10=short))


def test_startup_corner_without_design_values_fails():
    with pytest.raises(MeasureError, match="fs_hot"):
        wholecircuit.startup_ranges("fs_hot")
