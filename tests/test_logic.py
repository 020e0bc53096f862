"""Readings of the logic bench's Icarus runs."""

import re
from pathlib import Path

import pytest

from measure import logic
from measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases"


def test_search_figures():
    result = logic.parse_search((CASES / "logic_search.txt").read_text())
    assert result["true_code"] == pytest.approx(24.3012)
    assert result["step_uv"] == pytest.approx(36.25)
    assert result["mean_error_uv"] == pytest.approx(-10.866)
    assert result["sigma_lsb"] == pytest.approx(0.8266)
    assert result["runs"] == 200
    assert result["clip_runs"] == 3
    assert result["done_periods"] == pytest.approx(272.95)
    assert result["failures"] == 2
    assert len(result["failed"]) == 2


def test_search_rail_case_has_no_statistics():
    result = logic.parse_search((CASES / "logic_search_rail.txt").read_text())
    assert result["true_code"] == pytest.approx(-8.0)
    assert result["clip_runs"] == 200
    assert result["done_periods"] == pytest.approx(272.81)
    assert result["failures"] == 0
    assert "sigma_lsb" not in result


def test_search_garbled_number_fails():
    with pytest.raises(MeasureError, match="unparsed"):
        logic.parse_search((CASES / "logic_search_garbled.txt").read_text())


def test_search_cut_short_fails():
    with pytest.raises(MeasureError, match="failures"):
        logic.parse_search((CASES / "logic_search_cut.txt").read_text())


@pytest.mark.parametrize("name", ["logic_search.txt", "logic_search_rail.txt"])
def test_search_without_the_calibration_time_fails(name):
    text = re.sub(r" done_periods=\S+", "", (CASES / name).read_text())
    with pytest.raises(MeasureError, match="unparsed"):
        logic.parse_search(text)


def test_search_empty_fails():
    with pytest.raises(MeasureError):
        logic.parse_search("")


def test_search_stray_line_fails():
    text = (CASES / "logic_search_rail.txt").read_text() + "VCD info: dumpfile opened\n"
    with pytest.raises(MeasureError, match="unparsed"):
        logic.parse_search(text)


def test_search_count_must_match_the_failure_lines():
    text = (CASES / "logic_search_rail.txt").read_text().replace("failures = 0", "failures = 1")
    with pytest.raises(MeasureError, match="counted 1"):
        logic.parse_search(text)


def test_reset_count():
    assert logic.parse_reset("unknown_outputs = 3\n") == 3
    assert logic.parse_reset("\nunknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "unknown_outputs = \n", "unknown_outputs = 2\nfinished\n",
                                  "unknown outputs = 2\n"])
def test_reset_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        logic.parse_reset(text)


def test_offset_for_both_signs_of_the_model():
    # true code 32 at zero offset and 40 at the probe offset: 8 codes a probe step
    rising = logic.offset_for(24.0, 32.0, 40.0)
    assert rising == pytest.approx(-logic.PROBE_OFFSET)
    falling = logic.offset_for(24.0, 32.0, 24.0)
    assert falling == pytest.approx(logic.PROBE_OFFSET)
    assert logic.offset_for(36.0, 32.0, 40.0) == pytest.approx(0.5 * logic.PROBE_OFFSET)


def test_offset_for_a_dead_offset_fails():
    with pytest.raises(MeasureError):
        logic.offset_for(24.0, 32.0, 32.0)
