"""Figures of the transient and AC benches, read from the tables that each deck writes.

Run by signoff after each deck as `python3 -m measure.post BENCH`, in the project root,
with the run folder in SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import loop, system
from .waveform import MeasureError, emit, falling_edges, read_table, rising_edges, sample, settling_time

# Sample OUT this long before the rising CLK edge that ends a phi2.
SAMPLE_LEAD = 20e-9


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply_from(table):
    clock = table["v(clk)"]
    return float(np.max(clock))


def amplify_ends(table):
    """Times of the rising CLK edges, each the end of the phi2 before it."""
    vdd = supply_from(table)
    return rising_edges(table["time"], table["v(clk)"], vdd / 2)


def out_at_phase_ends(table, phases):
    ends = amplify_ends(table)
    if max(phases) + 1 >= len(ends):
        raise MeasureError(f"record holds {len(ends) - 1} amplify phases, {max(phases) + 1} needed")
    times = ends[[phase + 1 for phase in phases]] - SAMPLE_LEAD
    return sample(table["time"], table["v(out)"], times)


# gain: amplify phases 1, 3 at gain 16 (+FS, -FS) and 5, 7 at gain 4
GAIN_SCHEDULE = {"g16": (16, 0.018, 1, 3), "g4": (4, 0.075, 5, 7)}


def gain_figures(table):
    figures = {}
    for name, (gain, full_scale, positive, negative) in GAIN_SCHEDULE.items():
        high, low = out_at_phase_ends(table, [positive, negative])
        measured = (high - low) / (2 * full_scale)
        figures[f"gain_{name}"] = measured
        figures[f"error_{name}_pct"] = abs(measured / gain - 1) * 100
    return figures


# settling: phases 2 (+FS) and 3 (-FS) at gain 16, each from VX
SETTLING_PHASES = {"pos": 2, "neg": 3}
SETTLING_BAND = 1e-3


def settling_figures(table):
    vdd = supply_from(table)
    falls = falling_edges(table["time"], table["v(clk)"], vdd / 2)
    ends = amplify_ends(table)
    figures = {}
    for name, phase in SETTLING_PHASES.items():
        start = falls[phase]
        end = ends[phase + 1] - SAMPLE_LEAD
        if not start < end:
            raise MeasureError(f"phase {phase} has no phi2 window")
        figures[f"time_g16_{name}_ns"] = settling_time(table["time"], table["v(out)"], start, end, SETTLING_BAND) * 1e9
    figures["time_g16_ns"] = max(figures.values())
    return figures


LOOP_CONFIGURATIONS = ("az", "az_g4", "amplify_g16", "amplify_g4")


def loop_gain_of(voltage_table, current_table):
    if not np.array_equal(voltage_table["frequency"], current_table["frequency"]):
        raise MeasureError("the two probe runs have different frequencies")
    voltage_run = (voltage_table["re_v"] + 1j * voltage_table["im_v"], voltage_table["re_i"] + 1j * voltage_table["im_i"])
    current_run = (current_table["re_v"] + 1j * current_table["im_v"], current_table["re_i"] + 1j * current_table["im_i"])
    return voltage_table["frequency"], loop.tian_loop_gain(voltage_run, current_run)


def loop_figures(tables):
    """Figures from the probe runs of each configuration: {name: (voltage run, current run)}."""
    missing = [name for name in LOOP_CONFIGURATIONS if name not in tables]
    if missing:
        raise MeasureError(f"no probe runs of {', '.join(missing)}")
    figures = {}
    for name in LOOP_CONFIGURATIONS:
        frequency, gain = loop_gain_of(*tables[name])
        margin, crossing = loop.phase_margin(frequency, gain)
        figures[f"pm_{name}_deg"] = margin
        figures[f"ugf_{name}_mhz"] = crossing / 1e6
        if name == "az":
            # S3 closes X onto OUT, so the auto-zero loop at DC is the OTA's own gain
            figures["dc_gain_db"] = float(loop.gain_db(gain[0]))
        if name.startswith("amplify"):
            figures[f"slow_pole_{name}_khz"] = loop.slow_pole(frequency, gain) / 1e3
    # auto-zero with the gain-16 setting is "az"; both settings must hold, as in the amplify phase
    figures["pm_az_g16_deg"] = figures["pm_az_deg"]
    figures["pm_az_deg"] = min(figures["pm_az_g16_deg"], figures["pm_az_g4_deg"])
    figures["pm_amplify_deg"] = min(figures["pm_amplify_g16_deg"], figures["pm_amplify_g4_deg"])
    return figures


# dac_loop: unit current into diff, then into gref
def dac_loop_figures(diff_run, gref_run):
    if not np.array_equal(diff_run["frequency"], gref_run["frequency"]):
        raise MeasureError("the two injection runs have different frequencies")
    z11 = diff_run["re_d"] + 1j * diff_run["im_d"]
    z21 = diff_run["re_g"] + 1j * diff_run["im_g"]
    z12 = gref_run["re_d"] + 1j * gref_run["im_d"]
    z22 = gref_run["re_g"] + 1j * gref_run["im_g"]
    frequency = diff_run["frequency"]
    gain = loop.two_node_return_ratio(z11, z12, z21, z22)
    margin, crossing = loop.phase_margin(frequency, gain)
    return {"pm_deg": margin, "ugf_mhz": crossing / 1e6, "dc_gain_db": float(loop.gain_db(gain[0]))}


# range_edge: the range lines where g16 falls, against the CLK edge that registered it
RANGE_WINDOW = 50e-9


def first_after(times, start, what):
    later = times[(times > start) & (times < start + RANGE_WINDOW)]
    if later.size == 0:
        raise MeasureError(f"no {what} within {RANGE_WINDOW * 1e9:g} ns of the CLK edge")
    return float(later[0])


def range_edge_figures(table):
    vdd = supply_from(table)
    time = table["time"]
    g16_falls = falling_edges(time, table["v(xdut.g16)"], vdd / 2)
    if g16_falls.size == 0:
        raise MeasureError("g16 never falls")
    g16_fall = g16_falls[-1]
    clock_edges = amplify_ends(table)
    clock_edges = clock_edges[clock_edges < g16_fall]
    if clock_edges.size < 2:
        raise MeasureError("no two rising CLK edges before g16 falls")

    def crossing(line, edge, level, clock):
        finder = rising_edges if edge == "rise" else falling_edges
        values = table[f"v(xdut.xafe.{line})"]
        return first_after(finder(time, values, level * vdd), clock, f"{line} {edge} at {level:g} VDD")

    def out_move(clock):
        """Largest move of OUT from its sample point to the end of phi2 at 10 % of VDD."""
        start = clock - SAMPLE_LEAD
        held = sample(time, table["v(out)"], start)[0]
        window = (time > start) & (time < crossing("phi2", "fall", 0.1, clock))
        return float(np.abs(table["v(out)"][window] - held).max(initial=0.0))

    clock, before = float(clock_edges[-1]), float(clock_edges[-2])
    phi2_low = crossing("phi2", "fall", 0.1, clock)
    move = min(crossing("rhold", "fall", 0.9, clock), crossing("rholdb", "rise", 0.1, clock))
    hold_off = max(crossing("rhold", "fall", 0.1, clock), crossing("rholdb", "rise", 0.9, clock))
    join_on = min(crossing("rjoin", "rise", 0.1, clock), crossing("rjoinb", "fall", 0.9, clock))
    return {"g16_after_clk_ns": (g16_fall - clock) * 1e9,
            "phi2_low_after_clk_ns": (phi2_low - clock) * 1e9,
            "phi1_after_clk_ns": (crossing("phi1", "rise", 0.5, clock) - clock) * 1e9,
            "range_move_after_clk_ns": (move - clock) * 1e9,
            "range_after_phi2_low_ns": (move - phi2_low) * 1e9,
            "break_before_make_ns": (join_on - hold_off) * 1e9,
            "out_move_uv": out_move(clock) * 1e6,
            "out_move_phase_before_uv": out_move(before) * 1e6}


def core_loop_figures(voltage_table, current_table):
    """Auto-zero loop of the core alone."""
    frequency, gain = loop_gain_of(voltage_table, current_table)
    margin, crossing = loop.phase_margin(frequency, gain)
    return {"pm_az_deg": margin, "ugf_az_mhz": crossing / 1e6, "dc_gain_db": float(loop.gain_db(gain[0]))}


# operating point of the OTA: gm of the second-stage device and gds of the triode Rz
# Each view has its own pair of probe copies: gm, gds, node 1 and node z as the pair saw them.
PROBE_PAIRS = {"extracted": ("gm6", "gds_z", "n1", "nz"), "schematic": ("gm6_s", "gds_z_s", "n1_s", "nz_s")}
OP_VALUES = ("vdd_op",) + tuple(name for names in PROBE_PAIRS.values() for name in names)

# node 1 sits a Vgs of M6 above VSS, and Rz carries no DC current
VGS6_RANGE = (0.15, 0.9)
RZ_DROP_MAX = 0.01


def probe_on_node_1(n1, nz):
    return VGS6_RANGE[0] < n1 < VGS6_RANGE[1] and abs(n1 - nz) < RZ_DROP_MAX


def op_figures(values):
    found = [names for names in PROBE_PAIRS.values() if probe_on_node_1(values[names[2]], values[names[3]])]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} of the Rz gm6 probe pairs sit on node 1, where exactly one must")
    gm6, gds_z = found[0][:2]
    return {"rz_gm6": loop.rz_gm6(values[gm6], values[gds_z])}


# Phase and range lines at each operating point of the AC benches: the level that each line
# must have, as a function of (phase1, gain16).
PHASE_LINES = {
    "v(xafe.phi1)": lambda phase1, gain16: phase1,
    "v(xafe.phi1e)": lambda phase1, gain16: phase1,
    "v(xafe.phi2)": lambda phase1, gain16: 1 - phase1,
    "v(xafe.hold)": lambda phase1, gain16: 1 - phase1,
    "v(xafe.rjoin)": lambda phase1, gain16: 1 - gain16,
    "v(xafe.rhold)": lambda phase1, gain16: gain16,
}
LOOP_STATES = {"az": (1, 1), "az_g4": (1, 0), "amplify_g16": (0, 1), "amplify_g4": (0, 0)}


def check_phase_lines(values, phase1, gain16):
    """Each line within 10 % of VDD of the level that the held CLK and g16 give it."""
    vdd = values["v(vdd)"]
    if not vdd > 0.5:
        raise MeasureError(f"supply of {vdd} V at the operating point")
    for name, level in PHASE_LINES.items():
        expected = level(phase1, gain16) * vdd
        if abs(values[name] - expected) > 0.1 * vdd:
            raise MeasureError(f"{name} is {values[name]:.3f} V at the operating point, {expected:.3f} V expected")


def read_phase_lines(path, phase1, gain16):
    values = loop.read_values(path, ("v(vdd)",) + tuple(PHASE_LINES), positive=False)
    check_phase_lines(values, phase1, gain16)


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: python3 -m measure.post BENCH")
    bench = argv[1]
    folder = run_folder()
    if bench == "gain":
        figures = gain_figures(read_table(folder / "gain.txt"))
    elif bench == "settling":
        figures = settling_figures(read_table(folder / "settling.txt"))
    elif bench == "loop":
        tables = {name: (read_table(folder / f"loop_{name}_v.txt"), read_table(folder / f"loop_{name}_i.txt"))
                  for name in LOOP_CONFIGURATIONS}
        figures = loop_figures(tables)
        figures.update(op_figures(loop.read_values(folder / "loop_op.txt", OP_VALUES, positive=False)))
        for name, (phase1, gain16) in LOOP_STATES.items():
            read_phase_lines(folder / f"loop_{name}_phases.txt", phase1, gain16)
    elif bench == "dac_loop":
        read_phase_lines(folder / "dac_loop_phases.txt", 0, 1)
        figures = dac_loop_figures(read_table(folder / "dac_loop_diff.txt"), read_table(folder / "dac_loop_gref.txt"))
    elif bench == "range_edge":
        figures = range_edge_figures(read_table(folder / "range_edge.txt"))
    elif bench == "core_loop":
        figures = core_loop_figures(read_table(folder / "core_loop_az_v.txt"), read_table(folder / "core_loop_az_i.txt"))
    elif bench == "system":
        from .wholecircuit import system_figures
        figures = system_figures(read_table(folder / "system.txt"))
    elif bench in ("ripple", "ripple_tt"):
        from .ripple import ripple_figures
        figures = ripple_figures(read_table(folder / f"{bench}.txt"), bench)
    else:
        raise MeasureError(f"no bench named {bench}")
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
