"""Model bench: the model's parameters from block runs, then one ramp on transistors and on the model.

Run by signoff as a command bench at tt. Every ngspice run is its own process on the same cells
and seed, at most two at a time.
"""

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .runner import ROOT, corner, logic_file, run_ngspice, subcircuits_of
from .waveform import MeasureError, emit, falling_edges, read_table, rising_edges, sample, settling_time

SAMPLE_LEAD = 20e-9
PROCESSES = 2

FULL_SCALE = {16: 0.018, 4: 0.075}

# ramp: level k is sampled as the phi1 ending at 5.5 + 2k us ends and read before 6.5 + 2k us
STEPS = 32
RAMP_CODE = 12
FIRST_SAMPLED_EDGE = 2
CHANGE_AFTER_FALL = 0.5e-6
RAMP_STOP = 68.6e-6

# switched block runs, phi2 phases counted from the first falling CLK edge
# The offset run takes gain 4 from 8.51 us, just after a rising CLK edge as the logic registers it.
SWITCHED_STOP = 14.6e-6
GAIN4_FROM = 8.51e-6
GAIN16_PHASES = (2, 3)
GAIN4_PHASES = (5, 6)

# The step run alternates -FS and +FS, each level set in the phi2 before the phase that samples it,
# and takes gain 4 from 6.51 us. Slew and time constant of each range come from a -FS phase, which
# steps from VX, and those of auto-zero from the step back to VX after phase 1.
STEP_STOP = 10.6e-6
STEP_GAIN4_FROM = 6.51e-6
STEP_LEVELS = (-0.018, 0.018, -0.018, 0.075, -0.075)
STEP_PHASES = {16: 2, 4: 4}
STEP_AUTOZERO = 1

# plusargs of cutazi_model that the bench sets, all but its time step
MODEL_PARAMETERS = ("a0", "beta16", "beta4", "cs_ff", "csn_ff", "cb_ff", "cs_sample_ff", "csn_sample_ff",
                    "cf16_ff", "cyo16_ff", "cx16_ff", "cy16_ff", "cf4_ff", "cyo4_ff", "cx4_ff", "cy4_ff", "vx",
                    "vos16_uv", "vos4_uv", "vtrim_uv", "tau16_ns", "tau4_ns", "tau_az_ns", "slew16", "slew4",
                    "slew_az")

# The full-scale step compared as a waveform is the last phase of the gain-16 ramp (+FS from VX),
# which gives the model no parameter. The model writes OUT every nanosecond from 10 ns before it.
SETTLE_BAND = 1e-3
STEP_WAVE = "ramp_g16_step_model.txt"

# one settling pole from the time the error falls from 10 % to 1 % of the step
TAU_LEVELS = (0.1, 0.01)

HEAD = """{title}
.include {header}
.include {netlist}
{logic}{core}.include {root}/circuit/afe.spice
"""

REFERENCES = """Vcm vcm_source 0 0.6
Rcm vcm_source vcm 100
Cvcm vcm 0 10p ; VCM decoupling beside the 100 Ohm source, as on the die and board
Ibias 0 ibias 10u
Rinp inp_source inp 1k
Rinn inn_source inn 1k
Cload out 0 1p
"""

STATIC = """.include {root}/benches/include/static_phases.spice
.param phase1={phase1}
.param gain16=1

Vdd vdd 0 {{vdd}}
{references}Vinp inp_source 0 {{vin_cm}}
Vinn inn_source 0 {{vin_cm}}

* static controls
Vclk clk 0 {{vdd*phase1}}
Vg16 g16 0 {{vdd*gain16}}
Vshort short 0 0
Vswap swap 0 0
Ven en 0 0
{trim}

Vprobe fb out dc 0 ac {probe}
Xafe vdd 0 inp inn vcm ibias out fb clk g16 short swap en t0 t1 t2 t3 t4 t5 q afe

* X, Y and the input plates have no DC path in the amplify phase. These inductors give them the
* levels that auto-zero leaves, and are open at every frequency used here.
.option rshunt=1e12
Ldcx xafe.xcore.x fb 1e12
Ldcy xafe.xcore.y xafe.vx 1e12
Ldcp xafe.botp plates 1e12
Ldcn xafe.botn plates 1e12
Vplates plates 0 {{vin_cm}}
.nodeset v(xafe.botp)={{vin_cm}} v(xafe.botn)={{vin_cm}} v(vcm)=0.6 v(xafe.xcore.x)=0.6 v(xafe.xcore.y)=0.6 v(out)=0.6
{probes}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""

# open-loop gain in auto-zero, then the feedback factor of each range in the amplify phase
GAIN_CONTROL = """op
let vx_static = v(xafe.vx)
print vx_static > gain.txt
ac lin 1 1 1
let a0 = mag(v(out) / (v(xafe.xcore.x) - v(xafe.xcore.y)))
print a0 >> gain.txt
alterparam phase1=0
reset
op
ac lin 1 100k 100k
let beta16 = mag((v(xafe.xcore.x) - v(xafe.xcore.y)) / v(fb))
print beta16 >> gain.txt
alter vg16 dc=0
alter vlatch dc=0
op
ac lin 1 100k 100k
let beta4 = mag((v(xafe.xcore.x) - v(xafe.xcore.y)) / v(fb))
print beta4 >> gain.txt"""

# Capacitances of X, Y and the input plates, at 1 kHz where the OTA's inner nodes keep still as in
# a settled phase (above about 100 kHz the first stage's output follows OUT through Cc). Each node
# is held at AC ground through 1 F and a source that reads its current, or driven through it, so
# the operating point is the gain run's. In phi1 INP and then INN are driven with the plate
# capacitor taken down to 1e-18 F, which leaves the INP plate free. In phi2, each range in turn,
# the joined plates, then OUT, then X and Y together are driven.
CAPS_PROBES = """Cxhold xafe.xcore.x xsense 1
Vxsense xsense 0 dc 0 ac 0
Cyhold xafe.xcore.y ysense 1
Vysense ysense 0 dc 0 ac 0
Cplate plate_drive xafe.botp 1
Vplate plate_drive 0 dc 0 ac 0
Cout out_drive out 1
Vout out_drive 0 dc 0 ac 0
"""

CAPS_FREQUENCY = 1e3

CAPS_AMPLIFY = """op
alter vplate acmag=1
ac lin 1 {frequency:g} {frequency:g}
let xb{gain}_ff = imag(i(vxsense)) * {scale:.9g}
let yb{gain}_ff = imag(i(vysense)) * {scale:.9g}
let bb{gain}_ff = -imag(i(vplate)) * {scale:.9g}
print xb{gain}_ff yb{gain}_ff bb{gain}_ff >> caps.txt
alter vplate acmag=0
alter vout acmag=1
ac lin 1 {frequency:g} {frequency:g}
let xo{gain}_ff = imag(i(vxsense)) * {scale:.9g}
let yo{gain}_ff = imag(i(vysense)) * {scale:.9g}
print xo{gain}_ff yo{gain}_ff >> caps.txt
alter vout acmag=0
alter vxsense acmag=1
alter vysense acmag=1
ac lin 1 {frequency:g} {frequency:g}
let xx{gain}_ff = -imag(i(vxsense)) * {scale:.9g}
let yy{gain}_ff = -imag(i(vysense)) * {scale:.9g}
print xx{gain}_ff yy{gain}_ff >> caps.txt
alter vxsense acmag=0
alter vysense acmag=0"""


def caps_control():
    scale = 1e15 / (2 * math.pi * CAPS_FREQUENCY)
    frequency = CAPS_FREQUENCY
    sampling = f"""alter cplate 1e-18
op
alter vinp acmag=1
ac lin 1 {frequency:g} {frequency:g}
let xp_ff = imag(i(vxsense)) * {scale:.9g}
let yp_ff = imag(i(vysense)) * {scale:.9g}
print xp_ff yp_ff > caps.txt
alter vinp acmag=0
alter vinn acmag=1
ac lin 1 {frequency:g} {frequency:g}
let xn_ff = imag(i(vxsense)) * {scale:.9g}
let yn_ff = imag(i(vysense)) * {scale:.9g}
print xn_ff yn_ff >> caps.txt
alter vinn acmag=0
alterparam phase1=0
reset
alter cplate 1"""
    gain4 = """alter vg16 dc=0
alter vlatch dc=0"""
    return "\n".join([sampling, CAPS_AMPLIFY.format(gain=16, frequency=frequency, scale=scale), gain4,
                      CAPS_AMPLIFY.format(gain=4, frequency=frequency, scale=scale)])


CAPS_NAMES = ["xp_ff", "yp_ff", "xn_ff", "yn_ff"] + [f"{name}{gain}_ff" for gain in (16, 4)
                                                     for name in ("xb", "yb", "bb", "xo", "yo", "xx", "yy")]


SWITCHED = """.include {root}/benches/include/clock.spice

* supply ramps from zero, because the operating point of the switched network is ill-posed
Vdd vdd 0 pwl(0 0 0.1u {{vdd}})
{references}Xclk clk 0 clock high={{vdd}}
Vinp inp_source 0 pwl({inp})
Vinn inn_source 0 pwl({inn})

* gain 16, then gain 4 just after a rising CLK edge, as the logic registers it
Vg16 g16 0 pwl(0 {{vdd}} {gain4_from} {{vdd}} {gain4_edge} 0)
Vshort short 0 0
Vswap swap 0 0
Ven en 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 {{vdd}}

Xafe vdd 0 inp inn vcm ibias out out clk g16 short swap en t0 t1 t2 t3 t4 t5 q afe

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 1n {stop} 0 {max_step} uic
wrdata {name}.txt v(clk) v(out) v(vcm)
.endc
.end
"""

RAMP = """.include {root}/circuit/cutazi.spice
.include {root}/benches/include/clock.spice

* supply ramps from zero, because the operating point of the switched network is ill-posed
Vdd vdd 0 pwl(0 0 0.1u {{vdd}})
{references}Xclk clk 0 clock high={{vdd}}
Vcal cal 0 0
Vrange range 0 {{vdd*{gain16}}}

* reset, then the trim code loaded through TRIM_IN
Vrst rst_n 0 pwl(0 0 0.2u 0 0.201u {{vdd}})
Vtload trim_load 0 pwl(0 0 0.3u 0 0.301u {{vdd}} 2.8u {{vdd}} 2.801u 0)
{trim_sources}

* ramp, each level set in the middle of a phi2 while the input switches are open
Vinp inp_source 0 pwl({inp})
Vinn inn_source 0 pwl({inn})

Xdut vdd 0 inp inn vcm ibias out clk range cal rst_n
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_load
+ trim0 trim1 trim2 trim3 trim4 trim5 cal_done cal_clip cutazi

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 20n {stop} uic
wrdata {name}.txt v(clk) v(out) v(vcm) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
"""


def bit(code, index):
    return (code >> index) & 1


MIDSCALE_BITS = """Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 {vdd}"""

# An operating point of the front end a code needs gmin stepping (about 4 s each, and one failed),
# so the bits are ramped in a DC sweep that Newton can follow from point to point. The whole
# transfer of a binary DAC comes from code 0 and each bit alone, with 63 read as a check.
TRIM_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
TRIM_CONTROL = """alterparam phase1=0
reset
dc vindex 0 7 0.05
let trim_level = v(out) - v(xafe.vx)
wrdata trim.txt trim_level"""


def trim_bits():
    """DAC bits from the sweep index: 0 is code 0, k + 1 sets bit k alone, 7 sets them all.

    Each bit ramps over half an index, so every whole index has its bits fully on or off.
    """
    lines = ["Vindex index 0 0"]
    for index in range(6):
        centre = index + 1
        lines.append(f"Bt{index} t{index} 0 V={{vdd}}*min(1, max(0, min(2*(v(index)-{centre - 0.75:g}), "
                     f"2*({centre + 0.75:g}-v(index)))) + max(0, min(1, 2*(v(index)-6.25))))")
    return "\n".join(lines)


def trim_transfer(table):
    """OTA input level for every code from the sweep, by adding the bit weights to code 0.

    Returns the 64 levels and the sum at code 63 less its own point.
    """
    try:
        index, level = table["v-sweep"], table["trim_level"]
    except KeyError as error:
        raise MeasureError(f"trim sweep has no column {error}") from error
    points = []
    for whole in range(len(TRIM_CODES)):
        found = np.nonzero(np.abs(index - whole) < 1e-3)[0]
        if found.size != 1:
            raise MeasureError(f"trim sweep has {found.size} points at index {whole}, one expected")
        points.append(level[found[0]])
    weights = [points[position + 1] - points[0] for position in range(6)]
    levels = np.array([points[0] + sum(weights[position] * bit(code, position) for position in range(6))
                       for code in range(64)])
    return levels, float(levels[63] - points[7])


def read_values(path, names):
    """Values printed by ngspice as 'name = number', each name exactly once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} printed twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values


def network(caps):
    """The model's capacitances in fF from the currents of the capacitor run.

    The plate terms come from gain 16. At gain 4 the plates' coupling to the joined Cfx and Cfy
    units, under 2 fF, is counted in cx4 and cy4.
    """
    terms = {"cs_ff": caps["xb16_ff"], "csn_ff": caps["yb16_ff"],
             "cb_ff": caps["bb16_ff"] - caps["xb16_ff"] - caps["yb16_ff"],
             "cs_sample_ff": caps["xp_ff"] - caps["xn_ff"], "csn_sample_ff": caps["yn_ff"] - caps["yp_ff"]}
    for gain in (16, 4):
        terms[f"cf{gain}_ff"] = caps[f"xo{gain}_ff"]
        terms[f"cyo{gain}_ff"] = caps[f"yo{gain}_ff"]
        terms[f"cx{gain}_ff"] = caps[f"xx{gain}_ff"] - terms["cs_ff"] - caps[f"xo{gain}_ff"]
        terms[f"cy{gain}_ff"] = caps[f"yy{gain}_ff"] - terms["csn_ff"] - caps[f"yo{gain}_ff"]
    # Y to OUT is a few fF of wiring and may be near zero; every other term is a real capacitance.
    wrong = [name for name, value in terms.items() if not name.startswith("cyo") and not value > 0]
    if wrong:
        raise MeasureError(f"capacitor run gives no positive {', '.join(wrong)}")
    return terms


def ideal_gain(terms, gain):
    """Gain of a range with infinite A0, from the charge on X, Y and the joined plates.

    The same equations as cutazi_model: X and Y move together by u, the plates by b and OUT by g.
    """
    cs, csn, cb = terms["cs_ff"], terms["csn_ff"], terms["cb_ff"]
    sample_x, sample_y = terms["cs_sample_ff"], terms["csn_sample_ff"]
    cf, cyo = terms[f"cf{gain}_ff"], terms[f"cyo{gain}_ff"]
    cx, cy = terms[f"cx{gain}_ff"], terms[f"cy{gain}_ff"]
    share = 1 / (cs + csn + cb)
    x_u = cs + cf + cx - cs * (cs + csn) * share
    x_q = -sample_x / 2 + cs * share * (sample_x - sample_y) / 2
    y_u = csn + cyo + cy - csn * (cs + csn) * share
    y_q = sample_y / 2 + csn * share * (sample_x - sample_y) / 2
    denominator = y_u * cf - x_u * cyo
    if denominator == 0:
        raise MeasureError(f"the charge equations at gain {gain} have no solution")
    return (x_u * y_q - y_u * x_q) / denominator


def loop_factor(a0, beta):
    """Finite-gain factor 1 / (1 + 1 / (beta A0)) of a range."""
    if not 0 < beta < 1 or not a0 > 0:
        raise MeasureError(f"feedback factor {beta} or open-loop gain {a0} is out of range")
    return 1 / (1 + 1 / (beta * a0))


def trim_step(levels):
    """Least-squares slope of the OTA input level against the code, over every code."""
    levels = np.asarray(levels, dtype=float)
    if levels.size != 64:
        raise MeasureError(f"trim transfer holds {levels.size} codes, 64 expected")
    return float(np.polyfit(np.arange(64), levels, 1)[0])


def write_transfer(path, codes, offsets):
    lines = ["code offset_uv"] + [f"{code} {offset * 1e6:.3f}" for code, offset in zip(codes, offsets)]
    Path(path).write_text("\n".join(lines) + "\n")


def step_figures(time, out, start, end):
    """Slew (V/s) and single-pole time constant (s) of the move of OUT from start to end.

    Slew is the largest rate on a 1 ns grid. The time constant comes from the error falling
    from 10 % to 1 % of the step, which leaves the slewing part out.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    grid = np.arange(start, end, 1e-9)
    if grid.size < 20:
        raise MeasureError("step window is too short")
    level = sample(time, out, grid)
    final = level[-1]
    step = final - level[0]
    if abs(step) < 0.05:
        raise MeasureError(f"step of {step * 1e3:.1f} mV is too small to measure")
    slew = float(np.max(np.abs(np.diff(level))) / 1e-9)
    error = np.abs(level - final) / abs(step)
    crossings = []
    for fraction in TAU_LEVELS:
        above = np.nonzero(error > fraction)[0]
        if above.size == 0 or above[-1] + 1 >= grid.size:
            raise MeasureError(f"OUT does not settle to {fraction:.0%} of the step")
        index = above[-1]
        e0, e1 = error[index], error[index + 1]
        crossings.append(grid[index] + (e0 - fraction) / (e0 - e1) * 1e-9)
    # the level at the window's end stands for the final value only if OUT was still well before it
    if crossings[1] > start + 0.75 * (end - start):
        raise MeasureError("OUT settles too late in the window to read its final value")
    tau = (crossings[1] - crossings[0]) / math.log(TAU_LEVELS[0] / TAU_LEVELS[1])
    return slew, tau


def phase_ends(table):
    vdd = float(np.max(table["v(clk)"]))
    return rising_edges(table["time"], table["v(clk)"], vdd / 2), falling_edges(table["time"], table["v(clk)"], vdd / 2)


def amplify_levels(table, phases):
    """OUT - VCM before each listed phi2 ends, phases counted from the first falling CLK edge."""
    rises, falls = phase_ends(table)
    ends = [rise for rise in rises if rise > falls[0]] if falls.size else []
    if not ends or max(phases) >= len(ends):
        raise MeasureError("record is too short for the phases asked")
    times = np.array([ends[phase] for phase in phases]) - SAMPLE_LEAD
    return sample(table["time"], table["v(out)"] - table["v(vcm)"], times)


def amplify_window(table, phase):
    """Start and end of phi2 number `phase`, from its falling CLK edge to SAMPLE_LEAD before it ends."""
    rises, falls = phase_ends(table)
    if phase >= falls.size:
        raise MeasureError("record is too short for the phase asked")
    start = falls[phase]
    later = rises[rises > start]
    if later.size == 0:
        raise MeasureError("record ends inside the phase asked")
    return start, later[0] - SAMPLE_LEAD


def autozero_window(table, phase):
    """Rising CLK edge that ends phi2 number `phase`, to SAMPLE_LEAD before the next falling edge."""
    start = amplify_window(table, phase)[1] + SAMPLE_LEAD
    rises, falls = phase_ends(table)
    later = falls[falls > start]
    if later.size == 0:
        raise MeasureError("record ends inside the auto-zero phase asked")
    return start, later[0] - SAMPLE_LEAD


def ramp_levels(gain):
    full_scale = FULL_SCALE[gain]
    return [-full_scale + 2 * full_scale * step / (STEPS - 1) for step in range(STEPS)]


def ramp_changes(gain):
    """(time, differential level) for each change, the first at time 0."""
    changes = [(0.0, ramp_levels(gain)[0])]
    for step, level in enumerate(ramp_levels(gain)[1:], start=1):
        fall = 1.5e-6 + 2e-6 * (FIRST_SAMPLED_EDGE + step - 1)
        changes.append((fall + CHANGE_AFTER_FALL, level))
    return changes


def sample_times(gain):
    """Nominal reading instants, SAMPLE_LEAD before each rising CLK edge that ends a ramp phi2."""
    return [0.5005e-6 + 2e-6 * (FIRST_SAMPLED_EDGE + 1 + step) - SAMPLE_LEAD for step in range(STEPS)]


def pwl(changes, sign):
    """PWL points of one input about vin_cm, each change a 1 ns edge; sign +1 for INP, -1 for INN."""
    def level(difference):
        return f"{{vin_cm{sign * difference / 2:+.6g}}}"

    points = [f"0 {level(changes[0][1])}"]
    for (_, before), (time, after) in zip(changes, changes[1:]):
        points.append(f"{(time - 1e-9) * 1e6:.4f}u {level(before)}")
        points.append(f"{time * 1e6:.4f}u {level(after)}")
    return " ".join(points)


def trim_sources(code):
    return "\n".join(f"Vti{index} trim_in{index} 0 {{vdd*{bit(code, index)}}}" for index in range(6))


def read_samples(path):
    """Model OUT samples written by the ramp testbench: a header line, then time in ns and OUT."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].split() != ["time_ns", "out"]:
        raise MeasureError(f"{path}: no 'time_ns out' header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, 2 expected")
        try:
            rows.append((float(fields[0]) * 1e-9, float(fields[1])))
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    if not rows:
        raise MeasureError(f"{path}: no samples")
    return np.array(rows)


def match_samples(times, samples, tolerance=5e-9):
    """Model OUT at each of `times`, from the sample written nearest to it."""
    values = []
    for time in times:
        nearest = int(np.argmin(np.abs(samples[:, 0] - time)))
        if abs(samples[nearest, 0] - time) > tolerance:
            raise MeasureError(f"no model sample within {tolerance * 1e9:g} ns of {time * 1e6:.4f} us")
        values.append(samples[nearest, 1])
    return np.array(values)


def worst_error(errors):
    """Largest absolute difference over every range, and the range it is in."""
    if not errors:
        raise MeasureError("no range was compared")
    worst = None
    for gain, difference in errors.items():
        difference = np.asarray(difference, dtype=float)
        if difference.size == 0:
            raise MeasureError(f"no step was compared at gain {gain}")
        largest = float(np.max(np.abs(difference)))
        if worst is None or largest > worst[0]:
            worst = (largest, gain)
    return worst


def head(setting, title, logic=None):
    try:
        drawn = "core" in subcircuits_of(Path(setting["netlist"]).read_text())
    except OSError as error:
        raise MeasureError(f"cannot read the cells {setting['netlist']}: {error}") from error
    core = "" if drawn else f".include {ROOT}/circuit/core.spice\n"
    logic_line = f".include {logic}\n" if logic else ""
    return HEAD.format(title=title, header=setting["header"], netlist=setting["netlist"], logic=logic_line,
                       core=core, root=ROOT)


def decks(setting, logic):
    runs = {}
    for gain in (16, 4):
        changes = ramp_changes(gain)
        runs[f"ramp_g{gain}"] = head(setting, f"Cutazi model bench, 32-step ramp at gain {gain}", logic) + RAMP.format(
            root=ROOT, references=REFERENCES, gain16=int(gain == 16), trim_sources=trim_sources(RAMP_CODE),
            inp=pwl(changes, 1), inn=pwl(changes, -1),
            stop=f"{RAMP_STOP * 1e6:g}u", name=f"ramp_g{gain}")
    runs["gain"] = head(setting, "Cutazi model bench, open-loop gain and feedback factors") + STATIC.format(
        root=ROOT, references=REFERENCES, phase1=1, probe=1, trim=MIDSCALE_BITS, probes="", control=GAIN_CONTROL)
    runs["caps"] = head(setting, "Cutazi model bench, capacitances of X, Y and the input plates") + STATIC.format(
        root=ROOT, references=REFERENCES, phase1=1, probe=0, trim=MIDSCALE_BITS, probes=CAPS_PROBES,
        control=caps_control())
    runs["trim"] = head(setting, "Cutazi model bench, OTA input level against the trim code") + STATIC.format(
        root=ROOT, references=REFERENCES, phase1=0, probe=0, trim=trim_bits(), probes="", control=TRIM_CONTROL)
    # The offset that auto-zero leaves comes mostly from S3's charge and from VX - VCM through the
    # finite gain, so it is read from the switched front end with the input shorted at the bench.
    shorted = [(0.0, 0.0)]
    full_scale = [(2e-6 * phase, level) for phase, level in enumerate(STEP_LEVELS)]
    for name, changes, gain4_from, stop, max_step in (("offset", shorted, GAIN4_FROM, SWITCHED_STOP, "20n"),
                                                      ("step", full_scale, STEP_GAIN4_FROM, STEP_STOP, "1n")):
        runs[name] = head(setting, f"Cutazi model bench, switched front end ({name})") + SWITCHED.format(
            root=ROOT, references=REFERENCES, inp=pwl(changes, 1), inn=pwl(changes, -1),
            gain4_from=f"{gain4_from * 1e6:.4f}u", gain4_edge=f"{(gain4_from + 1e-9) * 1e6:.4f}u",
            stop=f"{stop * 1e6:g}u", max_step=max_step, name=name)
    return runs


def run_all(folder, runs, order):
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        jobs = {name: pool.submit(run_ngspice, folder, f"{name}.sp", runs[name]) for name in order}
        for job in jobs.values():
            job.result()


def main():
    setting = corner()
    folder = setting["folder"]
    vvp = ROOT / "build" / "model" / "ramp_tb.vvp"
    if not vvp.is_file():
        raise MeasureError(f"{vvp} is missing: run make model")

    logic = logic_file(folder)
    runs = decks(setting, logic)
    run_all(folder, runs, ["ramp_g16", "gain", "caps", "trim", "offset", "step", "ramp_g4"])
    evaluate(setting, vvp)


def ramp_edges(table, name, times):
    """Measured rising CLK edges nearest to each nominal reading instant plus SAMPLE_LEAD."""
    rises, _ = phase_ends(table)
    edges = []
    for time in times:
        nearest = rises[np.argmin(np.abs(rises - (time + SAMPLE_LEAD)))]
        if abs(nearest - (time + SAMPLE_LEAD)) > 5e-9:
            raise MeasureError(f"{name}: no rising CLK edge near {(time + SAMPLE_LEAD) * 1e6:.4f} us")
        edges.append(nearest)
    return np.array(edges)


def last_phase(table, name, rise):
    """Falling CLK edge that starts the phi2 ended by the rising edge `rise`."""
    _, falls = phase_ends(table)
    before = falls[(falls < rise) & (falls > rise - 1.5e-6)]
    if before.size != 1:
        raise MeasureError(f"{name}: {before.size} falling CLK edges in the period before {rise * 1e6:.4f} us")
    return float(before[0])


def step_comparison(transistors, model, duration):
    """Time to SETTLE_BAND of the final value on each record, and the largest difference between them.

    Each record is (time, out, start) with start at its phi2 edge, and both are read on a 1 ns grid
    from there for `duration`. The final value is each record's own level at the grid's end.
    """
    grid = np.arange(0, duration, 1e-9)
    if grid.size < 20:
        raise MeasureError("step comparison window is too short")
    settle = []
    levels = []
    for time, out, start in (transistors, model):
        levels.append(sample(time, out, start + grid))
        settled = settling_time(time, out, start, start + grid[-1], SETTLE_BAND)
        if settled <= 0:
            raise MeasureError(f"OUT starts within {SETTLE_BAND * 1e3:g} mV of its final value, so no step was seen")
        # the level at the window's end stands for the final value only if OUT settled well before it
        if settled > 0.75 * duration:
            raise MeasureError("OUT settles too late in the window to read its final value")
        settle.append(settled)
    return settle[0], settle[1], float(np.max(np.abs(levels[0] - levels[1])))


def run_model(folder, vvp, name, arguments):
    result = subprocess.run(["vvp", "-n", str(vvp)] + arguments, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the model run {name} failed, see {name}_model.log")


def evaluate(setting, vvp):
    folder = setting["folder"]

    # open-loop gain and feedback factors
    gain = read_values(folder / "gain.txt", ["vx_static", "a0", "beta16", "beta4"])
    a0, beta = gain["a0"], {16: gain["beta16"], 4: gain["beta4"]}

    # gain of each range from the capacitances
    caps = read_values(folder / "caps.txt", CAPS_NAMES)
    terms = network(caps)
    ideal = {gain_value: ideal_gain(terms, gain_value) for gain_value in (16, 4)}
    closed = {gain_value: ideal[gain_value] * loop_factor(a0, beta[gain_value]) for gain_value in (16, 4)}

    # trim transfer at the OTA input, and referred to the input at gain 16 by 1 / (beta G)
    ota_levels, superposition = trim_transfer(read_table(folder / "trim.txt"))
    codes = list(range(64))
    vtrim = trim_step(ota_levels)
    referral = 1 / (beta[16] * ideal[16])
    write_transfer(folder / "trim_transfer.txt", codes, [level * referral for level in ota_levels])

    # offset after auto-zero at code 32, and VX, from the switched run with the input shorted
    offset_run = read_table(folder / "offset.txt")
    vos = {gain_value: float(np.mean(amplify_levels(offset_run, phases))) / closed[gain_value]
           for gain_value, phases in ((16, GAIN16_PHASES), (4, GAIN4_PHASES))}
    vx_time = autozero_window(offset_run, GAIN16_PHASES[-1])[1]
    vx = float(sample(offset_run["time"], offset_run["v(out)"], vx_time)[0])

    # slew and time constant of each range and of auto-zero
    step_run = read_table(folder / "step.txt")
    slew, tau = {}, {}
    for gain_value, phase in STEP_PHASES.items():
        if STEP_LEVELS[phase] >= 0:
            raise MeasureError(f"step phase {phase} does not hold -FS")
        slew[gain_value], tau[gain_value] = step_figures(step_run["time"], step_run["v(out)"],
                                                         *amplify_window(step_run, phase))
    slew_az, tau_az = step_figures(step_run["time"], step_run["v(out)"], *autozero_window(step_run, STEP_AUTOZERO))

    parameters = {"a0": a0, "beta16": beta[16], "beta4": beta[4], **terms, "vx": vx,
                  "vos16_uv": vos[16] * 1e6, "vos4_uv": vos[4] * 1e6, "vtrim_uv": vtrim * 1e6,
                  "tau16_ns": tau[16] * 1e9, "tau4_ns": tau[4] * 1e9, "tau_az_ns": tau_az * 1e9,
                  "slew16": slew[16] * 1e-6, "slew4": slew[4] * 1e-6, "slew_az": slew_az * 1e-6}
    if set(parameters) != set(MODEL_PARAMETERS):
        raise MeasureError("the parameters made here are not the model's plusargs")
    (folder / "model_parameters.txt").write_text("".join(f"{key} = {value:.9g}\n" for key, value in parameters.items()))

    # ramp on transistors and on the model
    errors, records = {}, {}
    for gain_value in (16, 4):
        name = f"ramp_g{gain_value}"
        table = read_table(folder / f"{name}.txt")
        times = sample_times(gain_value)
        edges = ramp_edges(table, name, times)
        transistors = sample(table["time"], table["v(out)"], edges - SAMPLE_LEAD)
        held = sum(int(sample(table["time"], table[f"v(trim{index})"], edges[0] - SAMPLE_LEAD)[0] > setting["vdd"] / 2)
                   << index for index in range(6))
        if held != RAMP_CODE:
            raise MeasureError(f"{name} ran with code {held}, not {RAMP_CODE}")

        ramp_file = folder / f"{name}_levels.txt"
        ramp_file.write_text("".join(f"{time * 1e9:.3f} {setting['vin_cm'] + level / 2:.9f} "
                                     f"{setting['vin_cm'] - level / 2:.9f}\n"
                                     for time, level in ramp_changes(gain_value)))
        samples_file = folder / f"{name}_model.txt"
        arguments = [f"+{key}={value:.9g}" for key, value in parameters.items()]
        arguments += [f"+ramp={ramp_file}", f"+samples={samples_file}", f"+stop_ns={RAMP_STOP * 1e9:g}",
                      f"+code={RAMP_CODE}", f"+g16={int(gain_value == 16)}", "+vcm=0.6"]
        if gain_value == 16:
            rise = times[-1] + SAMPLE_LEAD
            arguments += [f"+wave={folder / STEP_WAVE}", f"+wave_from_ns={(rise - 1.01e-6) * 1e9:.3f}",
                          f"+wave_to_ns={rise * 1e9:.3f}"]
        run_model(folder, vvp, name, arguments)
        model = match_samples(times, read_samples(samples_file))
        errors[gain_value] = transistors - model
        with open(folder / f"{name}_compare.txt", "w") as handle:
            handle.write("step vin_mv transistors_v model_v difference_mv\n")
            for step, (level, high, low) in enumerate(zip(ramp_levels(gain_value), transistors, model)):
                handle.write(f"{step} {level * 1e3:.4f} {high:.6f} {low:.6f} {(high - low) * 1e3:.4f}\n")
        records[gain_value] = table, times, edges

    worst, worst_gain = worst_error(errors)

    # The model's CLK falls exactly 1 us before the rising edge that ends the phase.
    table, times, edges = records[16]
    start = last_phase(table, "ramp_g16", edges[-1])
    wave = read_samples(folder / STEP_WAVE)
    settle_transistors, settle_model, step_difference = step_comparison(
        (table["time"], table["v(out)"], start), (wave[:, 0], wave[:, 1], times[-1] + SAMPLE_LEAD - 1e-6),
        edges[-1] - SAMPLE_LEAD - start)

    print("gain.sp, static phases, AC: open-loop gain in auto-zero at 1 Hz, feedback factors at 100 kHz")
    emit("a0", a0)
    emit("a0_db", 20 * math.log10(a0))
    emit("beta_g16", beta[16])
    emit("beta_g4", beta[4])
    print(f"caps.sp, static phases, AC at {CAPS_FREQUENCY:g} Hz: capacitances in fF for the charge equations")
    for key, value in terms.items():
        emit(key, value)
    for gain_value in (16, 4):
        emit(f"imbalance_g{gain_value}_ff", terms[f"cf{gain_value}_ff"] + terms[f"cx{gain_value}_ff"]
             - terms[f"cy{gain_value}_ff"])
    emit("cap_ratio_g16", terms["cs_ff"] / terms["cf16_ff"])
    emit("cap_ratio_g4", terms["cs_ff"] / terms["cf4_ff"])
    emit("ideal_gain_g16", ideal[16])
    emit("ideal_gain_g4", ideal[4])
    emit("gain_g16", closed[16])
    emit("gain_g4", closed[4])
    print("step.sp, switched front end: slew and time constant of the steps from VX to -FS in each range")
    print("and of the auto-zero step from +FS at gain 16 to VX")
    emit("tau_g16_ns", tau[16] * 1e9)
    emit("tau_g4_ns", tau[4] * 1e9)
    emit("tau_az_ns", tau_az * 1e9)
    emit("slew_g16_v_per_us", slew[16] * 1e-6)
    emit("slew_g4_v_per_us", slew[4] * 1e-6)
    emit("slew_az_v_per_us", slew_az * 1e-6)
    print("trim.sp, static amplify phase with the OTA closed at DC, code 0 and each bit: trim_transfer.txt")
    emit("vtrim_ota_uv", vtrim * 1e6)
    emit("trim_superposition_uv", superposition * 1e6)
    emit("trim_step_g16_uv", vtrim * referral * 1e6)
    print("offset.sp, switched front end with the input shorted, code 32")
    emit("offset_g16_uv", vos[16] * 1e6)
    emit("offset_g4_uv", vos[4] * 1e6)
    emit("vx", vx)
    print(f"ramp_g16.sp, last phase (+FS at gain 16 from VX) against the model: time to {SETTLE_BAND * 1e3:g} mV")
    print("of the final value from the falling CLK edge, and the largest difference in the phase")
    emit("step_g16_settle_transistors_ns", settle_transistors * 1e9)
    emit("step_g16_settle_model_ns", settle_model * 1e9)
    emit("step_g16_difference_mv", step_difference * 1e3)
    print(f"ramp_g16.sp and ramp_g4.sp against the model, code {RAMP_CODE}")
    for gain_value, difference in errors.items():
        emit(f"error_g{gain_value}_mv", float(np.max(np.abs(difference))) * 1e3)
    emit("worst_gain", worst_gain)
    emit("error_mv", worst * 1e3)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
