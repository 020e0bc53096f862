"""Whole-circuit figures: amplify-phase samples against the ideal transfer."""

import numpy as np

from .waveform import MeasureError

GAIN_TOLERANCE = 0.02
OFFSET_INPUT = 250e-6
OUTPUT_MARGIN = 1e-3


def window(gain, vin):
    """Allowed output error for one amplify phase."""
    return GAIN_TOLERANCE * abs(gain * vin) + abs(gain) * OFFSET_INPUT + OUTPUT_MARGIN


def misses(outputs, vcm, gains, vins):
    """Count amplify phases whose output misses VCM + G Vin by more than the window."""
    outputs = np.asarray(outputs, dtype=float)
    gains = np.asarray(gains, dtype=float)
    vins = np.asarray(vins, dtype=float)
    vcm = np.broadcast_to(np.asarray(vcm, dtype=float), outputs.shape)
    if not (outputs.shape == gains.shape == vins.shape):
        raise MeasureError("outputs, gains and inputs differ in length")
    if outputs.size == 0:
        raise MeasureError("no amplify phase to judge")
    error = np.abs(outputs - (vcm + gains * vins))
    allowed = np.array([window(g, v) for g, v in zip(gains, vins)])
    return int(np.count_nonzero(error > allowed)), error, allowed
