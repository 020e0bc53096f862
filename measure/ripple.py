"""Figures of the ripple benches: OUT at the end of each phi2 while VDD or VSS carries a sine."""

import math
from dataclasses import dataclass

import numpy as np

from .post import SAMPLE_LEAD, amplify_ends, out_at_phase_ends, supply_from
from .waveform import MeasureError, sample

RIPPLE_PEAK = 10e-3
CLOCK_PERIOD = 2e-6
# rising CLK edge that ends amplify phase 0
FIRST_AMPLIFY_END = 2.5e-6
EDGE_TOLERANCE = 10e-9

LEAST_PHASES = 6
LEAST_SINE = LEAST_PHASES * CLOCK_PERIOD

# The rail must match the windows' formula at every point of the record, and halfway between
# points too, or the solver has stepped past the sine.
RAIL_TOLERANCE = 20e-6
RESOLUTION_TOLERANCE = 0.01 * RIPPLE_PEAK

# The quiet level must lie within this share of G Vin from VCM + G Vin, which tells a wrong range
# or a swapped input from an offset.
LEVEL_TOLERANCE = 0.2


@dataclass(frozen=True)
class Window:
    name: str
    rail: str
    gain: int
    vin: float
    frequency: float
    start: float
    cycles: int

    @property
    def end(self):
        return self.start + self.cycles / self.frequency

    @property
    def configuration(self):
        return self.gain, self.vin


# As the decks drive them: each sine starts 250 ns into the phi1 of its first phase.
WINDOWS = {
    "ripple": (
        Window("vdd_g16_730k", "vdd", 16, 0.009, 730e3, 8.75e-6, 9),
        Window("vdd_g16_2230k", "vdd", 16, 0.009, 2.23e6, 24.75e-6, 27),
        Window("vdd_g4_2230k", "vdd", 4, 0.0375, 2.23e6, 42.75e-6, 27),
    ),
    "ripple_tt": (
        Window("vdd_g16_230k", "vdd", 16, 0.009, 230e3, 6.75e-6, 3),
        Window("vss_g16_230k", "vss", 16, 0.009, 230e3, 22.75e-6, 3),
        Window("vss_g16_730k", "vss", 16, 0.009, 730e3, 38.75e-6, 9),
        Window("vss_g16_2230k", "vss", 16, 0.009, 2.23e6, 54.75e-6, 27),
        Window("vdd_g4_230k", "vdd", 4, 0.0375, 230e3, 72.75e-6, 3),
        Window("vdd_g4_730k", "vdd", 4, 0.0375, 730e3, 88.75e-6, 9),
        Window("vdd_g4_2230k", "vdd", 4, 0.0375, 2.23e6, 104.75e-6, 27),
        Window("vss_g4_230k", "vss", 4, 0.0375, 230e3, 120.75e-6, 3),
        Window("vss_g4_730k", "vss", 4, 0.0375, 730e3, 136.75e-6, 9),
        Window("vss_g4_2230k", "vss", 4, 0.0375, 2.23e6, 152.75e-6, 27),
    ),
}

RAIL_COLUMNS = {"vdd": "v(vdd)", "vss": "v(vss)"}


def amplify_end(phase):
    return FIRST_AMPLIFY_END + phase * CLOCK_PERIOD


def phases_inside(window):
    first = math.floor((window.start + SAMPLE_LEAD - FIRST_AMPLIFY_END) / CLOCK_PERIOD) + 1
    last = math.floor((window.end + SAMPLE_LEAD - FIRST_AMPLIFY_END) / CLOCK_PERIOD)
    return list(range(first, last + 1))


def reference_phase(window):
    return phases_inside(window)[0] - 1


def quiet_phases(windows):
    """Each window's reference phase, and for the first window of each configuration also the
    phase before it, the one that settles after a change of range or input or after start-up."""
    quiet, seen = [], set()
    for window in windows:
        reference = reference_phase(window)
        phases = [reference] if window.configuration in seen else [reference - 1, reference]
        seen.add(window.configuration)
        quiet.append(phases)
    return quiet


def burst(time, window):
    time = np.asarray(time, dtype=float)
    inside = (time > window.start) & (time < window.end)
    return np.where(inside, RIPPLE_PEAK * np.sin(2 * np.pi * window.frequency * (time - window.start)), 0.0)


def rail_formula(time, windows, rail):
    total = np.zeros(np.asarray(time).shape)
    for window in windows:
        if window.rail == rail:
            total = total + burst(time, window)
    return total


def check_schedule(windows):
    if not windows:
        raise MeasureError("the schedule has no window")
    for window in windows:
        if window.rail not in RAIL_COLUMNS:
            raise MeasureError(f"{window.name}: no rail named {window.rail}")
        if window.cycles < 1 or window.cycles / window.frequency < LEAST_SINE:
            raise MeasureError(f"{window.name}: {window.cycles} cycles are shorter than {LEAST_PHASES} periods")
        if len(phases_inside(window)) < LEAST_PHASES:
            raise MeasureError(f"{window.name}: fewer than {LEAST_PHASES} amplify phases inside")
    for earlier, later in zip(windows, windows[1:]):
        if not earlier.end <= later.start:
            raise MeasureError(f"{later.name} starts before {earlier.name} ends")
    for window, phases in zip(windows, quiet_phases(windows)):
        quiet_from = amplify_end(min(phases) - 1)
        if quiet_from < 0:
            raise MeasureError(f"{window.name}: its quiet phases begin before the record")
        for other in windows:
            if other.start < amplify_end(max(phases)) and other.end > quiet_from:
                raise MeasureError(f"{window.name}: {other.name} ripples its quiet phases")


def check_columns(table, windows):
    needed = ["time", "v(out)", "v(vcm)", "v(clk)"] + sorted({RAIL_COLUMNS[window.rail] for window in windows})
    missing = [name for name in needed if name not in table]
    if missing:
        raise MeasureError(f"the record lacks {', '.join(missing)}")


def check_clock(table, phases):
    ends = amplify_ends(table)
    if max(phases) + 1 >= len(ends):
        raise MeasureError(f"record holds {len(ends) - 1} amplify phases, {max(phases) + 1} needed")
    for phase in phases:
        if abs(ends[phase + 1] - amplify_end(phase)) > EDGE_TOLERANCE:
            raise MeasureError(f"amplify phase {phase} ends at {ends[phase + 1] * 1e6:.4f} us, "
                               f"not at {amplify_end(phase) * 1e6:.4f} us")


def rail_ripple(table, rail):
    values = table[RAIL_COLUMNS[rail]]
    if rail == "vdd":
        # the clock's high level is the nominal supply
        return values - supply_from(table)
    return values


def check_rails(table, windows, since, until):
    """Each rail against its windows' sine from `since` to `until`, at the record's points and
    halfway between them."""
    time = table["time"]
    if time[-1] < until:
        raise MeasureError(f"the record ends at {time[-1] * 1e6:.3f} us, before {until * 1e6:.3f} us")
    span = (time >= since) & (time <= until)
    if np.count_nonzero(span) < 2:
        raise MeasureError("the record has no points in the ripple windows")
    points = time[span]
    # The sine starts and stops with a kink in slope, which no step resolves, so the steps
    # across a window's ends are left out between points.
    edges = np.array([moment for window in windows for moment in (window.start, window.end)])
    straddle = np.array([np.any((left < edges) & (edges < right)) for left, right in zip(points[:-1], points[1:])])
    middles = ((points[:-1] + points[1:]) / 2)[~straddle]
    for rail in sorted({window.rail for window in windows}):
        ripple = rail_ripple(table, rail)
        error = np.abs(ripple[span] - rail_formula(points, windows, rail))
        if error.max() > RAIL_TOLERANCE:
            at = points[np.argmax(error)]
            raise MeasureError(f"{rail} is {error.max() * 1e6:.1f} uV off its sine at {at * 1e6:.4f} us")
        between = np.abs(sample(time, ripple, middles) - rail_formula(middles, windows, rail))
        if between.max() > RESOLUTION_TOLERANCE:
            at = middles[np.argmax(between)]
            raise MeasureError(f"{rail} is {between.max() * 1e6:.1f} uV off its sine between points at "
                               f"{at * 1e6:.4f} us, so the solver stepped past the sine")


def check_level(window, level, vcm):
    expected = window.gain * window.vin
    if abs(level - vcm - expected) > LEVEL_TOLERANCE * abs(expected):
        raise MeasureError(f"{window.name}: the quiet OUT is {(level - vcm) * 1e3:.2f} mV from VCM, "
                           f"{expected * 1e3:.2f} mV expected at gain {window.gain}")


def rejection_db(referred):
    if not referred > 0:
        raise MeasureError(f"an input-referred move of {referred} V has no rejection")
    return 20 * math.log10(RIPPLE_PEAK / referred)


def ripple_figures(table, bench, report=print):
    if bench not in WINDOWS:
        raise MeasureError(f"no ripple schedule named {bench}")
    windows = WINDOWS[bench]
    check_schedule(windows)
    check_columns(table, windows)
    quiet = quiet_phases(windows)
    inside = [phases_inside(window) for window in windows]
    every = sorted({phase for phases in quiet + inside for phase in phases})
    check_clock(table, every)
    check_rails(table, windows, amplify_end(every[0] - 1), amplify_end(every[-1]))

    outputs = dict(zip(every, out_at_phase_ends(table, every)))
    vcm = float(np.mean(sample(table["time"], table["v(vcm)"], [amplify_end(phase) - SAMPLE_LEAD for phase in every])))

    figures, spreads = {}, {}
    for window, phases in zip(windows, inside):
        reference = outputs[reference_phase(window)]
        check_level(window, reference, vcm)
        moves = np.array([outputs[phase] - reference for phase in phases])
        referred = float(np.max(np.abs(moves))) / window.gain
        figures[f"{window.name}_uv"] = referred * 1e6
        figures[f"{window.name}_db"] = rejection_db(referred)
        spreads.setdefault(window.configuration, []).append(reference / window.gain)
        report(f"{window.name}: reference phase {reference_phase(window)} at {reference:.6f} V, phases "
               f"{phases[0]} to {phases[-1]} move " + " ".join(f"{move * 1e6:+.0f}" for move in moves) + " uV")

    for rail in ("vdd", "vss"):
        names = [window.name for window in windows if window.rail == rail]
        if names:
            figures[f"{rail}_uv"] = max(figures[f"{name}_uv"] for name in names)
            figures[f"{rail}_rejection_db"] = min(figures[f"{name}_db"] for name in names)
    figures["quiet_spread_uv"] = max(max(levels) - min(levels) for levels in spreads.values()) * 1e6
    return figures
