"""Offset bench: trim search at 27 C and 1.2 V, then the code held at the corner.

Run by signoff as a command bench once for each corner and mismatch sample. The search and the
hold step are two ngspice processes on the same netlist and seed, so both see the same mismatch
draw.
"""

import sys
from pathlib import Path

import numpy as np

from .runner import ROOT, corner, logic_file, run_ngspice, subcircuits_of
from .waveform import MeasureError, emit, falling_edges, read_table, rising_edges, sample

SAMPLE_LEAD = 20e-9

SEARCH_VDD = 1.2
SEARCH_TEMP = 27
SEARCH_STOP = 35e-6
SEARCH_DECISIONS = 6
HOLD_STOP = 16.6e-6
# amplify phases from the first falling CLK edge; the hold step loads the found code at 7.5 us
# and takes gain 4 from 12.5 us
UNTRIMMED_PHASES = (1, 2)
TRIMMED_PHASES = (3, 4)
GAIN4_PHASES = (6, 7)

CIRCUIT = """Cutazi offset after auto-zero and trim
.include {header}
.include {netlist}
.include {logic}
{core}
.include {root}/circuit/afe.spice
.include {root}/circuit/cutazi.spice
.include {root}/benches/include/clock.spice

.param vsupply={vsupply}
.param trim_found={trim_found}
.param search={search}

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
Vcal cal 0 pwl(0 0 1u 0 1.001u {{vsupply*search}})

* hold step: gain 16 until 11 us, then gain 4
Vrange range 0 pwl(0 {{vsupply}} 11u {{vsupply}} 11.001u {{vsupply*search}})

* hold step: mid-scale code first, then the code found
Vtload trim_load 0 pwl(0 0 0.3u 0 0.301u {{vsupply*(1-search)}} 2.8u {{vsupply*(1-search)}} 2.801u 0
+ 6.8u 0 6.801u {{vsupply*(1-search)}} 7.8u {{vsupply*(1-search)}} 7.801u 0)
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

SEARCH_CONTROL = """option temp={temp}
tran 20n {stop} uic
wrdata search.txt v(clk) v(cal_done) v(cal_clip) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.q)"""

HOLD_CONTROL = """tran 20n {stop} uic
wrdata hold.txt v(clk) v(out) v(vcm) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)"""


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


def search_codes(table):
    """Codes that the two searches ended at, read from the trial code and the latch.

    Each bit takes one decision, on a falling CLK edge; the last one comes on the edge that
    raises CAL_DONE. The second search inverts the latch output.
    """
    vdd = float(np.max(table["v(clk)"]))
    time = table["time"]
    edges = falling_edges(time, table["v(clk)"], vdd / 2)
    done = sample(time, table["v(cal_done)"], edges + 0.5e-6) > vdd / 2
    if not done.any():
        raise MeasureError("calibration did not finish")
    last = int(np.argmax(done))
    if last + 1 < 2 * SEARCH_DECISIONS:
        raise MeasureError("too few decisions before CAL_DONE")
    codes = []
    for search, edge in enumerate((last - SEARCH_DECISIONS, last)):
        before = edges[edge] - SAMPLE_LEAD
        trial = code_at(table, before, "xdut.t")
        q = int(sample(time, table["v(xdut.q)"], before)[0] > vdd / 2)
        keep = q ^ search
        codes.append((trial & ~1) | keep)
    return codes


def phase_offsets(table, phases, gain):
    vdd = float(np.max(table["v(clk)"]))
    ends = rising_edges(table["time"], table["v(clk)"], vdd / 2)
    if max(phases) + 1 >= len(ends):
        raise MeasureError("hold record is too short")
    times = ends[[phase + 1 for phase in phases]] - SAMPLE_LEAD
    out = sample(table["time"], table["v(out)"], times)
    vcm = sample(table["time"], table["v(vcm)"], times)
    return float(np.mean(out - vcm) / gain)


def deck(setting, logic, vsupply, search, trim_found, control, first=32):
    # the drawn core comes extracted with the cells once it is listed
    try:
        drawn = "core" in subcircuits_of(Path(setting["netlist"]).read_text())
    except OSError as error:
        raise MeasureError(f"cannot read the cells {setting['netlist']}: {error}") from error
    core = "" if drawn else f".include {ROOT}/circuit/core.spice"
    return CIRCUIT.format(header=setting["header"], netlist=setting["netlist"], logic=logic, root=ROOT, core=core,
                          vsupply=vsupply, search=search, trim_found=trim_found,
                          vin_cm=setting["vin_cm"], trim_sources=trim_sources(first), control=control)


def main():
    setting = corner()
    folder = setting["folder"]

    # The search is elaborated with one vote a bit, because a transient has no device
    # noise and repeated decisions are identical.
    logic = logic_file(folder, votes1=True)
    control = SEARCH_CONTROL.format(temp=SEARCH_TEMP, stop=f"{SEARCH_STOP * 1e6:g}u")
    run_ngspice(folder, "search.sp", deck(setting, logic, SEARCH_VDD, 1, 32, control))
    search = read_table(folder / "search.txt")
    end = search["time"][-1]
    code = code_at(search, end - 0.1e-6, "trim")
    clipped = sample(search["time"], search["v(cal_clip)"], end)[0] > SEARCH_VDD / 2
    first, second = search_codes(search)
    if (first + second + 1) >> 1 != code:
        raise MeasureError(f"search codes {first} and {second} do not give the held code {code}")

    control = HOLD_CONTROL.format(stop=f"{HOLD_STOP * 1e6:g}u")
    run_ngspice(folder, "hold.sp", deck(setting, logic, setting["vdd"], 0, code, control))
    hold = read_table(folder / "hold.txt")
    held = code_at(hold, hold["time"][-1], "trim")
    if held != code:
        raise MeasureError(f"hold step ran with code {held}, the search found {code}")
    untrimmed = phase_offsets(hold, UNTRIMMED_PHASES, 16)
    trimmed = phase_offsets(hold, TRIMMED_PHASES, 16)
    gain4 = phase_offsets(hold, GAIN4_PHASES, 4)

    emit("code", code)
    emit("code_first", first)
    emit("code_second", second)
    emit("clipped", int(clipped))
    emit("untrimmed_g16_signed_uv", untrimmed * 1e6)
    emit("trimmed_g16_signed_uv", trimmed * 1e6)
    emit("trimmed_g4_signed_uv", gain4 * 1e6)
    emit("untrimmed_g16_uv", abs(untrimmed) * 1e6)
    emit("trimmed_g16_uv", abs(trimmed) * 1e6)
    emit("trimmed_g4_uv", abs(gain4) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
