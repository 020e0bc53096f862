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


def test_mirror_pole():
    # 2 Cgg of the mirror against gm9: half of fT
    assert close(sizing.mirror_pole(1.2e9), 0.6e9)


def test_internal_slew_takes_the_smaller_current():
    # folding sources under the tail cut off first, and either order gives the same answer
    assert close(sizing.internal_slew(54e-6, 45e-6, 1.8e-12), 25e6)
    assert close(sizing.internal_slew(45e-6, 54e-6, 1.8e-12), 25e6)
    assert close(sizing.internal_slew(40e-6, 45e-6, 1.8e-12), 22.222e6)


def test_output_slew():
    assert close(sizing.output_slew(90e-6, 4.6e-12), 19.565e6)


def test_settling_tau():
    assert close(sizing.settling_tau(0.056, 35e6), 81.20e-9)


def test_settling_time():
    # 0.49 V / 30 V/us plus 6.2 (81.2 + 10) ns
    tau = sizing.settling_tau(0.056, 35e6)
    assert close(sizing.settling_time(tau, 10e-9, 6.2, 0.49, 30e6), 581.8e-9)


def test_ktc_noise():
    assert close(sizing.ktc_noise(1.8e-12, 27), 47.98e-6)


def test_noise_factor():
    # 1 + 0.37/0.55 + 0.2/0.55
    assert close(sizing.noise_factor(0.55e-3, 0.37e-3, 0.2e-3), 2.0364)
    # the folding source and the mirror are referred through gm1, not the other way round
    assert close(sizing.noise_factor(0.37e-3, 0.55e-3, 0.2e-3), 3.0270)


def test_ota_noise():
    # 2 (2/3) 2 kT / 1.8 pF at 27 C: 8/3 of 47.98 uV squared
    assert close(sizing.ota_noise(2 / 3, 2.0, 1.8e-12, 27), 78.35e-6)
    # at OUT of the gain-16 loop, 1/sqrt(0.056) more
    assert close(sizing.ota_noise(2 / 3, 2.0, 1.8e-12, 27, 0.056), 331.1e-6)


def test_input_noise_g16():
    # 1.125 of 80 and of 34 uV, and 320 uV at OUT over 16: 90, 38.25 and 20 uV in power
    assert close(sizing.input_noise_g16(80e-6, 34e-6, 320e-6), 99.815e-6)


def test_crossover():
    assert close(sizing.crossover(50e6, [], []), 50e6)
    # one pole at GBW: x^2 (1 + x^2) = 1 puts the crossing at 0.7862 GBW
    assert close(sizing.crossover(50e6, [50e6], []), 39.31e6)
    assert close(sizing.crossover(50e6, [50e6], [50e6]), 50e6)
    # a zero below the pole moves the crossing up
    assert sizing.crossover(50e6, [100e6], [40e6]) > 50e6


def test_crossover_needs_a_crossing():
    with pytest.raises(ValueError):
        sizing.crossover(50e6, [1e3, 1e3], [])


def test_phase_margin():
    assert close(sizing.phase_margin(50e6, [50e6], []), 45.0)
    assert close(sizing.phase_margin(50e6, [50e6], [50e6]), 90.0)
    assert close(sizing.phase_margin(50e6, [50e6, 100e6], []), 18.435)


def test_gain_db():
    assert close(sizing.gain_db(1000.0), 60.0)


def test_disagrees():
    assert not sizing.disagrees(76.0, 74.0, 3.0)
    assert sizing.disagrees(78.0, 74.0, 3.0)
    assert sizing.disagrees(70.0, 74.0, 3.0)
    assert not sizing.disagrees(540e-9, 600e-9, 0.2, relative=True)
    assert sizing.disagrees(460e-9, 600e-9, 0.2, relative=True)
    assert sizing.disagrees(740e-9, 600e-9, 0.2, relative=True)


def test_parallel():
    assert close(sizing.parallel(1e3, 1e3), 500.0)
    assert close(sizing.parallel(3e3, 6e3), 2e3)


def test_series():
    assert close(sizing.series(1e-12, 3.6e-12), 0.78261e-12)


def test_cascode_resistance():
    # 40 k + 40 k + 0.5 mS 40 k 40 k
    assert close(sizing.cascode_resistance(0.5e-3, 25e-6, 25e-6), 880e3)
    # 200 k + 40 k + 4 M either way round, and twice the cascode's gm doubles the product term
    assert close(sizing.cascode_resistance(0.5e-3, 25e-6, 5e-6), 4.24e6)
    assert close(sizing.cascode_resistance(0.5e-3, 5e-6, 25e-6), 4.24e6)
    assert close(sizing.cascode_resistance(1e-3, 5e-6, 25e-6), 8.24e6)


def test_first_stage_resistance():
    # up: 40 k + 400 k + 0.25 mS 400 k 40 k = 4.44 M over ro3 || ro1 (25 uS)
    # down: 100 k + 50 k + 0.25 mS 50 k 100 k = 1.4 M, 1.0644 M in parallel
    assert close(sizing.first_stage_resistance(20e-6, 5e-6, 0.25e-3, 2.5e-6, 10e-6, 0.25e-3, 20e-6), 1.06438e6)
    # ro1 left out of the folding node gives 20.6 M up and 1.3109 M in all
    assert close(sizing.first_stage_resistance(0.0, 5e-6, 0.25e-3, 2.5e-6, 10e-6, 0.25e-3, 20e-6), 1.31091e6)


def test_first_stage_gain():
    gain = sizing.first_stage_gain(0.5e-3, 20e-6, 5e-6, 0.25e-3, 2.5e-6, 10e-6, 0.25e-3, 20e-6)
    assert close(gain, 532.19)
    # without its cascode the mirror side is ro9 alone, 100 k
    assert gain > 5 * sizing.first_stage_gain(0.5e-3, 20e-6, 5e-6, 0.25e-3, 2.5e-6, 10e-6, 0.0, 1e9)


def test_second_stage_gain():
    # 1 mS against 30 uS of xm6 and 7 uS of xm7
    assert close(sizing.second_stage_gain(1e-3, 30e-6, 7e-6), 27.027)


def test_vstar():
    assert close(sizing.vstar(10.0), 0.2)
    assert close(sizing.vstar(20.0), 0.1)


def test_headroom():
    margins = sizing.headroom(1.08, 0.6, 0.3, 0.1, 0.15, 0.25, 0.14, 0.4, 0.18, 0.13, 0.2, 0.17)
    expected = {"tail": 0.15, "input": 0.43, "node1_above": 0.29, "node1_below": 0.09,
                "out_high": 0.01, "out_low": 0.1}
    assert margins.keys() == expected.keys()
    for stack, value in expected.items():
        assert margins[stack] == pytest.approx(value, abs=1e-9), stack


def test_headroom_goes_negative():
    # node 1 a Vgs6 of 0.25 V above VSS leaves the mirror and its cascode 60 mV short
    margins = sizing.headroom(1.08, 0.6, 0.3, 0.1, 0.15, 0.25, 0.14, 0.25, 0.18, 0.13, 0.2, 0.17)
    assert margins["node1_below"] == pytest.approx(-0.06, abs=1e-9)


def test_width_rounds_up_to_fingers():
    assert sizing.width_for(27e-6, 0.92e-6, 4) == 32
    assert sizing.width_for(8e-6, 1e-6, 4) == 8
    assert sizing.width_for(8.1e-6, 1e-6, 4) == 12


def test_width_in_half_microns():
    assert sizing.width_for(18e-6, 5.5e-6, 1, 0.5) == 3.5
    assert sizing.width_for(18e-6, 4.162e-6, 1, 0.5) == 4.5


def test_width_nearest():
    assert sizing.width_nearest(100e-6, 2.65e-6) == 38
    assert sizing.width_nearest(54.29e-6, 2.65e-6) == 20
    assert sizing.width_nearest(54.29e-6, 2.63e-6) == 21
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


# circuit sizes

def test_circuit_sizes():
    drawn = sizing.circuit_sizes(CASES / "ota_small_sizes.spice")
    assert drawn["xm9"] == {"w": 3.5, "l": 1.0, "ng": 1.0}
    assert drawn["xcc"] == {"w": 34.6, "l": 34.6}
    # the comment after the cascode's size is not read
    assert drawn["xm3c"] == {"w": 24.0, "l": 0.5, "ng": 4.0}
    assert len(drawn) == 15


def test_compare_sizes():
    drawn = {"xm6": {"w": 20.0, "l": 1.0, "ng": 4.0}, "xm9": {"w": 4.5, "l": 1.0, "ng": 1.0}}
    assert sizing.compare_sizes({"xm6": "w=20u l=1u ng=4"}, drawn) == {}
    differences = sizing.compare_sizes({"xm6": "w=20u l=1u ng=5", "xm9 xm10": "w=4.5u l=1u ng=1"}, drawn)
    assert set(differences) == {"xm6", "xm10"}
    assert differences["xm10"] == "not in the circuit"
    assert "ng=4" in differences["xm6"]


def test_compare_sizes_sees_a_missing_finger_count():
    drawn = {"xm6": {"w": 20.0, "l": 1.0}}
    assert set(sizing.compare_sizes({"xm6": "w=20u l=1u ng=4"}, drawn)) == {"xm6"}


def test_missing_circuit_fails():
    with pytest.raises(sizing.CircuitError, match="not found"):
        sizing.circuit_sizes(CASES / "no_such_ota.spice")


def test_garbled_circuit_fails(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text("xm6 out n1 vss vss sg13_lv_nmos w={w6} l=1u ng=4\n")
    with pytest.raises(sizing.CircuitError, match="not a number"):
        sizing.circuit_sizes(path)
    path.write_text("* no devices\n.subckt ota a b\n.ends ota\n")
    with pytest.raises(sizing.CircuitError, match="no sized devices"):
        sizing.circuit_sizes(path)


def test_sized_devices_exist_in_the_ota():
    sizes, _, _ = sizing.size_ota(CASES / "gmid_small")
    drawn = sizing.circuit_sizes(ROOT / "circuit" / "ota.spice")
    for group in sizes:
        for device in group.split():
            assert device in drawn


# whole sizing on the small tables

# The known answers below were worked by hand for these targets, so the cases hold them whatever
# the product's targets are.
SMALL_TABLE_TARGETS = {"GM_ID_MIRROR": 11.0, "GM_ID_MIRROR_CASCODE": 15.0, "GM_ID_SECOND": 10.0,
                       "BIAS_SUPPLY": 37.75e-6}


@pytest.fixture
def small_table_targets(monkeypatch):
    for name, value in SMALL_TABLE_TARGETS.items():
        monkeypatch.setattr(sizing, name, value)


def test_size_ota_small_tables(small_table_targets):
    sizes, design, results = sizing.size_ota(CASES / "gmid_small")
    assert close(design["i_side"], 27.143e-6)
    assert close(design["i_fold"], 45.143e-6)
    # 27.14 uA at 0.9 uA/um is 30.2 um, four fingers give 32
    assert sizes["xm1 xm2"] == "w=32u l=0.75u ng=4"
    # 54.29 uA at 2.63 uA/um is 20.6 um, to the nearest finger 21
    assert sizes["xm5"] == "w=21u l=1u ng=21"
    # 45.14 uA at 1.4 uA/um (gm/ID 8) is 32.2 um, nine fingers give 36
    assert sizes["xm3 xm4"] == "w=36u l=2u ng=9"
    # 18 uA at 0.86 uA/um (gm/ID 13.5) is 20.9 um, four fingers give 24
    assert sizes["xm3c xm4c"] == "w=24u l=0.5u ng=4"
    # 18 uA at 5.5 uA/um (gm/ID 11) is 3.27 um, in half microns 3.5
    assert sizes["xm9 xm10"] == "w=3.5u l=1u ng=1"
    # 18 uA at 4 uA/um (gm/ID 15) is 4.5 um, two fingers give 6
    assert sizes["xm9c xm10c"] == "w=6u l=0.5u ng=2"
    # 90 uA at 6 uA/um (gm/ID 10) is 15 um, sixteen 1 um fingers give 16
    assert sizes["xm6"] == "w=16u l=1u ng=16"
    # 90 uA at 0.92 uA/um (gm/ID 12) is 97.8 um, 24 fingers give 120
    assert sizes["xm7"] == "w=120u l=1u ng=24"

    tt = results["tt"]
    # as built at tt, 0.848 uA/um gives gm/ID 20.86 and 0.5663 mS
    assert close(tt["gbw"], 50.07e6)
    assert close(results["ss_hot"]["gbw"], 0.8 * 50.07e6)
    # node 1 at tt: the folding cascode (0.2925 mS, gm/gds 86.67 at 0.5 V) over ro3 || ro1
    # (8.541 + 18.876 uS) is 3.494 M, the mirror cascode (0.324 mS, gm/gds 20) over ro9
    # (4.217 uS) 5.041 M, 2.064 M in parallel against gm1 0.5663 mS
    assert close(tt["a1_db"], sizing.gain_db(1168.6))
    # second stage at tt: gm6 0.9675 mS against 32.25 uS of xm6 and 9.75 uS of xm7
    assert close(tt["a2_db"], sizing.gain_db(23.036))
    assert close(tt["a0_db"], sizing.gain_db(1168.6 * 23.036))
    assert results["ss_hot"]["a0_db"] < tt["a0_db"] - 3
    # C1 0.154 + 0.1 pF on node 1 against 4.6 pF at OUT
    assert close(tt["p2"], 27.98e6)
    assert close(tt["rz"], 3675.0)
    # 1 + (0.4271 + 0.2109) / 0.5663 and its noise at gain 16
    assert close(tt["noise_factor"], 2.1265)
    assert close(tt["noise_g16"], 100.86e-6)
    # VCM less 0.5655 V of Vgs1 and 0.1039 V of V*5
    assert tt["headroom"]["tail"] == pytest.approx(-0.0694, abs=1e-4)
    assert tt["headroom"]["node1_above"] == pytest.approx(-0.1170, abs=1e-4)
    assert close(tt["supply"], 218.04e-6)
    assert sizing.worst({c: r["gbw"] for c, r in results.items()})[0] == "ss_hot"
    assert sizing.worst({c: r["a0_db"] for c, r in results.items()})[0] == "ss_hot"


def test_main_fails_on_missing_table(tmp_path, capsys):
    for table in (CASES / "gmid_small").glob("*.txt"):
        shutil.copy(table, tmp_path)
    (tmp_path / "pmos_ff_cold_l1_vds0.6.txt").unlink()
    assert sizing.main(["--tables", str(tmp_path)]) != 0
    assert "pmos_ff_cold_l1_vds0.6.txt" in capsys.readouterr().err


def test_main_fails_on_garbled_table(tmp_path, capsys):
    for table in (CASES / "gmid_small").glob("*.txt"):
        shutil.copy(table, tmp_path)
    shutil.copy(CASES / "garbled_rows.txt", tmp_path / "nmos_ss_cold_l0.75_vds0.6.txt")
    assert sizing.main(["--tables", str(tmp_path)]) != 0
    assert "not numeric" in capsys.readouterr().err


def test_main_fails_on_missing_circuit(tmp_path, capsys):
    circuit = tmp_path / "ota.spice"
    assert sizing.main(["--tables", str(CASES / "gmid_small"), "--circuit", str(circuit)]) != 0
    assert "circuit not found" in capsys.readouterr().err


def test_main_runs_on_small_tables(small_table_targets, capsys):
    circuit = CASES / "ota_small_sizes.spice"
    assert sizing.main(["--tables", str(CASES / "gmid_small"), "--circuit", str(circuit)]) == 0
    out = capsys.readouterr().out
    assert "w=32u l=0.75u ng=4" in out
    assert "differs" not in out
    notes = [line for line in out.splitlines() if line.startswith("note:")]
    assert "note: headroom tail short by 69 mV at tt" in notes
    assert any(note.startswith("note: equations and circuit disagree: A0 at ss_hot") for note in notes)
    assert not any("A0 at ff_cold" in note for note in notes)


def test_main_reports_a_differing_size(small_table_targets, tmp_path, capsys):
    circuit = tmp_path / "ota.spice"
    circuit.write_text((CASES / "ota_small_sizes.spice").read_text().replace(
        "xm6 out n1 vss vss sg13_lv_nmos w=16u", "xm6 out n1 vss vss sg13_lv_nmos w=20u"))
    assert sizing.main(["--tables", str(CASES / "gmid_small"), "--circuit", str(circuit)]) == 0
    out = capsys.readouterr().out
    assert "note: xm6 drawn w=20 l=1 ng=16, sized w=16u l=1u ng=16" in out
    assert sum("differs" in line for line in out.splitlines()) == 1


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
