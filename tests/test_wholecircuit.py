import numpy as np
import pytest

from measure import wholecircuit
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
