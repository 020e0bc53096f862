"""Loop gain figures from an AC sweep."""

import numpy as np

from .waveform import MeasureError


def unwrapped_phase_deg(gain):
    return np.degrees(np.unwrap(np.angle(gain)))


def unity_crossing(frequency, gain):
    """Frequency where |gain| first falls through 1, interpolated on a log scale."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not increasing")
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to 1")
    index = below[0]
    f0, f1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
    m0, m1 = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    return 10 ** (f0 + (0 - m0) * (f1 - f0) / (m1 - m0)), index


def phase_margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain.

    The loop gain is positive and real at low frequency, so the margin is
    180 degrees plus its phase at the unity crossing.
    """
    gain = np.asarray(gain)
    if np.real(gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency")
    crossing, index = unity_crossing(frequency, gain)
    phase = unwrapped_phase_deg(gain)
    logf = np.log10(np.asarray(frequency, dtype=float))
    at = np.interp(np.log10(crossing), logf[index - 1:index + 1], phase[index - 1:index + 1])
    return 180.0 + at, crossing


def gain_db(gain):
    return 20 * np.log10(np.abs(gain))


def tian_loop_gain(voltage_run, current_run):
    """Loop gain from a double injection at one break point.

    The probe is a series voltage source from the load side (fb) to the driver
    side (out), and a current source into fb. Each run gives (v, i): the voltage
    at fb and the current through the series source, from fb to out.
    """
    v1, i1 = (np.asarray(part) for part in voltage_run)
    v2, i2 = (np.asarray(part) for part in current_run)
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def two_node_return_ratio(z11, z12, z21, z22):
    """Return ratio of a loop that runs through two nodes, from their impedance matrix.

    zij is the voltage at node i for a unit current into node j. With Y the inverse
    of Z, the loop's part of the determinant is y11 y22 (1 + T), so
    T = -y12 y21 / (y11 y22). Where one side of the loop is a follower and the other
    a transconductor, this is the loop gain that a series probe between them reads.
    """
    z11, z12, z21, z22 = (np.asarray(part, dtype=complex) for part in (z11, z12, z21, z22))
    determinant = z11 * z22 - z12 * z21
    if np.any(determinant == 0):
        raise MeasureError("the impedance matrix of the two nodes is singular")
    y11, y12, y21, y22 = z22 / determinant, -z12 / determinant, -z21 / determinant, z11 / determinant
    return -y12 * y21 / (y11 * y22)


def slow_pole(frequency, gain):
    """Frequency where |gain| has fallen 3 dB below its value at the lowest frequency.

    For a loop gain whose second pole lies far above the first, this is the first pole.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not increasing")
    level = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude <= level)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls 3 dB below its low-frequency value")
    index = below[0]
    if index == 0:
        raise MeasureError("the sweep starts above the slow pole")
    f0, f1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
    m0, m1 = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    return float(10 ** (f0 + (np.log10(level) - m0) * (f1 - f0) / (m1 - m0)))


def read_values(path, names, positive=True):
    """Values printed by ngspice as 'name = value' lines, one for each of names."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        parts = line.split("=")
        if len(parts) != 2:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line")
        name = parts[0].strip()
        try:
            values[name] = float(parts[1])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    for name in names:
        if not np.isfinite(values[name]):
            raise MeasureError(f"{path}: {name} is not a number")
        if positive and values[name] <= 0:
            raise MeasureError(f"{path}: {name} is not a positive number")
    return {name: values[name] for name in names}


def rz_gm6(gm6, gds_z):
    """Rz times gm6, with Rz the drain-source resistance 1 / gds of the triode device."""
    if gm6 <= 0 or gds_z <= 0:
        raise MeasureError("gm6 and gds of Rz must be positive")
    return gm6 / gds_z
