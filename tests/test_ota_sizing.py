import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "sizing"))

import ota_sizing as sizing  # noqa: E402


def close(value, expected, rel=1e-3):
    return value == pytest.approx(expected, rel=rel)


# equations against hand-worked numbers

def test_gbw():
    assert close(sizing.gbw(0.54e-3, 1.8e-12), 47.746e6)


def test_gm_for_gbw_inverts_gbw():
    assert close(sizing.gm_for_gbw(48e6, 1.8e-12), 5.4287e-4)
    assert close(sizing.gbw(sizing.gm_for_gbw(48e6, 1.8e-12), 1.8e-12), 48e6, rel=1e-9)


def test_second_pole():
    # 0.3 + 4.6 (1 + 0.3/1.8) = 5.6667 pF
    assert close(sizing.second_pole(1.3e-3, 0.3e-12, 4.6e-12, 1.8e-12), 36.51e6)


def test_second_pole_terms_not_swapped():
    # C1 and Cc exchanged give 34 pF instead of 5.67 pF
    swapped = sizing.second_pole(1.3e-3, 1.8e-12, 4.6e-12, 0.3e-12)
    assert close(swapped, 6.085e6)


def test_nulling_resistor():
    assert close(sizing.nulling_resistor(1.3e-3, 1.8e-12, 4.6e-12), 2735.0)


def test_zero_cancels_second_pole_without_c1():
    gm6, cc, cl = 1.3e-3, 1.8e-12, 4.6e-12
    rz = sizing.nulling_resistor(gm6, cc, cl)
    assert close(sizing.zero_frequency(gm6, cc, rz), sizing.second_pole(gm6, 0.0, cl, cc), rel=1e-9)


def test_zero_frequency():
    assert close(sizing.zero_frequency(1e-3, 1e-12, 2000.0), 159.15e6)


def test_pole_frequency():
    assert close(sizing.pole_frequency(400.0, 3.6e-12), 110.52e6)


def test_slew_rates():
    assert close(sizing.internal_slew(54e-6, 1.8e-12), 30e6)
    assert close(sizing.output_slew(100e-6, 4.6e-12), 21.739e6)


def test_settling_tau():
    assert close(sizing.settling_tau(0.056, 35e6), 81.20e-9)


def test_settling_time():
    # 0.49 V / 30 V/us plus 6.2 (81.2 + 10) ns
    tau = sizing.settling_tau(0.056, 35e6)
    assert close(sizing.settling_time(tau, 10e-9, 6.2, 0.49, 30e6), 581.8e-9)


def test_ktc_noise():
    assert close(sizing.ktc_noise(1.8e-12, 27), 47.98e-6)


def test_phase_margin():
    assert close(sizing.phase_margin(50e6, [50e6], []), 45.0)
    assert close(sizing.phase_margin(50e6, [50e6], [50e6]), 90.0)
    assert close(sizing.phase_margin(50e6, [50e6, 100e6], []), 18.435)


def test_gain_db():
    assert close(sizing.gain_db(1000.0), 60.0)


def test_parallel():
    assert close(sizing.parallel(1e3, 1e3), 500.0)
    assert close(sizing.parallel(3e3, 6e3), 2e3)


def test_cascode_resistance():
    # 40 k + 40 k + 0.5 mS 40 k 40 k
    assert close(sizing.cascode_resistance(0.5e-3, 25e-6, 25e-6), 880e3)
    # 200 k + 40 k + 4 M either way round, and twice the cascode's gm doubles the product term
    assert close(sizing.cascode_resistance(0.5e-3, 25e-6, 5e-6), 4.24e6)
    assert close(sizing.cascode_resistance(0.5e-3, 5e-6, 25e-6), 4.24e6)
    assert close(sizing.cascode_resistance(1e-3, 5e-6, 25e-6), 8.24e6)


def test_first_stage_gain():
    # 880 k down against 0.6667 M + 0.3 mS 333 k 333 k = 34.0 M up, 857.8 k in all
    gain = sizing.first_stage_gain(0.5e-3, 25e-6, 0.5e-3, 25e-6, 0.3e-3, 3e-6, 3e-6)
    assert close(gain, 428.9)
    # without the cascode on the pair the gain is gm1 ro1, about 20
    assert gain > 20 * sizing.first_stage_gain(0.5e-3, 25e-6, 0.0, 1e9, 0.3e-3, 3e-6, 3e-6)


def test_second_stage_gain():
    # 50 k of M6 against 20 k + 50 k + 1 mS 20 k 50 k = 1.07 M of sink
    assert close(sizing.second_stage_gain(1.4e-3, 20e-6, 1e-3, 50e-6, 20e-6), 66.88)


def test_width_rounds_up_to_fingers():
    assert sizing.width_for(27e-6, 0.92e-6, 4) == 32
    assert sizing.width_for(8e-6, 1e-6, 4) == 8
    assert sizing.width_for(8.1e-6, 1e-6, 4) == 12


def test_width_nearest():
    assert sizing.width_nearest(100e-6, 2.65e-6) == 38
    assert sizing.width_nearest(54.29e-6, 2.65e-6) == 20
    assert sizing.width_nearest(1e-9, 2.65e-6) == 1


def test_cmim_side():
    assert sizing.cmim_side(1.8e-12) == 34.6


# worst over corners, both orders

def test_worst_lowest_either_order():
    assert sizing.worst({"tt": 3.0, "ss_hot": 1.0}) == ("ss_hot", 1.0)
    assert sizing.worst({"ss_hot": 1.0, "tt": 3.0}) == ("ss_hot", 1.0)


def test_worst_highest_either_order():
    assert sizing.worst({"tt": 3.0, "ss_hot": 1.0}, lowest=False) == ("tt", 3.0)
    assert sizing.worst({"ss_hot": 1.0, "tt": 3.0}, lowest=False) == ("tt", 3.0)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        sizing.worst({})


# tables

def test_read_table():
    table = sizing.read_table(CASES / "gmid_small" / "nmos_tt_l0.75_vds0.3.txt")
    assert table["vgs"][0] == 0.1
    assert len(table["gm_id"]) == 10


def test_at_gm_id_uses_falling_branch():
    table = sizing.read_table(CASES / "gmid_small" / "nmos_tt_l0.75_vds0.3.txt")
    # gm/ID 29 also occurs at 0.15 V on the rising side
    assert close(sizing.at_gm_id(table, 29.0, "vgs"), 0.24)
    assert close(sizing.at_gm_id(table, 20.0, "id_w"), 0.6e-6)


def test_at_density():
    table = sizing.read_table(CASES / "gmid_small" / "nmos_tt_l0.75_vds0.3.txt")
    assert close(sizing.at_density(table, 0.55e-6, "gm_id"), 21.25)


def test_outside_table_fails():
    table = sizing.read_table(CASES / "gmid_small" / "nmos_tt_l0.75_vds0.3.txt")
    with pytest.raises(sizing.TableError):
        sizing.at_gm_id(table, 40.0, "id_w")


def test_missing_table_fails():
    with pytest.raises(sizing.TableError, match="not found"):
        sizing.read_table(CASES / "no_such_table.txt")


@pytest.mark.parametrize("name, message", [
    ("garbled_rows.txt", "not numeric"),
    ("short_row.txt", "fields"),
    ("missing_column.txt", "missing columns"),
    ("vgs_order.txt", "not increasing"),
])
def test_garbled_table_fails(name, message):
    with pytest.raises(sizing.TableError, match=message):
        sizing.read_table(CASES / name)


# whole sizing on the small tables

def test_size_ota_small_tables():
    sizes, design, results = sizing.size_ota(CASES / "gmid_small")
    # 27.14 uA at 0.6 uA/um is 45.2 um, four fingers give 48
    assert sizes["xm1 xm2"] == "w=48u l=0.75u ng=4"
    # 100 uA at 0.84 uA/um is 119 um, ten fingers give 120
    assert sizes["xm6"] == "w=120u l=0.5u ng=10"
    assert sizes["xm3 xm4 xm3c xm4c"] == "w=33u l=0.5u ng=3"
    # 54.3 uA at 2.65 uA/um is 20.5 um, to the nearest finger 20
    assert sizes["xm5"] == "w=20u l=1u ng=20"
    assert close(design["i_side"], 27.143e-6)
    # as built at tt, gm/ID 20.86 gives 0.5663 mS
    assert close(results["tt"]["gbw"], 50.07e6)
    assert close(results["ss_hot"]["gbw"], 0.8 * 50.07e6)
    # first stage at tt: gm1 0.5663 mS, ro1 70.64 k under a cascode of gm/gds 20 (1.508 M),
    # against the PMOS load at gm/ID 14.44 with gm/gds 60 and 100 (15.72 M)
    assert close(results["tt"]["a1_db"], sizing.gain_db(779.3))
    # second stage at tt: gm6 1.417 mS, ro6 56.47 k (gm/gds 80 at 0.45 V) against a sink of 566.3 k
    assert close(results["tt"]["a2_db"], sizing.gain_db(72.75))
    assert close(results["tt"]["a0_db"], sizing.gain_db(779.3 * 72.75))
    assert results["ss_hot"]["a0_db"] < results["tt"]["a0_db"] - 3
    assert sizing.worst({c: r["gbw"] for c, r in results.items()})[0] == "ss_hot"
    assert sizing.worst({c: r["a0_db"] for c, r in results.items()})[0] == "ss_hot"


def test_main_fails_on_missing_table(tmp_path, capsys):
    for table in (CASES / "gmid_small").glob("*.txt"):
        shutil.copy(table, tmp_path)
    (tmp_path / "pmos_ff_cold_l0.5_vds0.6.txt").unlink()
    assert sizing.main(["--tables", str(tmp_path)]) != 0
    assert "pmos_ff_cold_l0.5_vds0.6.txt" in capsys.readouterr().err


def test_main_fails_on_garbled_table(tmp_path, capsys):
    for table in (CASES / "gmid_small").glob("*.txt"):
        shutil.copy(table, tmp_path)
    shutil.copy(CASES / "garbled_rows.txt", tmp_path / "nmos_ss_cold_l0.75_vds0.3.txt")
    assert sizing.main(["--tables", str(tmp_path)]) != 0
    assert "not numeric" in capsys.readouterr().err


def test_main_runs_on_small_tables(capsys):
    assert sizing.main(["--tables", str(CASES / "gmid_small")]) == 0
    assert "w=48u l=0.75u ng=4" in capsys.readouterr().out


def test_between_vds():
    low = sizing.read_table(CASES / "gmid_small" / "pmos_tt_l0.5_vds0.3.txt")
    high = sizing.read_table(CASES / "gmid_small" / "pmos_tt_l0.5_vds0.6.txt")
    assert close(sizing.between_vds(low, high, 0.45, 0.5e-6, "gm_gds"), 80.0)
    assert close(sizing.between_vds(low, high, 0.3, 0.5e-6, "gm_gds"), 60.0)
    assert close(sizing.between_vds(low, high, 0.6, 0.5e-6, "gm_gds"), 100.0)


def test_flat_current_fails(tmp_path):
    # a sweep whose device saves were lost repeats one point
    rows = ["vgs id gm_id gm_gds ft id_w"]
    rows += [f"{0.1 * k:.2f} 5.0e-04 1.0 0.4 2.0e9 1.0e-04" for k in range(1, 6)]
    path = tmp_path / "flat.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(sizing.TableError, match="does not rise"):
        sizing.read_table(path)
