#!/usr/bin/env python3
"""Size the Cutazi OTA from the gm/ID tables in build/gmid/."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CORNER_TEMP_C = {"tt": 27, "ss_hot": 105, "ss_cold": 0, "ff_cold": 0}
COLUMNS = ("vgs", "id", "gm_id", "gm_gds", "ft", "id_w")

# targets
GBW_TT = 48e6
GBW_SS_HOT_MIN = 35e6
CC = 1.8e-12
GM_ID_INPUT = 20.0
I_CASCODE = 18e-6
GM_ID_FOLD = 8.0
GM_ID_FOLD_CASCODE = 13.5
GM_ID_MIRROR = 14.2
GM_ID_MIRROR_CASCODE = 18.5
I_SECOND = 90e-6
GM_ID_SECOND = 8.8
GM_ID_SOURCE = 12.0
L_INPUT = 0.75
L_FOLD = 2.0
L_CASCODE = 0.5
L_MIRROR = 1.0
L_SECOND = 1.0
# drain voltages in the circuit; the tables hold 0.3 and 0.6 V. The mirror and its cascode run
# at 0.15 to 0.22 V, so their 0.3 V gm/gds is an upper bound.
VDS_INPUT = 0.6
VSD_FOLD = 0.3
VSD_FOLD_CASCODE = 0.5
VDS_MIRROR = 0.3
VDS_SECOND = 0.6
CL_OUT = 1e-12
C_X = 3.6e-12
R_S3 = 400.0
C1_EXTRA = 0.1e-12
BETA_G16 = 0.056
STEP = 0.49
N_TAU = 6.2
TAU_INPUT = 10e-9
SETTLE_LIMIT = 800e-9
A0_TARGET_DB = 70.0
PM_LIMIT = 55.0

# noise
GAMMA = 2 / 3
# X counts (Cs + Cf + Cp) / Cs in the charge that phi1 leaves, and Y mirrors it
HELD_GAIN = 1.125
GAIN_G16 = 16
NOISE_LIMIT = 120e-6

# headroom at the low supply
VDD_LOW = 1.08
VCM = 0.6
OUT_LOW = 0.3
OUT_HIGH = 0.9

# supply: bias branches of circuit/bias.spice by ratio, the DAC reference and IBIAS itself
BIAS_SUPPLY = 32.08e-6 + 4.5e-6 + 10e-6
SUPPLY_LIMIT = 240e-6

# layout units
CMIM_F_PER_UM2 = 1.5e-15
# tail density as run in the op bench at tt (52.7 uA in 20 um); the bias tree's ratios alone give
# 2.25 uA/um
TAIL_A_PER_UM = 2.63e-6
INPUT_FINGERS = 4
FOLD_FINGERS = 9
FOLD_CASCODE_FINGERS = 4
MIRROR_STEP_UM = 0.5
MIRROR_CASCODE_FINGERS = 2
# 1 um fingers, so the node 1 replica in the bias is one of them
SECOND_FINGERS = 16
SOURCE_FINGERS = 24

# set from the loop bench, not from an equation: two fingers of the replica's Rz-type diode
RZ_DEVICE = "w=8u l=1u ng=2"

# the loop, settling, noise and supply benches in the CI run of 744059b (extracted core), and what
# the equations may miss them by (in the figure's unit, or as a fraction)
SIMULATED = {
    "a0_db": {"ss_hot": 77.6, "ff_cold": 86.3},
    "settle_g16": {"ss_hot": 651e-9},
    "noise_g16": {"tt": 110.3e-6},
    "supply": {"tt": 225.4e-6},
}
SIMULATED_PM_AZ = (71.1, 81.7)
COMPARED = (
    ("a0_db", "A0", 1, "dB", 3.0, False),
    ("settle_g16", "gain-16 settling", 1e9, "ns", 0.2, True),
    ("noise_g16", "noise at gain 16", 1e6, "uVrms", 0.1, True),
    ("supply", "supply", 1e6, "uA", 0.1, True),
)
PM_TOLERANCE = 5.0


class TableError(Exception):
    pass


class CircuitError(Exception):
    pass


# equations

def gbw(gm1, cc):
    return gm1 / (2 * math.pi * cc)


def gm_for_gbw(gbw_hz, cc):
    return 2 * math.pi * gbw_hz * cc


def second_pole(gm6, c1, cl, cc):
    return gm6 / (2 * math.pi * (c1 + cl * (1 + c1 / cc)))


def nulling_resistor(gm6, cc, cl):
    return (cc + cl) / (gm6 * cc)


def zero_frequency(gm6, cc, rz):
    # left half plane for rz above 1/gm6
    return 1 / (2 * math.pi * cc * (rz - 1 / gm6))


def pole_frequency(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


def mirror_pole(ft_mirror):
    """Diode node of the mirror: gm9 against the gates of xm9 and xm10."""
    return ft_mirror / 2


def internal_slew(i_tail, i_fold, cc):
    """A folding source that carries less than the tail cuts off first."""
    return min(i_tail, i_fold) / cc


def output_slew(i_second, cl):
    return i_second / cl


def settling_tau(beta, gbw_hz):
    return 1 / (2 * math.pi * beta * gbw_hz)


def settling_time(tau_amp, tau_input, n_tau, step, slew):
    return step / slew + n_tau * (tau_amp + tau_input)


def ktc_noise(capacitance, temp_c):
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


def noise_factor(gm1, gm3, gm9):
    return 1 + gm3 / gm1 + gm9 / gm1


def ota_noise(gamma, factor, cc, temp_c, beta=1.0):
    """Thermal noise of both halves at OUT of a loop of feedback factor beta, over its noise bandwidth."""
    return math.sqrt(2 * gamma * factor * BOLTZMANN * (temp_c + 273.15) / (beta * cc))


def input_noise_g16(ota_sampled, ktc_y, ota_amplify):
    """Charge held on X and Y after phi1, and the amplify phase's noise at OUT over the gain."""
    return math.sqrt((HELD_GAIN * ota_sampled) ** 2 + (HELD_GAIN * ktc_y) ** 2
                     + (ota_amplify / GAIN_G16) ** 2)


def loop_magnitude(frequency, gbw_hz, poles_hz, zeros_hz):
    magnitude = gbw_hz / frequency
    for zero in zeros_hz:
        magnitude *= math.hypot(1, frequency / zero)
    for pole in poles_hz:
        magnitude /= math.hypot(1, frequency / pole)
    return magnitude


def crossover(gbw_hz, poles_hz, zeros_hz):
    """Frequency where the loop gain falls through one, bisected on a log scale."""
    low, high = gbw_hz / 100, gbw_hz * 100
    if not loop_magnitude(low, gbw_hz, poles_hz, zeros_hz) > 1 > loop_magnitude(high, gbw_hz, poles_hz, zeros_hz):
        raise ValueError("loop gain does not cross one within two decades of GBW")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if loop_magnitude(middle, gbw_hz, poles_hz, zeros_hz) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin(unity_hz, poles_hz, zeros_hz):
    lag = sum(math.degrees(math.atan(unity_hz / pole)) for pole in poles_hz)
    lead = sum(math.degrees(math.atan(unity_hz / zero)) for zero in zeros_hz)
    return 90.0 - lag + lead


def parallel(*resistances):
    return 1 / sum(1 / r for r in resistances)


def series(*capacitances):
    return 1 / sum(1 / c for c in capacitances)


def cascode_resistance(gm_cascode, gds_cascode, gds_bottom):
    """Resistance looking into the drain of a cascode over a device of conductance gds_bottom."""
    return 1 / gds_bottom + 1 / gds_cascode + gm_cascode / (gds_cascode * gds_bottom)


def first_stage_resistance(gds1, gds3, gm3c, gds3c, gds9, gm9c, gds9c):
    """Node 1: the folding cascode over ro3 || ro1, against the cascoded NMOS mirror."""
    up = cascode_resistance(gm3c, gds3c, gds3 + gds1)
    down = cascode_resistance(gm9c, gds9c, gds9)
    return parallel(up, down)


def first_stage_gain(gm1, gds1, gds3, gm3c, gds3c, gds9, gm9c, gds9c):
    # the mirror returns the X side's signal, so the stage's transconductance is gm1
    return gm1 * first_stage_resistance(gds1, gds3, gm3c, gds3c, gds9, gm9c, gds9c)


def second_stage_gain(gm6, gds6, gds7):
    """NMOS common source against the PMOS source."""
    return gm6 / (gds6 + gds7)


def gain_db(gain):
    return 20 * math.log10(gain)


def disagrees(predicted, simulated, allowed, relative=False):
    """True where a prediction lies further from the simulated figure than allowed."""
    difference = abs(predicted - simulated)
    return difference > (allowed * abs(simulated) if relative else allowed)


def vstar(gm_id):
    """Saturation voltage from gm/ID, 2 ID / gm."""
    return 2 / gm_id


def headroom(vdd, vcm, vgs1, vstar1, vstar5, vstar3, vstar3c, vgs6, vstar9, vstar9c, vstar6, vstar7):
    """Margin of each stack, in V; a negative margin leaves a device in triode."""
    tail = vcm - vgs1
    return {
        "tail": tail - vstar5,
        "input": vdd - vstar3 - tail - vstar1,
        "node1_above": vdd - vstar3 - vstar3c - vgs6,
        "node1_below": vgs6 - vstar9 - vstar9c,
        "out_high": vdd - vstar7 - OUT_HIGH,
        "out_low": OUT_LOW - vstar6,
    }


def worst(values, lowest=True):
    """Corner and value of the worst entry of a {corner: value} mapping."""
    if not values:
        raise ValueError("no values to compare")
    pick = min if lowest else max
    corner = pick(values, key=values.get)
    return corner, values[corner]


def width_for(current, id_per_um, fingers, step_um=1.0):
    """Width in um for a current at a density, rounded up to whole fingers of step_um."""
    raw = current / id_per_um
    unit = fingers * step_um
    return math.ceil(raw / unit - 1e-9) * unit


def width_nearest(current, id_per_um, step_um=1.0):
    """Width in um for a mirror copy, to the nearest finger of step_um."""
    return max(1, round(current / id_per_um / step_um)) * step_um


def cmim_side(capacitance):
    return round(math.sqrt(capacitance / CMIM_F_PER_UM2), 1)


# tables

def table_path(folder, device, corner, length, vds):
    return Path(folder) / f"{device}_{corner}_l{length:g}_vds{vds:g}.txt"


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: table not found (run sizing/gmid_run.py)")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise TableError(f"{path}: empty table")
    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise TableError(f"{path}: missing columns {', '.join(missing)}")
    table = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise TableError(f"{path}: row {number} has {len(row)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise TableError(f"{path}: row {number} is not numeric") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise TableError(f"{path}: row {number} holds nan or inf")
        for name, value in zip(header, values):
            table[name].append(value)
    if len(table["vgs"]) < 3:
        raise TableError(f"{path}: fewer than 3 rows")
    if any(b <= a for a, b in zip(table["vgs"], table["vgs"][1:])):
        raise TableError(f"{path}: vgs is not increasing")
    if not table["id"][-1] > 10 * table["id"][0] > 0:
        raise TableError(f"{path}: id does not rise with vgs")
    return table


def interpolate(xs, ys, x):
    pairs = sorted(zip(xs, ys))
    if not pairs[0][0] <= x <= pairs[-1][0]:
        raise TableError(f"{x:g} lies outside the table ({pairs[0][0]:g} to {pairs[-1][0]:g})")
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            if x1 == x0:
                return y0
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return pairs[-1][1]


def falling_branch(table):
    # gm/ID falls monotonically above its weak-inversion peak
    start = max(range(len(table["gm_id"])), key=lambda i: table["gm_id"][i])
    return {name: column[start:] for name, column in table.items()}


def at_gm_id(table, gm_id, column):
    branch = falling_branch(table)
    return interpolate(branch["gm_id"], branch[column], gm_id)


def at_density(table, id_per_um, column):
    return interpolate(table["id_w"], table[column], id_per_um)


def between_vds(table_low, table_high, vds, id_per_um, column):
    """Linear in drain voltage between the 0.3 V and 0.6 V tables."""
    low = at_density(table_low, id_per_um, column)
    high = at_density(table_high, id_per_um, column)
    return low + (high - low) * (vds - 0.3) / (0.6 - 0.3)


class Device:
    """One device of the OTA at a current and density in a table: gm, gds, Cgg, Vgs, V*."""

    def __init__(self, table, current, id_per_um, gm_gds=None):
        self.gm_id = at_density(table, id_per_um, "gm_id")
        self.gm = self.gm_id * current
        self.gds = self.gm / (gm_gds if gm_gds is not None else at_density(table, id_per_um, "gm_gds"))
        self.ft = at_density(table, id_per_um, "ft")
        self.cgg = self.gm / (2 * math.pi * self.ft)
        self.vgs = at_density(table, id_per_um, "vgs")
        self.vstar = vstar(self.gm_id)


# circuit

def circuit_sizes(path):
    """w, l and ng of each device line of a subcircuit file, as {name: {"w": um, ...}}."""
    path = Path(path)
    if not path.is_file():
        raise CircuitError(f"{path}: circuit not found")
    sizes = {}
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line.lower().startswith("x"):
            continue
        found = dict(re.findall(r"\b(w|l|ng)=(\S+)", line))
        if not found:
            continue
        try:
            sizes[line.split()[0].lower()] = {key: float(value.rstrip("u")) for key, value in found.items()}
        except ValueError:
            raise CircuitError(f"{path}: {line.split()[0]} has a size that is not a number") from None
    if not sizes:
        raise CircuitError(f"{path}: no sized devices")
    return sizes


def parse_size(size):
    return {key: float(value.rstrip("u")) for key, value in re.findall(r"\b(w|l|ng)=(\S+)", size)}


def compare_sizes(sizes, drawn):
    """Devices whose drawn size differs from the chosen one, as {device: what differs}."""
    differences = {}
    for group, size in sizes.items():
        chosen = parse_size(size)
        for device in group.split():
            if device not in drawn:
                differences[device] = "not in the circuit"
                continue
            keys = set(chosen) | set(drawn[device])
            if any(not math.isclose(chosen.get(key, -1), drawn[device].get(key, -1), rel_tol=1e-6)
                   for key in keys):
                shown = " ".join(f"{key}={drawn[device][key]:g}" for key in ("w", "l", "ng") if key in drawn[device])
                differences[device] = f"drawn {shown}, sized {size}"
    return differences


# sizing

def size_ota(folder):
    tables = {}

    def table(device, corner, length, vds):
        key = (device, corner, length, vds)
        if key not in tables:
            tables[key] = read_table(table_path(folder, device, corner, length, vds))
        return tables[key]

    for corner in CORNERS:
        for device, length, vds in (("nmos", L_INPUT, VDS_INPUT), ("nmos", L_MIRROR, VDS_MIRROR),
                                    ("nmos", L_CASCODE, VDS_MIRROR), ("nmos", L_SECOND, VDS_SECOND),
                                    ("pmos", L_FOLD, VSD_FOLD), ("pmos", L_CASCODE, 0.3),
                                    ("pmos", L_CASCODE, 0.6), ("pmos", L_SECOND, VDS_SECOND)):
            table(device, corner, length, vds)

    # widths at tt
    gm1 = gm_for_gbw(GBW_TT, CC)
    i_side = gm1 / GM_ID_INPUT
    i_fold = i_side + I_CASCODE
    density_input = at_gm_id(table("nmos", "tt", L_INPUT, VDS_INPUT), GM_ID_INPUT, "id_w")
    w_input = width_for(i_side, density_input, INPUT_FINGERS)
    w_tail = width_nearest(2 * i_side, TAIL_A_PER_UM)
    w_fold = width_for(i_fold, at_gm_id(table("pmos", "tt", L_FOLD, VSD_FOLD), GM_ID_FOLD, "id_w"),
                       FOLD_FINGERS)
    w_fold_cascode = width_for(I_CASCODE, at_gm_id(table("pmos", "tt", L_CASCODE, 0.6), GM_ID_FOLD_CASCODE, "id_w"),
                               FOLD_CASCODE_FINGERS)
    w_mirror = width_for(I_CASCODE, at_gm_id(table("nmos", "tt", L_MIRROR, VDS_MIRROR), GM_ID_MIRROR, "id_w"),
                         1, MIRROR_STEP_UM)
    w_mirror_cascode = width_for(I_CASCODE, at_gm_id(table("nmos", "tt", L_CASCODE, VDS_MIRROR),
                                                     GM_ID_MIRROR_CASCODE, "id_w"), MIRROR_CASCODE_FINGERS)
    density_second = at_gm_id(table("nmos", "tt", L_SECOND, VDS_SECOND), GM_ID_SECOND, "id_w")
    w_second = width_for(I_SECOND, density_second, SECOND_FINGERS)
    w_source = width_for(I_SECOND, at_gm_id(table("pmos", "tt", L_SECOND, VDS_SECOND), GM_ID_SOURCE, "id_w"),
                         SOURCE_FINGERS)

    # as built: densities follow the rounded widths
    results = {}
    for corner in CORNERS:
        temp = CORNER_TEMP_C[corner]
        m1 = Device(table("nmos", corner, L_INPUT, VDS_INPUT), i_side, i_side / w_input)
        m5 = Device(table("nmos", corner, L_MIRROR, VDS_MIRROR), 2 * i_side, 2 * i_side / w_tail)
        m3 = Device(table("pmos", corner, L_FOLD, VSD_FOLD), i_fold, i_fold / w_fold)
        cascode_low, cascode_high = table("pmos", corner, L_CASCODE, 0.3), table("pmos", corner, L_CASCODE, 0.6)
        density_3c = I_CASCODE / w_fold_cascode
        m3c = Device(cascode_high, I_CASCODE, density_3c,
                     gm_gds=between_vds(cascode_low, cascode_high, VSD_FOLD_CASCODE, density_3c, "gm_gds"))
        m9 = Device(table("nmos", corner, L_MIRROR, VDS_MIRROR), I_CASCODE, I_CASCODE / w_mirror)
        m9c = Device(table("nmos", corner, L_CASCODE, VDS_MIRROR), I_CASCODE, I_CASCODE / w_mirror_cascode)
        m6 = Device(table("nmos", corner, L_SECOND, VDS_SECOND), I_SECOND, I_SECOND / w_second)
        m7 = Device(table("pmos", corner, L_SECOND, VDS_SECOND), I_SECOND, I_SECOND / w_source)

        # poles and zeros of the auto-zero loop
        c1 = m6.cgg + C1_EXTRA
        cl = CL_OUT + C_X
        rz = nulling_resistor(m6.gm, CC, cl)
        unity = gbw(m1.gm, CC)
        p2 = second_pole(m6.gm, c1, cl, CC)
        z = zero_frequency(m6.gm, CC, rz)
        p3 = pole_frequency(rz, c1)
        # C_X behind S3 gives the load at OUT a zero on the pole of S3 and C_X, which leaves
        # S3 against CL and C_X in series
        p_s3 = pole_frequency(R_S3, series(CL_OUT, C_X))
        # half the signal passes the mirror, so its pole comes with a zero an octave above
        p_m = mirror_pole(m9.ft)
        poles, zeros = [p2, p3, p_s3, p_m], [z, 2 * p_m]
        cross = crossover(unity, poles, zeros)

        a1 = first_stage_gain(m1.gm, m1.gds, m3.gds, m3c.gm, m3c.gds, m9.gds, m9c.gm, m9c.gds)
        a2 = second_stage_gain(m6.gm, m6.gds, m7.gds)
        slew = min(internal_slew(2 * i_side, i_fold, CC), output_slew(I_SECOND, cl))
        tau = settling_tau(BETA_G16, unity)

        factor = noise_factor(m1.gm, m3.gm, m9.gm)
        sampled = ota_noise(GAMMA, factor, CC, temp)
        amplify = ota_noise(GAMMA, factor, CC, temp, BETA_G16)
        ktc_y = ktc_noise(C_X, temp)

        results[corner] = {
            "gm1": m1.gm, "gm_id_1": m1.gm_id, "gm_id_3": m3.gm_id, "gm_id_9": m9.gm_id,
            "gm6": m6.gm, "gm_id_6": m6.gm_id, "gm_id_7": m7.gm_id, "c1": c1,
            "gbw": unity, "crossover": cross, "p2": p2, "rz": rz, "rz_gm6": rz * m6.gm, "zero": z,
            "p3": p3, "p_s3": p_s3, "p_mirror": p_m,
            "pm_az": phase_margin(cross, poles, zeros),
            "a1_db": gain_db(a1), "a2_db": gain_db(a2), "a0_db": gain_db(a1 * a2),
            "slew_internal": internal_slew(2 * i_side, i_fold, CC), "slew_output": output_slew(I_SECOND, cl),
            "tau_g16": tau,
            "settle_g16": settling_time(tau, TAU_INPUT, N_TAU, STEP, slew),
            "ktc_cc": ktc_noise(CC, temp),
            "noise_factor": factor, "noise_sampled": sampled, "noise_amplify": amplify,
            "noise_g16": input_noise_g16(sampled, ktc_y, amplify),
            "headroom": headroom(VDD_LOW, VCM, m1.vgs, m1.vstar, m5.vstar, m3.vstar, m3c.vstar, m6.vgs,
                                 m9.vstar, m9c.vstar, m6.vstar, m7.vstar),
            "supply": 2 * i_fold + I_SECOND + BIAS_SUPPLY,
        }

    sizes = {
        "xm1 xm2": f"w={w_input:g}u l={L_INPUT:g}u ng={INPUT_FINGERS}",
        "xm5": f"w={w_tail:g}u l={L_MIRROR:g}u ng={int(w_tail)}",
        "xm3 xm4": f"w={w_fold:g}u l={L_FOLD:g}u ng={FOLD_FINGERS}",
        "xm3c xm4c": f"w={w_fold_cascode:g}u l={L_CASCODE:g}u ng={FOLD_CASCODE_FINGERS}",
        "xm9 xm10": f"w={w_mirror:g}u l={L_MIRROR:g}u ng=1",
        "xm9c xm10c": f"w={w_mirror_cascode:g}u l={L_CASCODE:g}u ng={MIRROR_CASCODE_FINGERS}",
        "xm6": f"w={w_second:g}u l={L_SECOND:g}u ng={SECOND_FINGERS}",
        "xm7": f"w={w_source:g}u l={L_SECOND:g}u ng={SOURCE_FINGERS}",
        "xmz": RZ_DEVICE,
        "xcc": f"w={cmim_side(CC):g}u l={cmim_side(CC):g}u",
    }
    design = {"gm1": gm1, "i_side": i_side, "i_fold": i_fold, "density_input": density_input,
              "density_second": density_second}
    return sizes, design, results


def report(sizes, design, results, drawn=None):
    print(f"gm1 target {design['gm1'] * 1e3:.3f} mS, {design['i_side'] * 1e6:.1f} uA a side at gm/ID {GM_ID_INPUT:g}, "
          f"{design['i_fold'] * 1e6:.1f} uA a folding source")
    print(f"input density {design['density_input'] * 1e6:.3f} uA/um, second stage {design['density_second'] * 1e6:.3f} uA/um")
    print()
    differences = compare_sizes(sizes, drawn) if drawn is not None else {}
    print("sizes")
    for group, size in sizes.items():
        mark = ""
        if drawn is not None:
            mark = "differs" if any(device in differences for device in group.split()) else "as drawn"
        print(f"  {group:12s} {size:24s} {mark}")
    print()

    header = ("corner", "gm1 mS", "gm/ID1", "gm/ID3", "gm/ID9", "gm/ID6", "gm/ID7", "A1 dB", "A2 dB", "A0 dB")
    print(" ".join(f"{name:>9s}" for name in header))
    for corner, r in results.items():
        row = (r["gm1"] * 1e3, r["gm_id_1"], r["gm_id_3"], r["gm_id_9"], r["gm_id_6"], r["gm_id_7"],
               r["a1_db"], r["a2_db"], r["a0_db"])
        print(f"{corner:>9s} " + " ".join(f"{value:9.3g}" for value in row))
    print()
    header = ("corner", "GBW MHz", "fc MHz", "p2 MHz", "z MHz", "p3 MHz", "Rz gm6", "PM az", "SR V/us",
              "settle ns", "noise uV")
    print(" ".join(f"{name:>9s}" for name in header))
    for corner, r in results.items():
        row = (r["gbw"] / 1e6, r["crossover"] / 1e6, r["p2"] / 1e6, r["zero"] / 1e6, r["p3"] / 1e6, r["rz_gm6"],
               r["pm_az"], min(r["slew_internal"], r["slew_output"]) / 1e6, r["settle_g16"] * 1e9,
               r["noise_g16"] * 1e6)
        print(f"{corner:>9s} " + " ".join(f"{value:9.3g}" for value in row))
    print()

    print(f"headroom at {VDD_LOW:g} V (mV, V* = 2/(gm/ID), Vgs without body effect)")
    stacks = list(results["tt"]["headroom"])
    print(" ".join(f"{name:>11s}" for name in ["corner"] + stacks))
    for corner, r in results.items():
        print(f"{corner:>11s} " + " ".join(f"{r['headroom'][name] * 1e3:11.0f}" for name in stacks))
    print()

    problems = [f"{device} {difference}" for device, difference in differences.items()]
    print("predicted against the schematic OTA")
    for figure, label, scale, unit, allowed, relative in COMPARED:
        for corner, simulated in SIMULATED[figure].items():
            predicted = results[corner][figure]
            line = f"{label} at {corner} {predicted * scale:.4g} {unit}, simulated {simulated * scale:.4g} {unit}"
            print(f"  {line}")
            if disagrees(predicted, simulated, allowed, relative):
                problems.append(f"equations and circuit disagree: {line}")
    pm_low = worst({c: r["pm_az"] for c, r in results.items()})
    pm_high = worst({c: r["pm_az"] for c, r in results.items()}, lowest=False)
    line = (f"auto-zero phase margin {pm_low[1]:.1f} ({pm_low[0]}) to {pm_high[1]:.1f} deg ({pm_high[0]}), "
            f"simulated {SIMULATED_PM_AZ[0]:g} to {SIMULATED_PM_AZ[1]:g} deg")
    print(f"  {line}")
    if pm_low[1] < SIMULATED_PM_AZ[0] - PM_TOLERANCE or pm_high[1] > SIMULATED_PM_AZ[1] + PM_TOLERANCE:
        problems.append(f"equations and circuit disagree: {line}")
    r = results["tt"]
    print(f"  noise at tt: OTA sampled {r['noise_sampled'] * 1e6:.1f} uVrms, amplify {r['noise_amplify'] * 1e6:.1f} uVrms "
          f"at OUT, noise factor {r['noise_factor']:.2f} with gamma {GAMMA:.2f}")
    print()

    corner, value = worst({c: r["gbw"] for c, r in results.items()})
    print(f"lowest GBW {value / 1e6:.1f} MHz at {corner}")
    if results["ss_hot"]["gbw"] < GBW_SS_HOT_MIN:
        problems.append(f"GBW at ss_hot {results['ss_hot']['gbw'] / 1e6:.1f} MHz is under {GBW_SS_HOT_MIN / 1e6:g}")
    corner, value = worst({c: r["a0_db"] for c, r in results.items()})
    print(f"lowest A0 (input pair at {VDS_INPUT:g} V, mirror at {VDS_MIRROR:g} V) {value:.1f} dB at {corner}")
    if value < A0_TARGET_DB:
        problems.append(f"A0 estimate {value:.1f} dB at {corner} is under the {A0_TARGET_DB:g} dB target")
    if pm_low[1] < PM_LIMIT:
        problems.append(f"auto-zero phase margin {pm_low[1]:.1f} deg at {pm_low[0]} is under {PM_LIMIT:g} deg")
    corner, value = worst({c: r["settle_g16"] for c, r in results.items()}, lowest=False)
    print(f"longest gain-16 settling {value * 1e9:.0f} ns at {corner}")
    if value > SETTLE_LIMIT:
        problems.append(f"settling {value * 1e9:.0f} ns at {corner} exceeds {SETTLE_LIMIT * 1e9:g} ns")
    corner, value = worst({c: r["noise_g16"] for c, r in results.items()}, lowest=False)
    print(f"highest noise at gain 16 {value * 1e6:.1f} uVrms at {corner}")
    if value > NOISE_LIMIT:
        problems.append(f"noise {value * 1e6:.1f} uVrms at {corner} exceeds {NOISE_LIMIT * 1e6:g} uVrms")
    corner, value = worst({c: r["ktc_cc"] for c, r in results.items()}, lowest=False)
    print(f"kT/C on Cc {value * 1e6:.1f} uVrms at {corner}")
    for corner, r in results.items():
        for stack, margin in r["headroom"].items():
            if margin < 0:
                problems.append(f"headroom {stack} short by {-margin * 1e3:.0f} mV at {corner}")
    corner, value = worst({c: r["supply"] for c, r in results.items()}, lowest=False)
    if value > SUPPLY_LIMIT:
        problems.append(f"supply {value * 1e6:.0f} uA exceeds {SUPPLY_LIMIT * 1e6:g} uA")
    for problem in problems:
        print(f"note: {problem}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(ROOT / "build" / "gmid"), help="gm/ID table folder")
    parser.add_argument("--circuit", default=str(ROOT / "circuit" / "ota.spice"), help="OTA subcircuit to compare")
    args = parser.parse_args(argv)
    try:
        sizes, design, results = size_ota(args.tables)
        drawn = circuit_sizes(args.circuit)
    except (TableError, CircuitError, ValueError) as error:
        print(f"ota_sizing: {error}", file=sys.stderr)
        return 2
    report(sizes, design, results, drawn)
    return 0


if __name__ == "__main__":
    sys.exit(main())
