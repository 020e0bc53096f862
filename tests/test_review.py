import pytest

from measure import review
from measure.waveform import MeasureError


def offsets(low_cold, high_cold, low_hot, high_hot):
    return {(1.08, 0): low_cold, (1.32, 0): high_cold, (1.08, 105): low_hot, (1.32, 105): high_hot}


def test_drift_known_answer():
    # 48 uV over 0.24 V and 42 uV over 105 C
    per_supply, per_temp = review.drift(offsets(100e-6, 148e-6, 142e-6, 190e-6))
    assert per_supply == pytest.approx(20.0)
    assert per_temp == pytest.approx(4.0)


def test_drift_signs_follow_the_offsets():
    per_supply, per_temp = review.drift(offsets(148e-6, 100e-6, 106e-6, 58e-6))
    assert per_supply == pytest.approx(-20.0)
    assert per_temp == pytest.approx(-4.0)


def test_drift_supply_and_temperature_not_swapped():
    # only the supply moves the offset
    per_supply, per_temp = review.drift(offsets(0.0, 24e-6, 0.0, 24e-6))
    assert per_supply == pytest.approx(10.0)
    assert per_temp == pytest.approx(0.0, abs=1e-12)
    # only the temperature moves it
    per_supply, per_temp = review.drift(offsets(0.0, 0.0, 21e-6, 21e-6))
    assert per_supply == pytest.approx(0.0, abs=1e-12)
    assert per_temp == pytest.approx(2.0)


def test_drift_ignores_extra_points():
    values = offsets(100e-6, 148e-6, 142e-6, 190e-6)
    values[(1.2, 27)] = 1.0
    assert review.drift(values) == pytest.approx((20.0, 4.0))


def test_drift_missing_point_fails():
    values = offsets(100e-6, 148e-6, 142e-6, 190e-6)
    del values[(1.32, 105)]
    with pytest.raises(MeasureError, match="1.32 V 105 C"):
        review.drift(values)


def test_labels():
    assert review.label(1.08, 0) == "1p08v_0c"
    assert review.label(1.32, 105) == "1p32v_105c"
    assert review.label(1.2, 27) == "1p20v_27c"


def test_unknown_mode_fails():
    with pytest.raises(MeasureError, match="usage"):
        review.main(["review", "drift"])
