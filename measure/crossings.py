"""Write doc/crossings.rst from the output of make crossings.

Run as `python3 -m measure.crossings RESULTS OUTPUT`. RESULTS holds, for each bench, a line
`== BENCH seconds=N` and then what `signoff sim` printed for it.
"""

import re
import sys
from pathlib import Path

from .waveform import MeasureError

CORNERS = [
    ("slow_cold", "ss", "1.08 V", "0 C", "wcs", "0.6 V"),
    ("fast_hot_low", "ff", "1.08 V", "105 C", "bcs", "0.4 V"),
    ("tt_wcs", "tt", "1.2 V", "27 C", "wcs", "0.6 V"),
    ("tt_bcs", "tt", "1.2 V", "27 C", "bcs", "0.6 V"),
    ("sf_low", "sf", "1.08 V", "105 C", "typical", "0.4 V"),
    ("sf_high", "sf", "1.32 V", "105 C", "typical", "0.8 V"),
    ("fs_low", "fs", "1.08 V", "105 C", "typical", "0.4 V"),
    ("fs_high", "fs", "1.32 V", "105 C", "typical", "0.8 V"),
]
CORNER_NAMES = [corner[0] for corner in CORNERS]

# crossings of signoff/cutazi_crossings.toml, whose loop bench runs on the extracted core in CI
# and again here as loop_extracted
EXTRACTED_CORNERS = [
    ("ss_cold_bcs_cm04", "ss", "1.08 V", "0 C", "bcs", "0.4 V"),
    ("ss_cold_bcs_cm08", "ss", "1.08 V", "0 C", "bcs", "0.8 V"),
]

# benches run at some crossings only
BENCH_CORNERS = {"gain": ["fast_hot_low"], "loop_extracted": [corner[0] for corner in EXTRACTED_CORNERS]}

# Budgets of the design that no row holds, as (least, greatest, what the budget is).
BUDGETS = {
    ("inswitch_ron", "s2_ron_max"): (None, 1800, "S2 under 1.8 kOhm, so (1 kOhm + Ron) Cs stays within 10 ns"),
    ("inswitch_ron", "short_ron_max"): (None, 1800, "calibration short under 1.8 kOhm"),
    ("tgate_ron", "s5_ron_max"): (None, 5000, "S5 under 5 kOhm over the OUT swing"),
    ("clkgen_timing", "lead_e_ns"): (0, None, "phi1e opens ahead of phi1"),
    ("clkgen_timing", "gap_12_strict_ns"): (0, None, "phi1 low before phi2 rises"),
    ("clkgen_timing", "gap_2e_strict_ns"): (0, None, "phi2 low before phi1e rises"),
    ("rangectl_timing", "g4_after_phi2_low_ns"): (0, None, "range lines move only once phi2 is low"),
    ("rangectl_timing", "g16_after_phi2_low_ns"): (0, None, "range lines move only once phi2 is low"),
    ("rangectl_timing", "g4_break_before_make_ns"): (0, None, "hold pair off before the join pair turns on"),
    ("rangectl_timing", "g16_break_before_make_ns"): (0, None, "join pair off before the hold pair turns on"),
    ("latch_resolve", "wrong_decisions"): (None, 0, "every latch decision right at +-0.3 mV"),
    ("bias_startup", "startup_worst_ratio"): (0.9, None, "every bias branch at 90 % of its current in time"),
    ("dac_step", "uv_per_lsb_drift_pct"): (None, 5, "trim step within 5 % of its value at 27 C"),
}

FIGURE = re.compile(r"^([A-Za-z_][\w.]*)=(\S+)$")
HEADER = re.compile(r"^== (\w+) seconds=(\d+)$")


def parse_results(text):
    """Benches in run order: {bench: {"seconds": s, "runs": {corner: figures or error}, "rows": [...]}}."""
    benches = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        if not line:
            continue
        header = HEADER.match(line)
        if header:
            current = {"seconds": int(header.group(2)), "runs": {}, "rows": [], "errors": []}
            benches[header.group(1)] = current
            continue
        if current is None:
            raise MeasureError(f"line {number}: output before the first bench header")
        if line.startswith("row "):
            current["rows"].append(line[4:])
            continue
        if line.startswith("Not a sign-off"):
            continue
        if line.startswith("SIGNOFF "):
            current["errors"].append(line)
            continue
        bench = list(benches)[-1]
        prefix = re.match(rf"^{re.escape(bench)} (\w+): (.*)$", line)
        if not prefix:
            raise MeasureError(f"line {number}: not a line of bench {bench}: {line}")
        corner, rest = prefix.groups()
        # signoff sim shortens a long line and ends it with the count of figures left out
        shortened = re.search(r" and (\d+) more$", rest)
        if shortened and "=" in rest:
            current["left_out"] = max(current.get("left_out", 0), int(shortened.group(1)))
            rest = rest[:shortened.start()]
        parts = rest.split(", ")
        matches = [FIGURE.match(part) for part in parts]
        if all(matches):
            figures = {}
            for match in matches:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    figures = None
                    break
            current["runs"][corner] = figures if figures is not None else rest
        else:
            current["runs"][corner] = rest
    if not benches:
        raise MeasureError("no bench in the results")
    return benches


def outside(value, least, greatest):
    """A bound of zero is strict, so a gap of exactly 0 ns fails."""
    if value != value:
        return True
    if least is not None and (value < least or (least == 0 and value <= 0)):
        return True
    return greatest is not None and value > greatest


def failures(benches):
    """Every run that gave no figures, every missed budget and every row that is not met."""
    found = []
    for bench, result in benches.items():
        found += [f"{bench}: {error}" for error in result["errors"]]
        for corner in BENCH_CORNERS.get(bench, CORNER_NAMES):
            run = result["runs"].get(corner)
            if run is None and result["errors"]:
                continue
            if run is None:
                found.append(f"{bench} at {corner}: no output")
            elif isinstance(run, str):
                found.append(f"{bench} at {corner}: {run}")
            else:
                for (budget_bench, figure), (least, greatest, about) in BUDGETS.items():
                    if budget_bench != bench:
                        continue
                    if figure not in run:
                        found.append(f"{bench} at {corner}: no figure {figure}")
                        continue
                    value = run[figure]
                    if outside(value, least, greatest):
                        found.append(f"{bench} at {corner}: {figure} = {value:g}, against the budget ({about})")
        for row in result["rows"]:
            if not re.match(r"^\w+, met\b", row):
                found.append(f"{bench}: row {row}")
    return found


def table(bench, result):
    corners = BENCH_CORNERS.get(bench, CORNER_NAMES)
    names = []
    for corner in corners:
        run = result["runs"].get(corner)
        if isinstance(run, dict):
            names += [name for name in run if name not in names]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in corners]
    for name in names:
        lines.append(f"   * - ``{name}``")
        for corner in corners:
            run = result["runs"].get(corner)
            if isinstance(run, dict) and name in run:
                lines.append(f"     - {run[name]:.4g}")
            else:
                lines.append("     - failed" if run is not None else "     - not run")
    return lines


def render(benches, command):
    out = ["..", "   Generated by measure/crossings.py from the output of make crossings. Do not edit.", "",
           "Crossings", "=========", "",
           "Each block's shortest bench was run once at the crossings of process, supply, temperature",
           "and passives that the specification's ranges allow, outside CI, on the schematic. The run",
           f"was ``{command}``, which calls ``signoff sim benches/crossings.toml`` for each bench.",
           "loop_extracted is the loop bench of ``signoff/cutazi_crossings.toml`` on the extracted core,",
           "at the last two crossings below, where CI holds its auto-zero margin as a row.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - Crossing", "     - MOS", "     - VDD", "     - Temperature", "     - Passives",
           "     - Input common mode"]
    for corner in CORNERS + EXTRACTED_CORNERS:
        out.append(f"   * - {corner[0]}")
        out += [f"     - {item}" for item in corner[1:]]
    out += ["", "Failures", "--------", ""]
    found = failures(benches)
    if found:
        out.append("These runs gave no figure, or missed a budget or a row of the specification. Their")
        out.append("causes, and what was done, are in doc/design_notes.rst under \"Crossings\".")
        out.append("")
        out += [f"* {item}" for item in found]
    else:
        out.append("No run failed, and every budget and row below was met.")
    out += ["", "Rows of the specification", "-------------------------", "",
            "The benches that carry rows print signoff's verdict over the crossings, worst first.", ""]
    for bench, result in benches.items():
        out += [f"* {bench}: {row}" for row in result["rows"]]
    out += ["", "Budgets", "-------", "", "These budgets of the design hold no row, and the script checks them:", ""]
    out += [f"* ``{bench}.{figure}``: {about}" for (bench, figure), (_, _, about) in BUDGETS.items()]
    out += ["", "Figures", "-------", ""]
    for bench, result in benches.items():
        out += [bench, "~" * len(bench), "", f"Wall time {result['seconds']} s on two cores."]
        if result.get("left_out"):
            out.append(f"signoff sim printed all but the last {result['left_out']} figures of each run.")
        out.append("")
        out += table(bench, result)
        out.append("")
    return "\n".join(out)


def main(argv):
    if len(argv) != 3:
        raise MeasureError("usage: python3 -m measure.crossings RESULTS OUTPUT")
    try:
        text = Path(argv[1]).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {argv[1]}: {error}") from error
    benches = parse_results(text)
    Path(argv[2]).write_text(render(benches, "make crossings"))
    print(f"{argv[2]}: {len(failures(benches))} failures listed")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(2)
