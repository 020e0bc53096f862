#!/usr/bin/env python3
"""Size the Cutazi OTA from the gm/ID tables in build/gmid/."""

import argparse
import math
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
I_SECOND = 100e-6
GM_ID_SECOND = 14.0
GM_ID_SECOND_MIN = 13.0
L_INPUT = 0.75
L_SECOND = 0.5
L_CASCODE = 0.5
L_MIRROR = 1.0
# drain voltages in the circuit; the tables hold 0.3 and 0.6 V. The input device runs at
# 0.1 to 0.16 V under its cascode, so its 0.3 V gm/gds is an upper bound.
VDS_INPUT = 0.3
VSD_SECOND = 0.45
CL_OUT = 1e-12
C_X = 3.6e-12
R_S3 = 400.0
C1_EXTRA = 0.1e-12
BETA_G16 = 0.056
BETA_G4 = 0.19
STEP = 0.49
N_TAU = 6.2
TAU_INPUT = 10e-9
SETTLE_LIMIT = 800e-9
A0_TARGET_DB = 70.0
A0_LIMIT_DB = 64.0

# layout units
CMIM_F_PER_UM2 = 1.5e-15
# mirror density from the bias tree, 2.5 uA/um by ratio, 2.65 as run in the op bench at tt
NMOS_MIRROR_A_PER_UM = 2.65e-6
INPUT_FINGERS = 4
LOAD_FINGERS = 3
SECOND_FINGERS = 10

# set from the loop bench, not from an equation
RZ_DEVICE = "w=64u l=0.25u ng=8"
SINK_CASCODE_W = 20.0


class TableError(Exception):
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


def internal_slew(i_tail, cc):
    return i_tail / cc


def output_slew(i_second, cl):
    return i_second / cl


def settling_tau(beta, gbw_hz):
    return 1 / (2 * math.pi * beta * gbw_hz)


def settling_time(tau_amp, tau_input, n_tau, step, slew):
    return step / slew + n_tau * (tau_amp + tau_input)


def ktc_noise(capacitance, temp_c):
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


def phase_margin(unity_hz, poles_hz, zeros_hz):
    lag = sum(math.degrees(math.atan(unity_hz / pole)) for pole in poles_hz)
    lead = sum(math.degrees(math.atan(unity_hz / zero)) for zero in zeros_hz)
    return 90.0 - lag + lead


def parallel(*resistances):
    return 1 / sum(1 / r for r in resistances)


def cascode_resistance(gm_cascode, gds_cascode, gds_bottom):
    """Resistance looking into the drain of a cascode over a device of conductance gds_bottom."""
    return 1 / gds_bottom + 1 / gds_cascode + gm_cascode / (gds_cascode * gds_bottom)


def first_stage_gain(gm1, gds1, gm1c, gds1c, gm3c, gds3c, gds3):
    """Input device under its cascode against the cascoded PMOS mirror."""
    down = cascode_resistance(gm1c, gds1c, gds1)
    up = cascode_resistance(gm3c, gds3c, gds3)
    return gm1 * parallel(down, up)


def second_stage_gain(gm6, gds6, gm7c, gds7c, gds7):
    """PMOS common source against the cascoded NMOS sink."""
    return gm6 * parallel(1 / gds6, cascode_resistance(gm7c, gds7c, gds7))


def gain_db(gain):
    return 20 * math.log10(gain)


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


# sizing

def size_ota(folder):
    tables = {}
    for corner in CORNERS:
        tables[("nmos", corner, VDS_INPUT)] = read_table(table_path(folder, "nmos", corner, L_INPUT, VDS_INPUT))
        tables[("cascode", corner)] = read_table(table_path(folder, "nmos", corner, L_CASCODE, 0.3))
        tables[("mirror", corner)] = read_table(table_path(folder, "nmos", corner, L_MIRROR, 0.3))
        for vds in (0.3, 0.6):
            tables[("pmos", corner, vds)] = read_table(table_path(folder, "pmos", corner, L_SECOND, vds))
    input_tt = tables[("nmos", "tt", VDS_INPUT)]
    second_tt = tables[("pmos", "tt", 0.6)]

    gm1 = gm_for_gbw(GBW_TT, CC)
    i_side = gm1 / GM_ID_INPUT
    density_input = at_gm_id(input_tt, GM_ID_INPUT, "id_w")
    w_input = width_for(i_side, density_input, INPUT_FINGERS)

    density_second = at_gm_id(second_tt, GM_ID_SECOND, "id_w")
    w_second = width_for(I_SECOND, density_second, SECOND_FINGERS)
    # mirror load at the second stage's density, so node 1 sits at VDD - Vsg6
    w_load = width_for(i_side, I_SECOND / w_second, LOAD_FINGERS)
    w_tail = width_nearest(2 * i_side, NMOS_MIRROR_A_PER_UM)
    w_sink = width_nearest(I_SECOND, NMOS_MIRROR_A_PER_UM)

    # as built: densities follow the rounded widths
    results = {}
    for corner in CORNERS:
        nmos = tables[("nmos", corner, VDS_INPUT)]
        pmos = tables[("pmos", corner, 0.6)]
        gm_id_1 = at_density(nmos, i_side / w_input, "gm_id")
        gm_id_6 = at_density(pmos, I_SECOND / w_second, "gm_id")
        gm1_c = gm_id_1 * i_side
        gm6_c = gm_id_6 * I_SECOND
        ft6 = at_density(pmos, I_SECOND / w_second, "ft")
        c1 = gm6_c / (2 * math.pi * ft6) + C1_EXTRA
        cl = CL_OUT + C_X
        rz = nulling_resistor(gm6_c, CC, cl)
        unity = gbw(gm1_c, CC)
        p2 = second_pole(gm6_c, c1, cl, CC)
        z = zero_frequency(gm6_c, CC, rz)
        p3 = pole_frequency(rz, c1)
        p_s3 = pole_frequency(R_S3, C_X)
        # small-signal gain from the swept gm/gds of every device in the path
        cascode = tables[("cascode", corner)]
        mirror = tables[("mirror", corner)]
        density_load = i_side / w_load
        gds1 = gm1_c / at_density(nmos, i_side / w_input, "gm_gds")
        gm1c = at_density(cascode, i_side / w_input, "gm_id") * i_side
        gds1c = gm1c / at_density(cascode, i_side / w_input, "gm_gds")
        gm3 = at_density(pmos, density_load, "gm_id") * i_side
        gds3 = gm3 / at_density(tables[("pmos", corner, 0.3)], density_load, "gm_gds")
        gds3c = gm3 / at_density(pmos, density_load, "gm_gds")
        a1 = first_stage_gain(gm1_c, gds1, gm1c, gds1c, gm3, gds3c, gds3)
        gds6 = gm6_c / between_vds(tables[("pmos", corner, 0.3)], pmos, VSD_SECOND, I_SECOND / w_second, "gm_gds")
        gm7c = at_density(cascode, I_SECOND / SINK_CASCODE_W, "gm_id") * I_SECOND
        gds7c = gm7c / at_density(cascode, I_SECOND / SINK_CASCODE_W, "gm_gds")
        gm7 = at_density(mirror, I_SECOND / w_sink, "gm_id") * I_SECOND
        gds7 = gm7 / at_density(mirror, I_SECOND / w_sink, "gm_gds")
        a2 = second_stage_gain(gm6_c, gds6, gm7c, gds7c, gds7)
        slew = internal_slew(2 * i_side, CC)
        tau = settling_tau(BETA_G16, unity)
        results[corner] = {
            "gm1": gm1_c, "gm_id_1": gm_id_1, "gm6": gm6_c, "gm_id_6": gm_id_6, "c1": c1,
            "gbw": unity, "p2": p2, "rz": rz, "zero": z, "p3": p3, "p_s3": p_s3,
            "pm_az": phase_margin(unity, [p2, p3, p_s3], [z]),
            "a1_db": gain_db(a1), "a2_db": gain_db(a2), "a0_db": gain_db(a1 * a2),
            "slew_internal": slew, "slew_output": output_slew(I_SECOND, CL_OUT + C_X),
            "tau_g16": tau,
            "settle_g16": settling_time(tau, TAU_INPUT, N_TAU, STEP, slew),
            "ktc_cc": ktc_noise(CC, CORNER_TEMP_C[corner]),
        }

    sizes = {
        "xm1 xm2": f"w={w_input:g}u l={L_INPUT:g}u ng={INPUT_FINGERS}",
        "xm1c xm2c": f"w={w_input:g}u l={L_CASCODE:g}u ng={INPUT_FINGERS}",
        "xm3 xm4 xm3c xm4c": f"w={w_load:g}u l={L_SECOND:g}u ng={LOAD_FINGERS}",
        "xm5": f"w={w_tail:g}u l=1u ng={int(w_tail)}",
        "xm6": f"w={w_second:g}u l={L_SECOND:g}u ng={SECOND_FINGERS}",
        "xm7": f"w={w_sink:g}u l=1u ng={int(w_sink)}",
        "xm7c": f"w={SINK_CASCODE_W:g}u l={L_CASCODE:g}u ng=4",
        "xmz": RZ_DEVICE,
        "xcc": f"w={cmim_side(CC):g}u l={cmim_side(CC):g}u",
    }
    design = {"gm1": gm1, "i_side": i_side, "density_input": density_input,
              "density_second": density_second}
    return sizes, design, results


def report(sizes, design, results):
    print(f"gm1 target {design['gm1'] * 1e3:.3f} mS, {design['i_side'] * 1e6:.1f} uA a side at gm/ID {GM_ID_INPUT:g}")
    print(f"input density {design['density_input'] * 1e6:.3f} uA/um, second stage {design['density_second'] * 1e6:.3f} uA/um")
    print()
    print("sizes")
    for device, size in sizes.items():
        print(f"  {device:20s} {size}")
    print()
    header = ("corner", "gm1 mS", "gm/ID1", "gm/ID6", "GBW MHz", "p2 MHz", "Rz kOhm", "z MHz",
              "p3 MHz", "PM az", "A1 dB", "A2 dB", "A0 dB", "settle ns")
    print(" ".join(f"{name:>9s}" for name in header))
    for corner, r in results.items():
        row = (corner, r["gm1"] * 1e3, r["gm_id_1"], r["gm_id_6"], r["gbw"] / 1e6, r["p2"] / 1e6,
               r["rz"] / 1e3, r["zero"] / 1e6, r["p3"] / 1e6, r["pm_az"], r["a1_db"], r["a2_db"], r["a0_db"],
               r["settle_g16"] * 1e9)
        print(f"{row[0]:>9s} " + " ".join(f"{value:9.3g}" for value in row[1:]))
    print()

    problems = []
    corner, value = worst({c: r["gbw"] for c, r in results.items()})
    print(f"lowest GBW {value / 1e6:.1f} MHz at {corner}")
    if results["ss_hot"]["gbw"] < GBW_SS_HOT_MIN:
        problems.append(f"GBW at ss_hot {results['ss_hot']['gbw'] / 1e6:.1f} MHz is under {GBW_SS_HOT_MIN / 1e6:g}")
    corner, value = worst({c: r["a0_db"] for c, r in results.items()})
    print(f"lowest A0 (input pair at {VDS_INPUT:g} V, second stage at {VSD_SECOND:g} V) {value:.1f} dB at {corner}")
    if value < A0_TARGET_DB:
        problems.append(f"A0 estimate {value:.1f} dB at {corner} is under the {A0_TARGET_DB:g} dB target")
    corner, value = worst({c: r["settle_g16"] for c, r in results.items()}, lowest=False)
    print(f"longest gain-16 settling {value * 1e9:.0f} ns at {corner}")
    if value > SETTLE_LIMIT:
        problems.append(f"settling {value * 1e9:.0f} ns at {corner} exceeds {SETTLE_LIMIT * 1e9:g} ns")
    corner, value = worst({c: r["gm_id_6"] for c, r in results.items()})
    if value < GM_ID_SECOND_MIN:
        problems.append(f"second-stage gm/ID {value:.1f} at {corner} is under {GM_ID_SECOND_MIN:g}")
    corner, value = worst({c: r["ktc_cc"] for c, r in results.items()}, lowest=False)
    print(f"kT/C on Cc {value * 1e6:.1f} uVrms at {corner}")
    for problem in problems:
        print(f"note: {problem}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(ROOT / "build" / "gmid"), help="gm/ID table folder")
    args = parser.parse_args(argv)
    try:
        sizes, design, results = size_ota(args.tables)
    except TableError as error:
        print(f"ota_sizing: {error}", file=sys.stderr)
        return 2
    report(sizes, design, results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
