"""Logic bench: the calibration search around the model with a noisy latch, and the reset test."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .waveform import MeasureError, emit

ROOT = Path(__file__).resolve().parent.parent

SEARCH_SOURCES = ["tb/cal_tb.sv", "rtl/cal.sv", "model/cutazi.sv"]
RESET_SOURCES = ["tb/reset_tb.sv", "rtl/cal.sv"]

# model plusarg of the input-referred offset at gain 16, in uV
OFFSET_PLUSARG = "vos16_uv"
# two transfer runs find how the plusarg moves the true code, so its sign and scale are not assumed
PROBE_OFFSET = 300.0

# true code and seeded runs of each case
# Beyond a rail every search clips, and near one the latch offset takes one search to the rail.
# Neither needs statistics.
CASES = {"code24": (24.3, 200), "code32": (31.6, 200), "code40": (40.7, 200), "bit5": (32.0, 200),
         "rail_low": (-8.0, 20), "rail_high": (71.0, 20), "near_low": (0.5, 20),
         "near_high": (62.5, 20)}
CASE_PLACEMENT = 0.25
STATISTICS_RANGE = (4.0, 59.0)
PROCESSES = 2
TIMEOUT = 900
# Time step of the model's OUT. The latch reads OUT settled, which reads the same at 1 and 20 ns,
# and the coarse step keeps the bench's runs to a few minutes.
STEP_NS = 20

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRANSFER = re.compile(rf"transfer true_code=({NUMBER}) step_uv=({NUMBER})")
STATISTICS = re.compile(rf"case runs=(\d+) mean_error_uv=({NUMBER}) sigma_lsb=({NUMBER}) "
                        rf"clip_runs=(\d+) done_periods=({NUMBER})")
CLIP_ONLY = re.compile(rf"case runs=(\d+) clip_runs=(\d+) done_periods=({NUMBER})")
FAILED = re.compile(r"fail \S.* run=-?\d+ time_ns=" + NUMBER)
FAILURES = re.compile(r"failures = (\d+)")
UNKNOWN = re.compile(r"unknown_outputs = (\d+)")


def parse_search(text):
    """Figures of one run of tb/cal_tb.sv; every line must be one that the bench prints."""
    result = {"failed": []}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if match := TRANSFER.fullmatch(line):
            result["true_code"] = float(match.group(1))
            result["step_uv"] = float(match.group(2))
        elif match := STATISTICS.fullmatch(line):
            result["runs"] = int(match.group(1))
            result["mean_error_uv"] = float(match.group(2))
            result["sigma_lsb"] = float(match.group(3))
            result["clip_runs"] = int(match.group(4))
            result["done_periods"] = float(match.group(5))
        elif match := CLIP_ONLY.fullmatch(line):
            result["runs"] = int(match.group(1))
            result["clip_runs"] = int(match.group(2))
            result["done_periods"] = float(match.group(3))
        elif FAILED.fullmatch(line):
            result["failed"].append(line)
        elif match := FAILURES.fullmatch(line):
            if "failures" in result:
                raise MeasureError("two failure counts in one run")
            result["failures"] = int(match.group(1))
        else:
            raise MeasureError(f"unparsed line from the logic bench: {line!r}")
    for key in ("true_code", "step_uv", "failures"):
        if key not in result:
            raise MeasureError(f"the logic bench printed no {key}")
    if result["failures"] != len(result["failed"]):
        raise MeasureError(f"the logic bench counted {result['failures']} failures and printed "
                           f"{len(result['failed'])}")
    return result


def parse_reset(text):
    """Unknown outputs of tb/reset_tb.sv."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != 1:
        raise MeasureError(f"the reset test printed {len(lines)} lines, not one")
    match = UNKNOWN.fullmatch(lines[0])
    if not match:
        raise MeasureError(f"unparsed line from the reset test: {lines[0]!r}")
    return int(match.group(1))


def offset_for(target, code_at_zero, code_at_probe):
    """Offset plusarg that puts the true code at target, from two transfer runs."""
    codes_per_unit = (code_at_probe - code_at_zero) / PROBE_OFFSET
    if codes_per_unit == 0:
        raise MeasureError("the model's offset does not move the true code")
    return (target - code_at_zero) / codes_per_unit


def run(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{command[0]} timed out after {TIMEOUT} s") from error
    if done.returncode != 0:
        raise MeasureError(f"{' '.join(command)} exited with {done.returncode}:\n"
                           f"{done.stdout}{done.stderr}")
    return done.stdout


def compile_bench(folder, name, sources):
    paths = [str(ROOT / source) for source in sources]
    for path in paths:
        if not Path(path).is_file():
            raise MeasureError(f"missing source {path}")
    run(["iverilog", "-g2012", "-o", name] + paths, folder)
    return folder / name


def search(folder, bench, offset, runs, seed):
    text = run(["vvp", "-n", str(bench), f"+{OFFSET_PLUSARG}={offset:.6f}", f"+runs={runs}",
                f"+seed={seed}", f"+step_ns={STEP_NS}"], folder)
    return parse_search(text)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(folder)

    bench = compile_bench(folder, "cal_tb.vvp", SEARCH_SOURCES)
    reset = compile_bench(folder, "reset_tb.vvp", RESET_SOURCES)

    unknown = parse_reset(run(["vvp", "-n", str(reset)], folder))

    # true code against the offset plusarg
    at_zero = search(folder, bench, 0.0, 0, 1)
    at_probe = search(folder, bench, PROBE_OFFSET, 0, 1)
    failures = at_zero["failures"] + at_probe["failures"]

    # cases, two Icarus processes at a time
    offsets = {name: offset_for(target, at_zero["true_code"], at_probe["true_code"])
               for name, (target, _) in CASES.items()}
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        futures = {name: pool.submit(search, folder, bench, offsets[name], runs, 1000 * (index + 1))
                   for index, (name, (_, runs)) in enumerate(CASES.items())}
        results = {name: future.result() for name, future in futures.items()}

    for name, result in results.items():
        target, runs = CASES[name]
        inside = STATISTICS_RANGE[0] <= target <= STATISTICS_RANGE[1]
        if 0 <= target <= 63 and abs(result["true_code"] - target) > CASE_PLACEMENT:
            raise MeasureError(f"case {name} sits at code {result['true_code']}, not {target}")
        if result.get("runs") != runs:
            raise MeasureError(f"case {name} printed no statistics of {runs} runs")
        if inside and "sigma_lsb" not in result:
            raise MeasureError(f"case {name} printed no code statistics")
        for line in result["failed"][:5]:
            print(f"{name}: {line}", file=sys.stderr)
        failures += result["failures"]
        emit(f"true_code_{name}", result["true_code"])
        if inside:
            emit(f"sigma_lsb_{name}", result["sigma_lsb"])
            emit(f"mean_error_uv_{name}", result["mean_error_uv"])
        emit(f"clip_runs_{name}", result["clip_runs"])
        emit(f"done_periods_{name}", result["done_periods"])

    emit("step_uv", at_zero["step_uv"])
    emit("failures", failures)
    emit("unknown_outputs", unknown)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
