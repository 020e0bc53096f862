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
    "vbcn": "v(xdut.xafe.vbcn)",
    "vbp": "v(xdut.xafe.vbp)",
    "vbpf": "v(xdut.xafe.vbpf)",
    "vbpc": "v(xdut.xafe.vbpc)",
    "vrz": "v(xdut.xafe.vrz)",
    "vx": "v(xdut.xafe.vx)",
    "dac_unit": "dac_unit",
}
STARTUP_UNITS = {"idd": ("uA", 1e6), "dac_unit": ("nA", 1e9)}

# Design values at tt, ss_hot, ss_cold and ff_cold, 10 us after either ramp (the two ramps agree
# to 0.1 mV, 0.1 uA and 0.01 nA). One run of `signoff sim signoff/cutazi.toml startup --corner
# CORNER` a corner: extracted core, bias tree and DAC from their schematics. The Rz replica of one
# whole M6 finger moved vrz and idd only; every other branch reads as on the circuit of fa21c09.
STARTUP_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
STARTUP_DESIGN = {
    "idd": (225.4e-6, 225.8e-6, 222.5e-6, 226.2e-6),
    "vbn": (0.3705, 0.3872, 0.4322, 0.3340),
    "vbnc": (0.7521, 0.8763, 0.7853, 0.6741),
    "vbcn": (0.5251, 0.5909, 0.5718, 0.4717),
    "vbp": (0.7290, 0.5952, 0.5509, 0.8918),
    "vbpf": (0.6395, 0.4919, 0.4678, 0.8052),
    "vbpc": (0.4035, 0.2395, 0.2607, 0.5757),
    "vrz": (0.8044, 0.8466, 0.9128, 0.7300),
    "vx": (0.6000, 0.6000, 0.6000, 0.6000),
    "dac_unit": (8.96e-9, 7.53e-9, 8.53e-9, 9.63e-9),
}


def startup_ranges(corner):
    """Design range of each branch at a corner.

    The corners move every bias node further than half of its branch's current does, so each
    range sits about that corner's own design value. Sigma is the largest over the corners of the
    standard deviation over 40 mismatch seeds of the bias, OTA and DAC operating point; "half-fed"
    is that operating point with the branch's feed device at half width, and "dead" with the feed
    left out. Both are given as the spread over the four corners.
    """
    if corner not in STARTUP_CORNERS:
        raise MeasureError(f"no startup design values for corner {corner}")
    index = STARTUP_CORNERS.index(corner)
    design = {name: values[index] for name, values in STARTUP_DESIGN.items()}

    def around(name, distance):
        return design[name] - distance, design[name] + distance

    return {
        # sigma 9 uA; second stage xm7 at half width 44 to 48 uA low, off 87 to 94 uA low;
        # folding sources half-fed 134 to 136 uA low, as the OTA rails; vbp half-fed 56 to 59 uA
        # low. A dead tail moves it by 4 uA only, because the folding sources fix the current
        # from VDD whatever the tail takes, so vbn alone catches the tail.
        "idd": around("idd", 40e-6),
        # feed xp10: sigma 3.4 mV, half-fed 43 to 58 mV low, dead near 0 V
        "vbn": around("vbn", 0.025),
        # feed xpnc: sigma 12.2 mV, half-fed 122 to 186 mV low, dead 0.38 to 0.48 V, where the
        # start-up device xst holds it
        "vbnc": around("vbnc", 0.070),
        # feed xpcn: sigma 7.5 mV, half-fed 70 to 110 mV low, dead near 0 V
        "vbcn": around("vbcn", 0.060),
        # feed xn2: sigma 2.9 mV, half-fed 43 to 55 mV high, dead within 0.09 V of VDD
        "vbp": around("vbp", 0.022),
        # feed xnf1: sigma 5.8 mV, half-fed 59 to 84 mV high, dead 0.41 to 0.58 V high
        "vbpf": around("vbpf", 0.030),
        # feed xn3: sigma 13.5 mV, half-fed 99 to 138 mV high, dead 0.61 to 0.81 V high
        "vbpc": around("vbpc", 0.070),
        # feed xp8: sigma 7.8 mV, half-fed 80 to 122 mV low, dead near 0 V
        "vrz": around("vrz", 0.040),
        # VX sits on VCM through the bias resistor, so only a broken resistor moves it
        "vx": around("vx", 0.010),
        # feed xp4: sigma 0.15 in natural log, from the gm-tracking subtraction, so 4.1 sigma
        # low and 4.4 high; half-fed 0.35 to 0.36 of the design value, dead under 0.06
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
