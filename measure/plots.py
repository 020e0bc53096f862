"""Datasheet curves, drawn from the run folders of signoff run and signoff sim.

Usage: python3 -m measure.plots [--out doc/plots] [--only NAME,...] FOLDER [FOLDER ...]
"""

import argparse
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

from . import loop, post
from .waveform import MeasureError, falling_edges, read_table, rising_edges

SETTLING_CORNER = "ss_hot"
# ss_cold_bcs_cm08 is a crossing of signoff/cutazi_crossings.toml
LOOP_CORNERS = {"az": ("tt", "ff_cold", "ss_cold_bcs_cm08"), "amplify": ("tt", "ss_cold")}
NOISE_CORNER = "tt"
DRIFT_CORNERS = {"tt": "tt", "ff_cold": "ff", "ss_cold": "ss", "sf_hot": "sf", "fs_hot": "fs"}
MODEL_CORNER = "tt"
RIPPLE_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
RIPPLE_FREQUENCIES = {"230k": 230e3, "730k": 730e3, "2230k": 2.23e6}
RIPPLE_LIMIT_DB = 46.0

TRIM_CODES = 64
# the run folders under each curve, wrapped to the figure's width
SOURCE_CHARACTERS = 150
G16 = 16


# run folders

def find_run(folders, bench, corner):
    """The folder of one run: FOLDER/spec/BENCH/CORNER in the first FOLDER that holds it."""
    for folder in folders:
        run = Path(folder) / "spec" / bench / corner
        if run.is_dir():
            return run
    raise MeasureError(f"no run of {bench} at {corner} under {', '.join(str(folder) for folder in folders)}")


def view_of(run):
    """The view that a run simulated, from the header of the cells that signoff wrote for it."""
    path = Path(run) / "cells.spice"
    try:
        with open(path) as handle:
            header = [next(handle, "") for _ in range(2)]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header[0].startswith("* The cells of bench"):
        raise MeasureError(f"{path}: not a cells file of signoff")
    if re.match(r"\* core, extracted by Magic", header[1]):
        return "extracted core"
    return "schematic"


def printed_values(path):
    """Figures printed as 'name = number' in a log; other lines are skipped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"{path}: {match.group(1)} is not a number") from error
    return values


# settling

def settling_steps(table):
    """OUT in the two measured phi2 windows, from the phi2 edge to its sample point.

    Returns {name: (time from the edge, OUT, final value, settling time)}.
    """
    vdd = post.supply_from(table)
    falls = falling_edges(table["time"], table["v(clk)"], vdd / 2)
    ends = rising_edges(table["time"], table["v(clk)"], vdd / 2)
    last = max(post.SETTLING_PHASES.values())
    if last >= len(falls) or last + 1 >= len(ends):
        raise MeasureError(f"the record ends before amplify phase {last} is over")
    times = post.settling_figures(table)
    steps = {}
    for name, phase in post.SETTLING_PHASES.items():
        start, end = falls[phase], ends[phase + 1] - post.SAMPLE_LEAD
        inside = (table["time"] >= start) & (table["time"] <= end)
        time = table["time"][inside] - start
        out = table["v(out)"][inside]
        final = float(np.interp(end, table["time"], table["v(out)"]))
        steps[name] = (time, out, final, times[f"time_g16_{name}_ns"] * 1e-9)
    return steps


def read_settling(run):
    return settling_steps(read_table(Path(run) / "settling.txt"))


# loop gain

LOOP_PARTS = {"az": ("az", "az_g4"), "amplify": ("amplify_g16", "amplify_g4")}
LOOP_SETTINGS = {"az": "gain 16", "az_g4": "gain 4", "amplify_g16": "gain 16", "amplify_g4": "gain 4"}


def read_loop(run, configuration):
    """Frequency and complex loop gain of one configuration of the loop bench."""
    run = Path(run)
    return post.loop_gain_of(read_table(run / f"loop_{configuration}_v.txt"),
                             read_table(run / f"loop_{configuration}_i.txt"))


# noise

def read_noise(run):
    """Input-referred densities in V/sqrt(Hz) of the sampled and amplify terms at gain 16."""
    run = Path(run)
    sampled = read_table(run / "noise_sampled.txt")
    amplify = read_table(run / "noise_amplify.txt")
    for name, table in (("noise_sampled.txt", sampled), ("noise_amplify.txt", amplify)):
        if list(table) != ["frequency", "onoise_spectrum"]:
            raise MeasureError(f"{run / name}: columns {' '.join(table)}, frequency onoise_spectrum expected")
    if not np.array_equal(sampled["frequency"], amplify["frequency"]):
        raise MeasureError(f"{run}: the two noise runs have different frequencies")
    if np.any(sampled["onoise_spectrum"] < 0) or np.any(amplify["onoise_spectrum"] < 0):
        raise MeasureError(f"{run}: a negative noise density")
    return sampled["frequency"], sampled["onoise_spectrum"], amplify["onoise_spectrum"] / G16


# offset drift

DRIFT_POINT = re.compile(r"trimmed_(\d)p(\d\d)v_(\d+)c_uv")


def read_drift(run):
    """Trimmed offsets in uV keyed (vdd, temp), and the held code, from the drift run's log."""
    path = Path(run) / "command.log"
    values = printed_values(path)
    offsets = {}
    for name, value in values.items():
        match = DRIFT_POINT.fullmatch(name)
        if match:
            vdd = int(match.group(1)) + int(match.group(2)) / 100
            offsets[(vdd, int(match.group(3)))] = value
    expected = [(1.2, 27), (1.08, 0), (1.08, 105), (1.32, 0), (1.32, 105)]
    missing = [point for point in expected if point not in offsets]
    if missing:
        raise MeasureError(f"{path}: no trimmed offset at {', '.join(f'{vdd:g} V {temp} C' for vdd, temp in missing)}")
    if "code" not in values:
        raise MeasureError(f"{path}: no held code")
    return offsets, int(values["code"])


# trim transfer of the model bench

def read_trim_transfer(path):
    """Codes and input-referred offsets in uV from trim_transfer.txt (header 'code offset_uv')."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != ["code", "offset_uv"]:
        raise MeasureError(f"{path}: the header is not 'code offset_uv'")
    codes, offsets = [], []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, 2 expected")
        try:
            code, offset = int(fields[0]), float(fields[1])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not 0 <= code < TRIM_CODES:
            raise MeasureError(f"{path}:{number}: code {code} is outside 0 to {TRIM_CODES - 1}")
        if not np.isfinite(offset):
            raise MeasureError(f"{path}:{number}: the offset is not finite")
        codes.append(code)
        offsets.append(offset)
    if len(codes) < 2:
        raise MeasureError(f"{path}: fewer than two codes")
    if np.any(np.diff(codes) <= 0):
        raise MeasureError(f"{path}: the codes do not rise one line to the next")
    return np.array(codes), np.array(offsets)


def trim_step(codes, offsets):
    """Least-squares step in uV a code."""
    return float(np.polyfit(codes, offsets, 1)[0])


# drawing

WIDTH, HEIGHT, DPI = 6.4, 4.0, 100


def ripple_points(figures, rail, gain):
    """(frequency, rejection in dB) of every window of one rail and gain, in frequency order."""
    points = []
    for name, frequency in RIPPLE_FREQUENCIES.items():
        key = f"{rail}_g{gain}_{name}_db"
        if key in figures:
            points.append((frequency, figures[key]))
    if not points:
        raise MeasureError(f"no {rail} window at gain {gain}")
    return points


def worst_ripple_corner(by_corner):
    """The corner other than tt with the least VDD rejection, from {corner: figures}."""
    others = {corner: figures["vdd_rejection_db"] for corner, figures in by_corner.items() if corner != "tt"}
    if not others:
        raise MeasureError("no ripple run outside tt")
    return min(others, key=others.get)


def read_ripple(folders):
    """Figures of every ripple run, with ripple_tt's merged into tt's, by corner."""
    from . import ripple
    by_corner, runs = {}, []
    for corner in RIPPLE_CORNERS:
        run = find_run(folders, "ripple", corner)
        by_corner[corner] = ripple.ripple_figures(read_table(run / "ripple.txt"), "ripple", lambda line: None)
        runs.append(run)
    run = find_run(folders, "ripple_tt", "tt")
    tt = ripple.ripple_figures(read_table(run / "ripple_tt.txt"), "ripple_tt", lambda line: None)
    # both benches hold gain 4 at 2.23 MHz at tt; the plot keeps the lower rejection
    for key, value in tt.items():
        by_corner["tt"][key] = min(value, by_corner["tt"].get(key, value))
    runs.append(run)
    return by_corner, runs


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def source_line(runs):
    return "; ".join(f"{run} ({view_of(run)})" for run in runs)


def save(plt, figure, path, runs, source=None):
    lines = textwrap.wrap(source or source_line(runs), SOURCE_CHARACTERS)
    figure.text(0.01, 0.005, "\n".join(lines), fontsize=6, color="0.35", va="bottom")
    figure.tight_layout(rect=(0, 0.03 * len(lines), 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": "measure/plots.py"})
    plt.close(figure)


def draw_settling(folders, out):
    plt = pyplot()
    run = find_run(folders, "settling", SETTLING_CORNER)
    steps = read_settling(run)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT))
    labels = {"pos": "to +FS", "neg": "to -FS"}
    for name, (time, out_v, final, settled) in steps.items():
        line, = top.plot(time * 1e9, out_v, label=f"{labels[name]}, {settled * 1e9:.0f} ns")
        bottom.plot(time * 1e9, (out_v - final) * 1e3, color=line.get_color())
        bottom.axvline(settled * 1e9, color=line.get_color(), linestyle=":")
    for level in (-1, 1):
        bottom.axhline(level, color="k", linewidth=0.8, linestyle="--")
    top.set_ylabel("OUT (V)")
    top.set_title(f"Full-scale step at gain 16 from VX, {SETTLING_CORNER}")
    top.legend(loc="right")
    bottom.set_ylim(-5, 5)
    bottom.set_ylabel("OUT - final (mV)")
    bottom.set_xlabel("time from the phi2 edge (ns)")
    save(plt, figure, out / f"settling_{SETTLING_CORNER}.png", [run])


def draw_loop(folders, out, phase):
    plt = pyplot()
    corners = LOOP_CORNERS[phase]
    runs = [find_run(folders, "loop", corner) for corner in corners]
    figure, (magnitude, angle) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT))
    for corner, run in zip(corners, runs):
        for configuration in LOOP_PARTS[phase]:
            frequency, gain = read_loop(run, configuration)
            margin, crossing = loop.phase_margin(frequency, gain)
            name = f"{corner}, {LOOP_SETTINGS[configuration]}"
            label = f"{name}: {crossing / 1e6:.3g} MHz, PM {margin:.1f} deg"
            line, = magnitude.semilogx(frequency, loop.gain_db(gain), label=label)
            angle.semilogx(frequency, loop.unwrapped_phase_deg(gain), color=line.get_color())
    magnitude.axhline(0, color="k", linewidth=0.8)
    angle.axhline(-180, color="k", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-60, 100)
    magnitude.legend(loc="upper right")
    title = "Auto-zero loop (phi1, unity feedback through S3)" if phase == "az" else "Amplify loop (phi2)"
    magnitude.set_title(f"{title}, 1 pF on OUT")
    angle.set_ylabel("phase (deg)")
    angle.set_ylim(-270, 45)
    angle.set_xlabel("frequency (Hz)")
    angle.set_xlim(10, 1e9)
    save(plt, figure, out / f"loop_{phase}.png", runs)


def draw_noise(folders, out):
    plt = pyplot()
    run = find_run(folders, "noise", NOISE_CORNER)
    frequency, sampled, amplify = read_noise(run)
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    axes.loglog(frequency, sampled * 1e9, label="phi1 sampled term")
    axes.loglog(frequency, amplify * 1e9, label="amplify term (OUT / 16)")
    axes.loglog(frequency, np.hypot(sampled, amplify) * 1e9, color="k", label="both, in power")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (nV/sqrt(Hz))")
    axes.set_title(f"Input-referred noise at gain 16, {NOISE_CORNER}, a .noise estimate of each phase held")
    axes.legend()
    save(plt, figure, out / f"noise_{NOISE_CORNER}.png", [run])


def draw_drift(folders, out):
    plt = pyplot()
    runs = [find_run(folders, "offset_drift", corner) for corner in DRIFT_CORNERS]
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    styles = {1.08: ("v", "-"), 1.32: ("^", "--")}
    for (corner, process), run in zip(DRIFT_CORNERS.items(), runs):
        offsets, code = read_drift(run)
        color = None
        for vdd in (1.08, 1.32):
            temps = (0, 105)
            marker, style = styles[vdd]
            label = f"{process}, code {code}" if color is None else None
            line, = axes.plot(temps, [offsets[(vdd, temp)] for temp in temps], marker=marker, linestyle=style,
                              color=color, label=label)
            color = line.get_color()
        axes.plot([27], [offsets[(1.2, 27)]], marker="o", color=color, linestyle="none")
    axes.text(0.01, 0.02, "solid, down: 1.08 V   dashed, up: 1.32 V   dot: 1.20 V and 27 C, where the code is found",
              transform=axes.transAxes, fontsize=7)
    axes.axhline(0, color="k", linewidth=0.8)
    axes.set_xlabel("junction temperature (C)")
    axes.set_ylabel("offset after trim at gain 16 (uV)")
    axes.set_title("Trimmed offset with the code held from 27 C and 1.2 V (limit 250 uV)")
    axes.legend(fontsize=7)
    views = sorted({view_of(run) for run in runs})
    source = f"{runs[0].parent} at {', '.join(DRIFT_CORNERS)} ({', '.join(views)})"
    save(plt, figure, out / "offset_drift.png", runs, source)


def draw_trim_transfer(folders, out):
    plt = pyplot()
    run = find_run(folders, "model", MODEL_CORNER)
    codes, offsets = read_trim_transfer(run / "trim_transfer.txt")
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    axes.plot(codes, offsets, marker=".", label=f"step {trim_step(codes, offsets):.1f} uV a code")
    axes.axhline(0, color="k", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("input-referred offset at gain 16 (uV)")
    axes.set_title(f"Trim transfer, {MODEL_CORNER}")
    axes.legend()
    save(plt, figure, out / "trim_transfer.png", [run])


def draw_ripple(folders, out):
    plt = pyplot()
    by_corner, runs = read_ripple(folders)
    worst = worst_ripple_corner(by_corner)
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    series = [("tt", "vdd", 16, "-", "C0"), ("tt", "vdd", 4, "-", "C1"), (worst, "vdd", 16, "--", "C0"),
              (worst, "vdd", 4, "--", "C1"), ("tt", "vss", 16, ":", "C2"), ("tt", "vss", 4, ":", "C3")]
    for corner, rail, gain, style, color in series:
        frequency, rejection = zip(*ripple_points(by_corner[corner], rail, gain))
        axes.semilogx(frequency, rejection, marker="o", linestyle=style, color=color,
                      label=f"{rail.upper()}, gain {gain}, {corner}")
    axes.axhline(RIPPLE_LIMIT_DB, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlabel("ripple frequency (Hz)")
    axes.set_ylabel("input-referred rejection (dB)")
    axes.set_title("Rejection of 10 mV of rail ripple at the end of phi2 (bound 46 dB on VDD)")
    axes.legend(fontsize=7)
    save(plt, figure, out / "ripple.png", runs, f"{runs[0].parent} at {', '.join(RIPPLE_CORNERS)} and "
         f"{runs[-1]} ({', '.join(sorted({view_of(run) for run in runs}))})")


PLOTS = {
    "settling": draw_settling,
    "loop_az": lambda folders, out: draw_loop(folders, out, "az"),
    "loop_amplify": lambda folders, out: draw_loop(folders, out, "amplify"),
    "noise": draw_noise,
    "drift": draw_drift,
    "trim_transfer": draw_trim_transfer,
    "ripple": draw_ripple,
}


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plots", description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", type=Path, help="run folders, searched in order")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--only", default=",".join(PLOTS), help="comma-separated: " + ", ".join(PLOTS))
    arguments = parser.parse_args(argv)
    names = [name for name in arguments.only.split(",") if name]
    unknown = [name for name in names if name not in PLOTS]
    if unknown or not names:
        raise MeasureError(f"no plot named {', '.join(unknown) or 'in --only'}")
    for name in names:
        PLOTS[name](arguments.folders, arguments.out)
        print(f"plot {name} done")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
