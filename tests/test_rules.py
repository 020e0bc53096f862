import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

SCRIPT = ROOT / "layout" / "rules.py"


def write(path, shapes):
    cell = gdstk.Cell("case")
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def tie(x0, y0, x1, y1):
    return [(rules.ACTIV, (x0, y0, x1, y1)), (rules.PSD, (x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2))]


# latch-up tie distance

def test_long_strip_with_one_end_near_a_tie_fails(tmp_path):
    # the kit's deck passes this one: its near end is 4 um from the tie, its far end 59 um
    path = write(tmp_path / "strip.gds", [(rules.ACTIV, (0, 0, 55, 1))] + tie(-5, 0, -4, 1))
    far = rules.tie_distance(rules.load(path))
    assert len(far) == 1
    assert rules.area(far) == pytest.approx(39.0, abs=0.05)
    (x0, _), (x1, _) = far[0].bounding_box()
    assert (x0, x1) == pytest.approx((16.0, 55.0), abs=0.01)
    result = run(path)
    assert result.returncode == 1
    assert "LU.b" in result.stdout


def test_strip_within_reach_of_a_tie_passes(tmp_path):
    path = write(tmp_path / "near.gds", [(rules.ACTIV, (0, 0, 15, 1))] + tie(-5, 0, -4, 1))
    assert rules.tie_distance(rules.load(path)) == []
    result = run(path)
    assert result.returncode == 0
    assert "rule violations = 0" in result.stdout


def test_distance_is_measured_to_the_nearest_tie(tmp_path):
    # one tie at each end leaves only x = 16 to 22 um of a 38 um strip too far
    shapes = [(rules.ACTIV, (0, 0, 38, 1))] + tie(-5, 0, -4, 1) + tie(42, 0, 43, 1)
    far = rules.tie_distance(rules.load(write(tmp_path / "two.gds", shapes)))
    assert rules.area(far) == pytest.approx(6.0, abs=0.05)


def test_n_plus_in_a_well_or_under_a_block_is_no_concern(tmp_path):
    shapes = [(rules.ACTIV, (0, 0, 55, 1)), (rules.NWELL, (-1, -1, 56, 2)),
              (rules.ACTIV, (0, 10, 55, 11)), (rules.NSD_BLOCK, (-1, 9, 56, 12))] + tie(-5, 0, -4, 1)
    assert rules.tie_distance(rules.load(write(tmp_path / "well.gds", shapes))) == []


def test_a_tie_inside_a_well_does_not_count(tmp_path):
    shapes = [(rules.ACTIV, (0, 0, 10, 1)), (rules.NWELL, (-6, -1, -3, 2))] + tie(-5, 0, -4, 1)
    far = rules.tie_distance(rules.load(write(tmp_path / "welltie.gds", shapes)))
    assert rules.area(far) == pytest.approx(10.0, abs=0.05)


# space beside a wide line

METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def pair(layer, width, space, run, other=None):
    other = width if other is None else other
    return [(layer, (0, 0, run, width)), (layer, (0, width + space, run, width + space + other))]


@pytest.mark.parametrize("layer, width, space, length, other, violations", [
    (METAL1, 0.4, 0.20, 2.0, None, 1),
    (METAL1, 0.4, 0.23, 2.0, None, 0),
    (METAL1, 0.4, 0.20, 0.8, None, 0),
    (METAL1, 0.25, 0.20, 5.0, None, 0),
    (METAL1, 0.4, 0.20, 5.0, 0.2, 1),
    (METAL1, 0.2, 0.20, 5.0, 0.4, 1),
    (METAL3, 0.5, 0.23, 5.0, None, 1),
    (METAL3, 0.5, 0.25, 5.0, None, 0),
    (METAL3, 0.38, 0.23, 5.0, None, 0),
    (METAL2, 12.0, 0.5, 12.0, None, 1),
    (METAL2, 12.0, 0.61, 12.0, None, 0),
    (METAL2, 12.0, 0.5, 9.0, None, 0),
    (TOPMETAL2, 6.0, 4.0, 60.0, None, 1),
    (TOPMETAL2, 6.0, 5.1, 60.0, None, 0),
    (TOPMETAL2, 6.0, 4.0, 40.0, None, 0),
])
def test_space_beside_a_wide_line(tmp_path, layer, width, space, length, other, violations):
    path = write(tmp_path / "lines.gds", pair(layer, width, space, length, other) + tie(-5, 0, -4, 1))
    found = rules.wide_spacing(rules.load(path))
    assert len(found) == violations
    result = run(path)
    assert result.returncode == (1 if violations else 0)


def test_run_is_the_length_alongside(tmp_path):
    # a 0.4 um line 0.2 um from a 3 um long neighbour overlaps it for 3 um
    shapes = [(METAL1, (0, 0, 20, 0.4)), (METAL1, (5, 0.6, 8, 1.0))]
    found = rules.wide_spacing(rules.load(write(tmp_path / "run.gds", shapes)))
    assert len(found) >= 1
    x0, _, x1, _ = found[0][3]
    assert x1 - x0 == pytest.approx(3.0, abs=0.01)


# unreadable input

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "nothing.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr
    with pytest.raises(rules.LayoutError):
        rules.check(tmp_path / "nothing.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02X this is no stream of records" * 4)
    result = run(path)
    assert result.returncode == 2
    assert "error" in result.stderr


def test_truncated_file_fails(tmp_path):
    path = write(tmp_path / "whole.gds", [(rules.ACTIV, (0, 0, 5, 1))] + tie(-5, 0, -4, 1))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:60])
    assert run(cut).returncode == 2
