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

# Branch check: the supply current, every bias node of the afe level and the drain current of the
# DAC's bit-0 cell, which is one unit current.
STARTUP_COLUMNS = {
    "idd": "i(vdd)",
    "vbn": "v(xdut.xafe.vbn)",
    "vbnc": "v(xdut.xafe.vbnc)",
    "vbpc": "v(xdut.xafe.vbpc)",
    "vbcn": "v(xdut.xafe.vbcn)",
    "vrz": "v(xdut.xafe.vrz)",
    "vx": "v(xdut.xafe.vx)",
    "dac_unit": "dac_unit",
}
STARTUP_UNITS = {"idd": ("uA", 1e6), "dac_unit": ("nA", 1e9)}

# Design values at tt, ss_hot, ss_cold and ff_cold, 10 us after either ramp (the two ramps agree
# to 0.1 mV and 0.01 nA). One run of `signoff sim signoff/cutazi.toml startup --corner CORNER` a
# corner with the bench of 000e656: extracted core, bias tree and DAC from their schematics.
STARTUP_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
STARTUP_DESIGN = {
    "idd": (193.4e-6, 179.6e-6, 180.6e-6, 211.6e-6),
    "vbn": (0.3715, 0.3819, 0.4307, 0.3387),
    "vbnc": (0.7559, 0.8572, 0.7799, 0.6921),
    "vbpc": (0.5453, 0.3881, 0.3851, 0.7135),
    "vbcn": (0.7441, 0.7432, 0.7434, 0.7359),
    "vrz": (1.0753, 0.9218, 0.9523, 1.2185),
    "vx": (0.6000, 0.6000, 0.6000, 0.6000),
    "dac_unit": (8.53e-9, 6.57e-9, 7.86e-9, 9.95e-9),
}


def startup_ranges(corner):
    """Design range of each branch at a corner.

    The corners move vbn, vbnc, vbpc and vrz further than half of a branch's current does, so
    each range sits about that corner's own design value. Sigma is the largest mismatch over 40
    seeds of the bias and DAC operating point at each corner; "half-fed" is that operating point
    with the branch's feed device at half width, and "dead" with the feed off.
    """
    if corner not in STARTUP_CORNERS:
        raise MeasureError(f"no startup design values for corner {corner}")
    index = STARTUP_CORNERS.index(corner)
    design = {name: values[index] for name, values in STARTUP_DESIGN.items()}

    def around(name, distance):
        return design[name] - distance, design[name] + distance

    return {
        # the OTA's 54 uA tail and its sink, whose loss falls out; mismatch sigma about 10 uA at tt
        "idd": (150e-6, 260e-6),
        # sigma 4.4 mV, half-fed 44 to 57 mV low, dead near 0 V
        "vbn": around("vbn", 0.025),
        # sigma 12.7 mV, half-fed 131 to 173 mV low, dead below 0.1 V
        "vbnc": around("vbnc", 0.060),
        # sigma 10.1 mV, half-fed 67 to 103 mV high, dead within 0.15 V of VDD
        "vbpc": around("vbpc", 0.040),
        # sigma 6.3 mV, half-fed 53 to 64 mV low, dead near 0.25 V
        "vbcn": around("vbcn", 0.030),
        # sigma 5.6 mV, half-fed 40 to 54 mV low, dead 0.36 to 0.43 V low
        "vrz": around("vrz", 0.024),
        # VX sits on VCM through the bias resistor, so only a broken resistor moves it
        "vx": around("vx", 0.010),
        # sigma 0.16 in natural log, from the gm-tracking subtraction, so 3.7 sigma either way;
        # half-fed 0.36 of the design value, dead under 0.07
        "dac_unit": (0.55 * design["dac_unit"], 1.9 * design["dac_unit"]),
    }


def average(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("averaging window holds too few points")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def branch_values(table, start):
    """Every branch averaged over one clock period from start."""
    time = table["time"]
    stop = start + 2e-6
    if stop > time[-1]:
        raise MeasureError("record ends before the branch check")
    values = {}
    for name, column in STARTUP_COLUMNS.items():
        if column not in table:
            raise MeasureError(f"record has no column {column} for {name}")
        values[name] = average(time, table[column], start, stop)
    values["idd"] = -values["idd"]
    return values


def branch_text(name, value):
    if name in STARTUP_UNITS:
        unit, scale = STARTUP_UNITS[name]
        return f"{value * scale:.4g} {unit}"
    return f"{value:.4f} V"


def startup_failures(tables, ranges, report=print):
    """Count, over both ramps, each branch outside its design range and each late output.

    A branch that never started fails its range even when it stays put, and the report names it.
    """
    failures = 0
    for name, ramp in STARTUP_RAMPS.items():
        if name not in tables:
            raise MeasureError(f"no record of {name}")
        table = tables[name]
        values = branch_values(table, ramp + STARTUP_CHECK_DELAY)
        report(f"{name}, {STARTUP_CHECK_DELAY * 1e6:g} us after the ramp: "
               + ", ".join(f"{branch} {branch_text(branch, value)}" for branch, value in values.items()))
        for branch, value in values.items():
            low, high = ranges[branch]
            if not low <= value <= high:
                report(f"{name}: {branch} {branch_text(branch, value)} outside its design range "
                       f"{branch_text(branch, low)} to {branch_text(branch, high)}")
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


def startup_figures(tables, corner, report=print):
    return {"failures": startup_failures(tables, startup_ranges(corner), report)}
