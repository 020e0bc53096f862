"""Offset bench: trim search at 27 C and 1.2 V, then the code held at the corner.

Run by signoff as a command bench once for each corner and mismatch sample. Where the corner is
the search condition itself (tt and its samples), one transient calibrates and then holds the
code. Elsewhere the search and the hold step are two ngspice processes on the same netlist and
seed, so both see the same mismatch draw.
"""

import contextlib
import importlib.util
import io
import math
import sys
from pathlib import Path

import numpy as np

from .runner import ROOT, corner, logic_file, run_ngspice, subcircuits_of
from .waveform import MeasureError, emit, falling_edges, read_table, rising_edges, sample

SAMPLE_LEAD = 20e-9
PERIOD = 2e-6
# falling CLK edge k of benches/include/clock.spice, which starts amplify phase k
FIRST_FALL = 1.5e-6

SEARCH_VDD = 1.2
SEARCH_TEMP = 27

# Search of the logic, one vote a bit. The short variant (build/rtl/cal_short.vvp) runs in every
# transient of this bench, and the product length only in the calibration run outside CI.
SAR_DECISIONS = 6
SHORT_TRACK = 2
PRODUCT_TRACK = 128
# falling edges from the one that takes CAL to the one that applies code 32: the synchroniser's
# two and the two settling periods
CAL_TO_SEARCH = 4

# Search step: CAL rises 0.5 us before falling edge 0.
SEARCH_CAL_EDGE = 0

# Hold step: amplify phases from the first falling CLK edge. The hold step loads the found code at
# 7.5 us, and RANGE falls at 9 us, in the auto-zero phase before phase 4. Phase 4 stays at gain 16
# because g16 moves on the next rising edge (10.5 us).
UNTRIMMED_PHASES = (1, 2)
TRIMMED_PHASES = (3, 4)
GAIN4_PHASES = (5, 6)
HOLD_STOP = 14.6e-6

# One transient: code 32 in phases 1 and 2, CAL 0.5 us before falling edge 1, and the held code in
# the two phases after CAL_DONE. RANGE falls before the second of them, as in the hold step, and
# the two phases after it are at gain 4.
ONE_RUN_CAL_EDGE = 1


def fall_time(edge):
    return FIRST_FALL + PERIOD * edge


def done_edge(cal_edge, track):
    """Falling edge that takes the last decision and raises CAL_DONE."""
    return cal_edge + CAL_TO_SEARCH + 2 * (SAR_DECISIONS + track)


SEARCH_STOP = fall_time(done_edge(SEARCH_CAL_EDGE, SHORT_TRACK)) + 0.6e-6


def one_run_schedule(track):
    """Phases and times of the one-transient run for a tracking length."""
    done = done_edge(ONE_RUN_CAL_EDGE, track)
    trimmed = (done + 1, done + 2)
    return {"cal": fall_time(ONE_RUN_CAL_EDGE) - 0.5e-6, "done": done, "untrimmed": UNTRIMMED_PHASES,
            "trimmed": trimmed, "gain4": (done + 3, done + 4),
            "range": fall_time(trimmed[1]) - 0.5e-6, "stop": fall_time(done + 5) - 0.9e-6}


CIRCUIT = """Cutazi offset after auto-zero and trim
.include {header}
.include {netlist}
.include {logic}
{core}
.include {root}/circuit/afe.spice
.include {root}/circuit/cutazi.spice
.include {clock}

.param vsupply={vsupply}
.param trim_found={trim_found}

* supply ramps from zero, because the operating point of the switched network is ill-posed
Vdd vdd 0 pwl(0 0 0.1u {{vsupply}})
Vcm vcm_source 0 0.6
Rcm vcm_source vcm 100
Cvcm vcm 0 10p ; VCM decoupling beside the 100 Ohm source, as on the die and board
Ibias 0 ibias 10u
Xclk clk 0 clock high={{vsupply}}
Cload out 0 1p

* inputs shorted at the bench as well, each through its own source impedance
Vin in_source 0 {vin_cm}
Rinp in_source inp 1k
Rinn in_source inn 1k

Vrst rst_n 0 pwl(0 0 0.2u 0 0.201u {{vsupply}})
{stimulus}
{trim_sources}

Xdut vdd 0 inp inn vcm ibias out clk range cal rst_n
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_load
+ trim0 trim1 trim2 trim3 trim4 trim5 cal_done cal_clip cutazi

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""

# search step: CAL, and gain 16 throughout
SEARCH_STIMULUS = """Vcal cal 0 pwl(0 0 1u 0 1.001u {vsupply})
Vrange range 0 {vsupply}
Vtload trim_load 0 0"""

# hold step: mid-scale code first, then the code found; RANGE falls at 9 us
HOLD_STIMULUS = """Vcal cal 0 0
Vrange range 0 pwl(0 {vsupply} 9u {vsupply} 9.001u 0)
Vtload trim_load 0 pwl(0 0 0.3u 0 0.301u {vsupply} 2.8u {vsupply} 2.801u 0
+ 6.8u 0 6.801u {vsupply} 7.8u {vsupply} 7.801u 0)"""

# one transient: code 32 from the reset, CAL, then gain 4 once the held code has been read
ONE_RUN_STIMULUS = """Vcal cal 0 pwl(0 0 {cal} 0 {cal_edge} {{vsupply}})
Vrange range 0 pwl(0 {{vsupply}} {range} {{vsupply}} {range_edge} 0)
Vtload trim_load 0 0"""

SEARCH_SIGNALS = ("v(clk) v(cal_done) v(cal_clip) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) "
                  "v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.q) v(xdut.swap)")

SEARCH_CONTROL = """option temp={temp}
tran 20n {stop} uic
wrdata search.txt """ + SEARCH_SIGNALS

HOLD_CONTROL = """tran 20n {stop} uic
wrdata hold.txt v(clk) v(out) v(vcm) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)"""

ONE_RUN_CONTROL = """tran 20n {stop} uic
wrdata {name}.txt v(out) v(vcm) """ + SEARCH_SIGNALS


def bit(code, index):
    return (code >> index) & 1


def trim_sources(first=32):
    lines = []
    for index in range(6):
        lines.append(
            f"Vti{index} trim_in{index} 0 pwl(0 {{vsupply*{bit(first, index)}}} 6.7u {{vsupply*{bit(first, index)}}}"
            f" 6.701u {{vsupply*(floor(trim_found/{2 ** index})-2*floor(trim_found/{2 ** (index + 1)}))}})")
    return "\n".join(lines)


def code_at(table, time, prefix):
    vdd = float(np.max(table["v(clk)"]))
    bits = [sample(table["time"], table[f"v({prefix}{index})"], time)[0] > vdd / 2 for index in range(6)]
    return sum(int(value) << index for index, value in enumerate(bits))


def tracking_step(code, high):
    return min(code + 1, 63) if high else max(code - 1, 0)


def search_codes(table):
    """Both searches' mean codes and the held code, read from the trial code and the latch.

    Each falling CLK edge of a search takes one decision: six set the bits, one a bit, and the
    rest track. The last one raises CAL_DONE, and swap rises on the last of the first search.
    The second search inverts the latch output. Every trial code must follow from the one
    before and its decision, or the edges were read wrongly.
    """
    vdd = float(np.max(table["v(clk)"]))
    time = table["time"]
    edges = falling_edges(time, table["v(clk)"], vdd / 2)
    edges = edges[edges + 0.5e-6 <= time[-1]]
    after = edges + 0.5e-6
    done = sample(time, table["v(cal_done)"], after) > vdd / 2
    swapped = sample(time, table["v(xdut.swap)"], after) > vdd / 2
    if not done.any():
        raise MeasureError("calibration did not finish")
    last = int(np.argmax(done))
    if not swapped[:last].any():
        raise MeasureError("swap never rose before CAL_DONE")
    swap = int(np.argmax(swapped))
    length = last - swap
    track = length - SAR_DECISIONS
    if not swapped[swap:last].all() or swapped[last]:
        raise MeasureError("swap did not stay high from the first search's end to CAL_DONE")
    if track < 2 or track & (track - 1) or swap + 1 < length:
        raise MeasureError(f"a search of {length} decisions is not {SAR_DECISIONS} bits and a tracking "
                           "length of a power of two")

    sums = []
    for search, end in enumerate((swap, last)):
        before = edges[end - length + 1:end + 1] - SAMPLE_LEAD
        trials = [code_at(table, moment, "xdut.t") for moment in before]
        highs = [int(sample(time, table["v(xdut.q)"], moment)[0] > vdd / 2) ^ search for moment in before]
        expected = [32]
        for index in range(SAR_DECISIONS):
            position = 5 - index
            decided = trials[index] if highs[index] else trials[index] & ~(1 << position)
            expected.append(decided | (1 << (position - 1)) if position else decided)
        for index in range(SAR_DECISIONS, length - 1):
            expected.append(tracking_step(trials[index], highs[index]))
        for index, (trial, want) in enumerate(zip(trials, expected)):
            if trial != want:
                raise MeasureError(f"search {search + 1} tried code {trial} at its decision {index + 1}, "
                                   f"where its decisions lead to {want}")
        sums.append(sum(trials[SAR_DECISIONS:]))
    held = (sums[0] + sums[1] + track) // (2 * track)
    return sums[0] / track, sums[1] / track, held


def done_periods(table, cal_time):
    """Periods from the CAL edge to CAL_DONE."""
    vdd = float(np.max(table["v(clk)"]))
    rises = rising_edges(table["time"], table["v(cal_done)"], vdd / 2)
    rises = rises[rises > cal_time]
    if rises.size == 0:
        raise MeasureError("CAL_DONE never rose after CAL")
    return float(rises[0] - cal_time) / PERIOD


def phase_offsets(table, phases, gain):
    vdd = float(np.max(table["v(clk)"]))
    ends = rising_edges(table["time"], table["v(clk)"], vdd / 2)
    if max(phases) + 1 >= len(ends):
        raise MeasureError("hold record is too short")
    times = ends[[phase + 1 for phase in phases]] - SAMPLE_LEAD
    out = sample(table["time"], table["v(out)"], times)
    vcm = sample(table["time"], table["v(vcm)"], times)
    return float(np.mean(out - vcm) / gain)


# benches/include/clock.spice runs for 250 us
CLOCK_LENGTH = 250e-6


def clock_file(folder, stop):
    """The bench clock, typed out by its own generator for a run longer than the committed one."""
    spec = importlib.util.spec_from_file_location("clock_gen", ROOT / "benches" / "include" / "clock_gen.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.PERIODS = math.ceil(stop / PERIOD) + 1
    with contextlib.redirect_stdout(io.StringIO()) as text:
        generator.main()
    path = folder / "clock.spice"
    path.write_text(text.getvalue())
    return path


def circuit(setting, logic, vsupply, trim_found, stimulus, control, first=32, clock=None):
    # the drawn core comes extracted with the cells once it is listed
    try:
        drawn = "core" in subcircuits_of(Path(setting["netlist"]).read_text())
    except OSError as error:
        raise MeasureError(f"cannot read the cells {setting['netlist']}: {error}") from error
    core = "" if drawn else f".include {ROOT}/circuit/core.spice"
    clock = clock or ROOT / "benches" / "include" / "clock.spice"
    return CIRCUIT.format(header=setting["header"], netlist=setting["netlist"], logic=logic, root=ROOT, core=core,
                          clock=clock, vsupply=vsupply, trim_found=trim_found, vin_cm=setting["vin_cm"],
                          stimulus=stimulus, trim_sources=trim_sources(first), control=control)


def deck(setting, logic, vsupply, search, trim_found, control, first=32):
    """Search step (search 1) or hold step (search 0)."""
    stimulus = SEARCH_STIMULUS if search else HOLD_STIMULUS
    return circuit(setting, logic, vsupply, trim_found, stimulus, control, first)


def one_run_deck(setting, logic, track, name):
    schedule = one_run_schedule(track)
    stimulus = ONE_RUN_STIMULUS.format(cal=f"{schedule['cal'] * 1e6:g}u",
                                       cal_edge=f"{schedule['cal'] * 1e6 + 0.001:g}u",
                                       range=f"{schedule['range'] * 1e6:g}u",
                                       range_edge=f"{schedule['range'] * 1e6 + 0.001:g}u")
    control = ONE_RUN_CONTROL.format(stop=f"{schedule['stop'] * 1e6:g}u", name=name)
    clock = clock_file(setting["folder"], schedule["stop"]) if schedule["stop"] > CLOCK_LENGTH else None
    return circuit(setting, logic, setting["vdd"], 32, stimulus, control, clock=clock)


def searched(table, cal_time, expected_done):
    """Codes, clip and CAL_DONE of a search record, checked against the held code on the pins."""
    first, second, held = search_codes(table)
    periods = done_periods(table, cal_time)
    edges = falling_edges(table["time"], table["v(clk)"], float(np.max(table["v(clk)"])) / 2)
    done = int(np.argmin(np.abs(edges - (cal_time + periods * PERIOD))))
    if done != expected_done:
        raise MeasureError(f"CAL_DONE rose on falling edge {done}, the schedule expects {expected_done}")
    end = fall_time(done) + 0.5e-6
    code = code_at(table, end, "trim")
    if held != code:
        raise MeasureError(f"search codes {first:g} and {second:g} give {held}, the pins hold {code}")
    clipped = sample(table["time"], table["v(cal_clip)"], end)[0] > float(np.max(table["v(clk)"])) / 2
    return {"code": code, "code_first": first, "code_second": second, "clipped": int(clipped),
            "done_periods": periods}


def one_run(setting, logic, track, name):
    """Calibration and the held code in one transient at the search condition."""
    run_ngspice(setting["folder"], f"{name}.sp", one_run_deck(setting, logic, track, name))
    table = read_table(setting["folder"] / f"{name}.txt")
    schedule = one_run_schedule(track)
    figures = searched(table, schedule["cal"], schedule["done"])
    for phase in schedule["trimmed"] + schedule["gain4"]:
        if code_at(table, fall_time(phase) + 0.5e-6, "xdut.t") != figures["code"]:
            raise MeasureError(f"amplify phase {phase} ran with another code than the held one")
    figures["untrimmed"] = phase_offsets(table, schedule["untrimmed"], 16)
    figures["trimmed"] = phase_offsets(table, schedule["trimmed"], 16)
    figures["gain4"] = phase_offsets(table, schedule["gain4"], 4)
    return figures


def two_runs(setting, logic):
    """Search at 27 C and 1.2 V, then the code held at the corner, in two processes."""
    folder = setting["folder"]
    control = SEARCH_CONTROL.format(temp=SEARCH_TEMP, stop=f"{SEARCH_STOP * 1e6:g}u")
    run_ngspice(folder, "search.sp", deck(setting, logic, SEARCH_VDD, 1, 32, control))
    search = read_table(folder / "search.txt")
    figures = searched(search, fall_time(SEARCH_CAL_EDGE) - 0.5e-6, done_edge(SEARCH_CAL_EDGE, SHORT_TRACK))

    control = HOLD_CONTROL.format(stop=f"{HOLD_STOP * 1e6:g}u")
    run_ngspice(folder, "hold.sp", deck(setting, logic, setting["vdd"], 0, figures["code"], control))
    hold = read_table(folder / "hold.txt")
    held = code_at(hold, hold["time"][-1], "trim")
    if held != figures["code"]:
        raise MeasureError(f"hold step ran with code {held}, the search found {figures['code']}")
    figures["untrimmed"] = phase_offsets(hold, UNTRIMMED_PHASES, 16)
    figures["trimmed"] = phase_offsets(hold, TRIMMED_PHASES, 16)
    figures["gain4"] = phase_offsets(hold, GAIN4_PHASES, 4)
    return figures


def at_search_condition(setting):
    return abs(setting["vdd"] - SEARCH_VDD) < 1e-6 and abs(setting["temp"] - SEARCH_TEMP) < 1e-6


def report(figures):
    emit("code", figures["code"])
    emit("code_first", figures["code_first"])
    emit("code_second", figures["code_second"])
    emit("clipped", figures["clipped"])
    emit("done_periods", figures["done_periods"])
    emit("untrimmed_g16_signed_uv", figures["untrimmed"] * 1e6)
    emit("trimmed_g16_signed_uv", figures["trimmed"] * 1e6)
    emit("trimmed_g4_signed_uv", figures["gain4"] * 1e6)
    emit("untrimmed_g16_uv", abs(figures["untrimmed"]) * 1e6)
    emit("trimmed_g16_uv", abs(figures["trimmed"]) * 1e6)
    emit("trimmed_g4_uv", abs(figures["gain4"]) * 1e6)


def main(argv):
    if len(argv) > 2 or (len(argv) == 2 and argv[1] != "product"):
        raise MeasureError("usage: python3 -m measure.offset [product]")
    setting = corner()

    # The product length runs on its own, outside CI, and only where the search runs.
    if len(argv) == 2:
        if not at_search_condition(setting):
            raise MeasureError(f"the product calibration runs at {SEARCH_TEMP} C and {SEARCH_VDD} V only")
        report(one_run(setting, logic_file(setting["folder"]), PRODUCT_TRACK, "calibration"))
        return

    # A transient has no device noise, so repeated decisions only dither between two codes, and
    # the logic is elaborated with the short tracking length and one vote a bit.
    logic = logic_file(setting["folder"], short=True)
    if at_search_condition(setting):
        report(one_run(setting, logic, SHORT_TRACK, "offset"))
    else:
        report(two_runs(setting, logic))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
