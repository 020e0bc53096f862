"""Whole-circuit runs that no row holds, for the make targets of the design review.

trim_step: codes 16 and 48 held in turn, the trim step in uV a code (R2).
midscale: code 32 held, the offset before trim (R1).
"""

import sys

from . import offset
from .runner import corner, logic_file, run_ngspice
from .waveform import MeasureError, emit, read_table

FIRST_PHASES = (1, 2)
SECOND_PHASES = (3, 4)
STOP = "11u"


def held_offsets(first, second):
    setting = corner()
    folder = setting["folder"]
    logic = logic_file(folder)
    control = offset.HOLD_CONTROL.format(stop=STOP)
    run_ngspice(folder, "hold.sp", offset.deck(setting, logic, setting["vdd"], 0, second, control, first=first))
    table = read_table(folder / "hold.txt")
    return (offset.phase_offsets(table, FIRST_PHASES, 16), offset.phase_offsets(table, SECOND_PHASES, 16))


def main(argv):
    if len(argv) != 2 or argv[1] not in ("trim_step", "midscale"):
        raise MeasureError("usage: python3 -m measure.review trim_step|midscale")
    if argv[1] == "trim_step":
        low, high = held_offsets(16, 48)
        emit("offset_code16_uv", low * 1e6)
        emit("offset_code48_uv", high * 1e6)
        emit("step_uv", (low - high) / 32 * 1e6)
    else:
        mid, _ = held_offsets(32, 32)
        emit("untrimmed_g16_signed_uv", mid * 1e6)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
