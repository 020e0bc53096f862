import numpy as np
import pytest

from measure import offset, wholecircuit
from measure.waveform import MeasureError

VDD = 1.2
PERIOD = 2e-6
FIRST_EDGE = 0.5e-6


def clocked_table(phases, out_of_phase, extra=None, step=10e-9):
    """A record with CLK and OUT, where OUT holds out_of_phase(k) through amplify phase k."""
    stop = FIRST_EDGE + PERIOD * (phases + 1) + 0.1e-6
    time = np.arange(0, stop, step)
    position = (time - FIRST_EDGE) % PERIOD
    clock = np.where((time >= FIRST_EDGE) & (position < PERIOD / 2), VDD, 0.0)
    phase = np.floor((time - FIRST_EDGE - PERIOD / 2) / PERIOD).astype(int)
    out = np.array([out_of_phase(k) for k in phase])
    table = {"time": time, "v(clk)": clock, "v(out)": out, "v(vcm)": np.full(time.size, 0.6)}
    for name, value in (extra or {}).items():
        table[name] = np.full(time.size, value)
    return table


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


@pytest.mark.parametrize("phase", [100, 115])
def test_system_counts_one_bad_phase_at_either_end(phase):
    table = system_table(error_at=phase, error=0.010)
    figures = wholecircuit.system_figures(table, report=lambda line: None)
    assert figures["misses"] == 1
    assert figures["worst_error_mv"] == pytest.approx(10.0, rel=1e-6)


def test_system_error_inside_window_is_not_a_miss():
    # phase 100 is at gain 16 and +15 mV, so its window is 9.8 mV
    table = system_table(error_at=100, error=0.0050)
    assert wholecircuit.system_figures(table, report=lambda line: None)["misses"] == 0


def test_system_needs_finished_calibration():
    table = system_table()
    table["v(cal_done)"] = np.zeros(table["time"].size)
    with pytest.raises(MeasureError):
        wholecircuit.system_figures(table, report=lambda line: None)


def test_system_needs_every_phase():
    table = system_table()
    keep = table["time"] < 200e-6
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(MeasureError):
        wholecircuit.system_figures(short, report=lambda line: None)


# start-up

DESIGN = {"idd": (150e-6, 260e-6), "vx": (0.70, 0.90)}


def startup_table(ramp, idd, vx, out_of_phase):
    phases = int((ramp + 23e-6) / PERIOD)
    table = clocked_table(phases, out_of_phase)
    table["i(vdd)"] = np.full(table["time"].size, -idd)
    table["v(xdut.xafe.vx)"] = np.full(table["time"].size, vx)
    return table


def good_output(k):
    return 0.6 + 16 * 0.010


def startup_tables(**overrides):
    tables = {
        "ramp1": startup_table(1e-6, 200e-6, 0.8, good_output),
        "ramp10": startup_table(10e-6, 200e-6, 0.8, good_output),
    }
    tables.update(overrides)
    return tables


def test_startup_good_circuit_has_no_failure():
    assert wholecircuit.startup_failures(startup_tables(), DESIGN, report=lambda line: None) == 0


def test_startup_dead_branch_in_a_stable_wrong_state_fails():
    dead = lambda k: 0.8
    tables = startup_tables(ramp1=startup_table(1e-6, 0.0, 0.0, dead))
    assert wholecircuit.startup_failures(tables, DESIGN, report=lambda line: None) == 4


@pytest.mark.parametrize("name, ramp", [("ramp1", 1e-6), ("ramp10", 10e-6)])
def test_startup_slow_output_fails_on_either_ramp(name, ramp):
    drifting = lambda k: 0.76 + 0.002 * max(0, 12 - k)
    tables = startup_tables(**{name: startup_table(ramp, 200e-6, 0.8, drifting)})
    assert wholecircuit.startup_failures(tables, DESIGN, report=lambda line: None) >= 1


def test_startup_low_current_after_ramp_fails():
    tables = startup_tables(ramp10=startup_table(10e-6, 140e-6, 0.8, good_output))
    assert wholecircuit.startup_failures(tables, DESIGN, report=lambda line: None) == 1


# offset bench helpers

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


# search codes, from the trial code and the latch at each decision edge

SEARCH_TRIALS = [32, 48, 40, 36, 34, 35, 32, 48, 56, 52, 50, 49]
SEARCH_LATCH = [1, 0, 0, 0, 1, 1, 0, 0, 1, 1, 1, 1]


def search_table(trials, latch, settle=4):
    """Decisions on the falling edges after settle idle periods; CAL_DONE rises on the last."""
    periods = settle + len(trials) + 2
    table = clocked_table(periods, lambda k: 0.6)
    time = table["time"]
    falls = FIRST_EDGE + PERIOD / 2 + PERIOD * np.arange(periods + 1)
    trial = np.full(time.size, 32)
    q = np.zeros(time.size)
    for index, (code, decision) in enumerate(zip(trials, latch)):
        edge = falls[settle + index]
        inside = (time > edge - PERIOD) & (time <= edge)
        trial[inside] = code
        q[inside] = VDD * decision
    table["v(cal_done)"] = np.where(time > falls[settle + len(trials) - 1], VDD, 0.0)
    table["v(xdut.q)"] = q
    for bit in range(6):
        table[f"v(xdut.t{bit})"] = VDD * ((trial >> bit) & 1)
    return table


def test_search_codes_read_both_searches():
    assert offset.search_codes(search_table(SEARCH_TRIALS, SEARCH_LATCH)) == [35, 48]


def test_second_search_inverts_the_latch():
    latch = SEARCH_LATCH[:11] + [0]
    assert offset.search_codes(search_table(SEARCH_TRIALS, latch)) == [35, 49]


def test_search_without_cal_done_fails():
    table = search_table(SEARCH_TRIALS, SEARCH_LATCH)
    table["v(cal_done)"] = np.zeros(table["time"].size)
    with pytest.raises(MeasureError):
        offset.search_codes(table)


def test_search_with_too_few_decisions_fails():
    with pytest.raises(MeasureError):
        offset.search_codes(search_table(SEARCH_TRIALS[:8], SEARCH_LATCH[:8], settle=0))
