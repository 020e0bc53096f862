"""Figures of the whole-circuit benches: the system run and the supply-ramp starts."""

import numpy as np

from . import system
from .waveform import MeasureError, rising_edges, sample

SAMPLE_LEAD = 20e-9

# System bench schedule, as benches/system.sp drives it: amplify phase, gain, input. The short
# calibration raises CAL_DONE on falling edge 20, four phases before the first level.
SYSTEM_FIRST_PHASE = 24
SYSTEM_LEVELS = [(16, 0.015), (16, -0.015), (16, 0.006), (16, -0.002),
                 (4, 0.060), (4, -0.060), (4, 0.025), (4, -0.008)]
SYSTEM_PHASES_PER_LEVEL = 2


def system_schedule():
    schedule = []
    for level, (gain, vin) in enumerate(SYSTEM_LEVELS):
        for repeat in range(SYSTEM_PHASES_PER_LEVEL):
            schedule.append((SYSTEM_FIRST_PHASE + level * SYSTEM_PHASES_PER_LEVEL + repeat, gain, vin))
    return schedule


def phase_samples(table, phases, signal="v(out)"):
    vdd = float(np.max(table["v(clk)"]))
    ends = rising_edges(table["time"], table["v(clk)"], vdd / 2)
    phases = np.asarray(phases)
    if phases.max() + 1 >= len(ends):
        raise MeasureError(f"record holds {len(ends) - 1} amplify phases, {phases.max() + 1} needed")
    times = ends[phases + 1] - SAMPLE_LEAD
    return times, sample(table["time"], table[signal], times)


def system_figures(table, report=print):
    vdd = float(np.max(table["v(clk)"]))
    schedule = system_schedule()
    phases = [phase for phase, _, _ in schedule]
    gains = np.array([gain for _, gain, _ in schedule], dtype=float)
    vins = np.array([vin for _, _, vin in schedule])
    times, outputs = phase_samples(table, phases)
    _, vcm = phase_samples(table, phases, "v(vcm)")
    if sample(table["time"], table["v(cal_done)"], times[0])[0] < vdd / 2:
        raise MeasureError("calibration had not finished when the levels began")
    clipped = sample(table["time"], table["v(cal_clip)"], times[0])[0] > vdd / 2
    count, error, allowed = system.misses(outputs, vcm, gains, vins)
    for index, phase in enumerate(phases):
        verdict = "miss" if error[index] > allowed[index] else "ok"
        report(f"phase {phase} gain {gains[index]:.0f} vin {vins[index] * 1e3:+.3f} mV "
               f"out {outputs[index]:.5f} V error {error[index] * 1e3:.3f} mV "
               f"allowed {allowed[index] * 1e3:.3f} mV {verdict}")
    code = sum(int(sample(table["time"], table[f"v(trim{bit})"], times[0])[0] > vdd / 2) << bit
               for bit in range(6))
    return {"misses": count, "cal_clip": int(clipped), "code": code,
            "worst_error_mv": float(np.max(error)) * 1e3}


# Supply-ramp starts, as benches/startup.sp drives them.
STARTUP_RAMPS = {"ramp1": 1e-6, "ramp10": 10e-6}
STARTUP_RESET_DELAY = 0.3e-6
STARTUP_CHECK_DELAY = 10e-6
STARTUP_GAIN = 16
STARTUP_VIN = 0.010
# Offset before trim that the startup check allows, input-referred.
STARTUP_UNTRIMMED = 0.4e-3
BRANCH_FRACTION = 0.9


def average(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("averaging window holds too few points")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def branch_values(table, start):
    """Supply current and VX averaged over one clock period from start."""
    time = table["time"]
    stop = start + 2e-6
    if stop > time[-1]:
        raise MeasureError("record ends before the branch check")
    return {"idd": -average(time, table["i(vdd)"], start, stop),
            "vx": average(time, table["v(xdut.xafe.vx)"], start, stop)}


def startup_failures(tables, design, report=print):
    """Count ramps after which a branch or the output is not valid in time.

    design holds the ranges that the supply current and VX take for 10 uA of IBIAS in a
    working part, so a branch that never started fails even when it stays put.
    """
    failures = 0
    for name, ramp in STARTUP_RAMPS.items():
        table = tables[name]
        values = branch_values(table, ramp + STARTUP_CHECK_DELAY)
        report(f"{name}: supply current {values['idd'] * 1e6:.1f} uA, VX {values['vx']:.4f} V "
               f"{STARTUP_CHECK_DELAY * 1e6:g} us after the ramp")
        for branch, value in values.items():
            low, high = design[branch]
            if not low <= value <= high:
                report(f"{name}: {branch} {value:.4g} outside its design range {low:.4g} to {high:.4g}")
                failures += 1
        vdd = float(np.max(table["v(clk)"]))
        ends = rising_edges(table["time"], table["v(clk)"], vdd / 2)
        first = int(np.searchsorted(ends, ramp + STARTUP_RESET_DELAY))
        phases = [first + 4, first + 9]
        _, outputs = phase_samples(table, phases)
        _, vcm = phase_samples(table, phases, "v(vcm)")
        expected = vcm + STARTUP_GAIN * STARTUP_VIN
        allowed = system.window(STARTUP_GAIN, STARTUP_VIN) + STARTUP_GAIN * STARTUP_UNTRIMMED
        for phase, output, target in zip(("fifth", "tenth"), outputs, expected):
            report(f"{name}: {phase} phase {output:.4f} V, expected {target:.4f} V")
            if abs(output - target) > allowed:
                failures += 1
        if abs(outputs[0] - outputs[1]) > 1e-3:
            report(f"{name}: fifth and tenth phases differ by {abs(outputs[0] - outputs[1]) * 1e3:.3f} mV")
            failures += 1
    return failures


# Ranges of a working part with 10 uA of IBIAS (201 uA and 0.704 V at tt). The OTA tail alone
# is 54 uA, so a branch that never starts leaves the supply current below the range.
STARTUP_DESIGN = {"idd": (150e-6, 260e-6), "vx": (0.55, 0.95)}


def startup_figures(tables, report=print):
    return {"failures": startup_failures(tables, STARTUP_DESIGN, report)}
