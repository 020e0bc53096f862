"""Whole-circuit runs that no row holds, for the make targets of the design review.

trim_step: codes 16 and 48 held in turn, the trim step in uV a code (R2).
midscale: code 32 held, the offset before trim (R1).
offset_drift: the code found at 27 C and 1.2 V, held over supply and temperature (R11).
"""

import sys
from concurrent.futures import ThreadPoolExecutor

from . import offset
from .runner import corner, logic_file, run_ngspice
from .waveform import MeasureError, emit, read_table

FIRST_PHASES = (1, 2)
SECOND_PHASES = (3, 4)
STOP = "11u"

DRIFT_SUPPLIES = (1.08, 1.32)
DRIFT_TEMPS = (0, 105)
# two ngspice processes at a time, the project's share of the machine
DRIFT_WORKERS = 2


def held_offsets(first, second):
    setting = corner()
    folder = setting["folder"]
    logic = logic_file(folder)
    control = offset.HOLD_CONTROL.format(stop=STOP)
    run_ngspice(folder, "hold.sp", offset.deck(setting, logic, setting["vdd"], 0, second, control, first=first))
    table = read_table(folder / "hold.txt")
    return (offset.phase_offsets(table, FIRST_PHASES, 16), offset.phase_offsets(table, SECOND_PHASES, 16))


def drift(offsets):
    """Mean drift in uV per 100 mV of supply and per 10 C from the offsets in V at the
    four corners of DRIFT_SUPPLIES x DRIFT_TEMPS, keyed (vdd, temp)."""
    low_vdd, high_vdd = DRIFT_SUPPLIES
    cold, hot = DRIFT_TEMPS
    missing = [(vdd, temp) for vdd in DRIFT_SUPPLIES for temp in DRIFT_TEMPS if (vdd, temp) not in offsets]
    if missing:
        raise MeasureError(f"no offset at {', '.join(f'{vdd:g} V {temp:g} C' for vdd, temp in missing)}")
    supply = sum(offsets[(high_vdd, temp)] - offsets[(low_vdd, temp)] for temp in DRIFT_TEMPS) / 2
    heat = sum(offsets[(vdd, hot)] - offsets[(vdd, cold)] for vdd in DRIFT_SUPPLIES) / 2
    return (supply * 1e6 / ((high_vdd - low_vdd) / 0.1), heat * 1e6 / ((hot - cold) / 10))


def label(vdd, temp):
    return f"{vdd:.2f}v_{temp:g}c".replace(".", "p")


def hold_at(setting, logic, code, vdd, temp):
    """Offsets before and after trim with the code held at one supply and temperature."""
    folder = setting["folder"]
    name = label(vdd, temp)
    control = f"option temp={temp}\n" + offset.HOLD_CONTROL.format(stop=STOP).replace("hold.txt", f"hold_{name}.txt")
    run_ngspice(folder, f"hold_{name}.sp", offset.deck(setting, logic, vdd, 0, code, control))
    table = read_table(folder / f"hold_{name}.txt")
    held = offset.code_at(table, table["time"][-1], "trim")
    if held != code:
        raise MeasureError(f"hold at {vdd:g} V and {temp:g} C ran with code {held}, the search found {code}")
    return offset.phase_offsets(table, FIRST_PHASES, 16), offset.phase_offsets(table, SECOND_PHASES, 16)


def offset_drift():
    setting = corner()
    folder = setting["folder"]
    # A transient has no device noise, so the search runs the short tracking length.
    logic = logic_file(folder, short=True)

    control = offset.SEARCH_CONTROL.format(temp=offset.SEARCH_TEMP, stop=f"{offset.SEARCH_STOP * 1e6:g}u")
    run_ngspice(folder, "search.sp", offset.deck(setting, logic, offset.SEARCH_VDD, 1, 32, control))
    search = read_table(folder / "search.txt")
    code = offset.code_at(search, search["time"][-1] - 0.1e-6, "trim")
    first, second, held = offset.search_codes(search)
    if held != code:
        raise MeasureError(f"search codes {first:g} and {second:g} do not give the held code {code}")
    emit("code", code)

    points = [(offset.SEARCH_VDD, offset.SEARCH_TEMP)]
    points += [(vdd, temp) for vdd in DRIFT_SUPPLIES for temp in DRIFT_TEMPS]
    with ThreadPoolExecutor(max_workers=DRIFT_WORKERS) as pool:
        jobs = {point: pool.submit(hold_at, setting, logic, code, *point) for point in points}
        results = {point: job.result() for point, job in jobs.items()}

    for (vdd, temp), (untrimmed, trimmed) in results.items():
        emit(f"untrimmed_{label(vdd, temp)}_uv", untrimmed * 1e6)
        emit(f"trimmed_{label(vdd, temp)}_uv", trimmed * 1e6)
    per_supply, per_temp = drift({point: trimmed for point, (_, trimmed) in results.items()})
    emit("trimmed_drift_uv_per_100mv", per_supply)
    emit("trimmed_drift_uv_per_10c", per_temp)


def main(argv):
    modes = ("trim_step", "midscale", "offset_drift")
    if len(argv) != 2 or argv[1] not in modes:
        raise MeasureError("usage: python3 -m measure.review " + "|".join(modes))
    if argv[1] == "trim_step":
        low, high = held_offsets(16, 48)
        emit("offset_code16_uv", low * 1e6)
        emit("offset_code48_uv", high * 1e6)
        emit("step_uv", (low - high) / 32 * 1e6)
    elif argv[1] == "midscale":
        mid, _ = held_offsets(32, 32)
        emit("untrimmed_g16_signed_uv", mid * 1e6)
    else:
        offset_drift()


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
