"""Synthetic bench records for the measurement tests."""

import numpy as np

VDD = 1.2
PERIOD = 2e-6
FIRST_EDGE = 0.5e-6


def clocked_table(phases, out_of_phase, extra=None, step=10e-9):
    """A record with CLK and OUT, where OUT holds out_of_phase(k) through amplify phase k."""
    stop = FIRST_EDGE + PERIOD * (phases + 1) + 0.1e-6
    time = np.arange(0, stop, step)
    position = (time - FIRST_EDGE) % PERIOD
    clock = np.where((time >= FIRST_EDGE) & (position < PERIOD / 2), VDD, 0.0)
    phase = np.floor((time - FIRST_EDGE - PERIOD / 2) / PERIOD).astype(int)
    out = np.array([out_of_phase(k) for k in phase])
    table = {"time": time, "v(clk)": clock, "v(out)": out, "v(vcm)": np.full(time.size, 0.6)}
    for name, value in (extra or {}).items():
        table[name] = np.full(time.size, value)
    return table
