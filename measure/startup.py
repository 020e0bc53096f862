"""Start-up bench: benches/startup.sp after a supply ramp of 1 us and of 10 us, at the corner."""

import sys

from .runner import ROOT, bench_deck, corner, environment, logic_file, run_ngspice
from .waveform import MeasureError, emit, read_table
from .wholecircuit import STARTUP_RAMPS, startup_figures, startup_ranges

DECK = ROOT / "benches" / "startup.sp"
RECORD_AFTER_RAMP = 22e-6


def main():
    setting = corner()
    corner_name = environment("SIGNOFF_CORNER")
    # a corner without design values fails before the runs
    startup_ranges(corner_name)
    folder = setting["folder"]
    logic = logic_file(folder)
    tables = {}
    for name, ramp in STARTUP_RAMPS.items():
        stop = ramp + RECORD_AFTER_RAMP
        text = bench_deck(DECK, setting["header"], setting["netlist"], logic, replace=[
            (".param tramp=1u", f".param tramp={ramp:g}"),
            ("tran 20n 23u uic", f"tran 20n {stop * 1e6:g}u uic"),
            ("wrdata startup.txt", f"wrdata startup_{name}.txt")])
        run_ngspice(folder, f"startup_{name}.sp", text)
        tables[name] = read_table(folder / f"startup_{name}.txt")
    for name, value in startup_figures(tables, corner_name).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
