"""Gain error that the wiring of the extracted core adds, from charge conservation in the amplify phase."""

import collections
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasureError, emit
from .xout import capacitors, subcircuit_lines

UNIT = 200e-15

# Gate and junction capacitance on each OTA input, which the wiring netlist does not carry. With
# 240 fF the estimate moves by -1.14 % (gain 16) and -0.65 % (gain 4) for 20 fF added from Y to
# ground, against -1.16 % and -0.65 % from the gain bench at tt.
DEVICE = 240e-15

# plates of the array, top plate first
PLATES = (("x", "botp", 16), ("y", "botn", 16), ("x", "cfo", 1), ("xe", "cfoe", 3), ("y", "vcm", 1), ("ye", "vcm", 3))

FLOATING = ("x", "y", "plates")


def wiring(text, cell="core"):
    """Capacitors of one subcircuit, summed by unordered net pair: {(a, b): farads}."""
    found = capacitors(subcircuit_lines(text, cell))
    nets = {net for pair in found for net in pair}
    for net in ("x", "y"):
        if net not in nets:
            raise MeasureError(f"no wiring capacitance on {net} in {cell}")
    return dict(found)


def amplify_gain(capacitors, gain16, device=DEVICE, unit=UNIT):
    """OUT over INP - INN with an ideal OTA, from the charge on X, Y and the joined input plates."""
    total = collections.defaultdict(float)
    for pair, value in capacitors.items():
        total[tuple(sorted(pair))] += value
    for top, bottom, count in PLATES:
        total[tuple(sorted((top, bottom)))] += count * unit
    total["vss", "x"] += device
    total["vss", "y"] += device

    # In phi2 the idle units are held at gain 16 and joined at gain 4.
    group = {"x": "x", "y": "y", "botp": "plates", "botn": "plates", "cfo": "out", "fb": "out", "out": "out"}
    if not gain16:
        group.update(xe="x", ye="y", cfoe="out")
    sampled = {"botp": 0.5, "botn": -0.5}

    unknowns = (*FLOATING, "out")
    matrix = np.zeros((4, 4))
    right = np.zeros(4)
    for (first, second), value in total.items():
        for near, far in ((first, second), (second, first)):
            row = group.get(near)
            if row not in FLOATING:
                continue
            index = unknowns.index(row)
            matrix[index, index] += value
            if group.get(far) in unknowns:
                matrix[index, unknowns.index(group[far])] -= value
            right[index] += value * (sampled.get(near, 0.0) - sampled.get(far, 0.0))
    matrix[3, :] = (1.0, -1.0, 0.0, 0.0)
    try:
        solution = np.linalg.solve(matrix, right)
    except np.linalg.LinAlgError as error:
        raise MeasureError(f"the charge equations have no solution: {error}") from error
    return solution[3]


def layout_error_pct(capacitors, gain16, device=DEVICE):
    ideal = 16.0 if gain16 else 4.0
    return (amplify_gain(capacitors, gain16, device) / ideal - 1.0) * 100.0


def main():
    if len(sys.argv) != 2:
        raise MeasureError("usage: python3 -m measure.balance EXTRACTED_NETLIST")
    path = Path(sys.argv[1])
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    capacitors = wiring(text)
    emit("error_g16_layout_pct", layout_error_pct(capacitors, True))
    emit("error_g4_layout_pct", layout_error_pct(capacitors, False))
    for net in ("x", "y", "xe", "ye"):
        emit(f"{net}_wiring_ff", sum(value for pair, value in capacitors.items() if net in pair) * 1e15)
    emit("x_out_ff", sum(capacitors.get(tuple(sorted(("x", net))), 0.0) for net in ("fb", "out")) * 1e15)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"balance: {error}", file=sys.stderr)
        sys.exit(1)
