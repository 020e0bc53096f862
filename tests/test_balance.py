from pathlib import Path

import pytest

from measure import balance
from measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
UNIT = 200e-15
SAMPLING = 16 * UNIT


def closed_form(feedback, x_out=0.0, x_ground=0.0, y_ground=0.0):
    """Cs (Cf + Cxo + Cy + Cpx) / (2 Cy (Cf + Cxo)) with Cy = Cfy + Cpy, no plate parasitics."""
    y_total = feedback + y_ground
    return SAMPLING * (feedback + x_out + y_total + x_ground) / (2 * y_total * (feedback + x_out))


def test_plates_alone_give_the_ideal_gain():
    assert balance.amplify_gain({}, True, device=0.0) == pytest.approx(16.0, rel=1e-12)
    assert balance.amplify_gain({}, False, device=0.0) == pytest.approx(4.0, rel=1e-12)


def test_equal_device_capacitance_leaves_the_gain():
    assert balance.amplify_gain({}, True, device=300e-15) == pytest.approx(16.0, rel=1e-12)


def test_x_to_out_lowers_the_gain():
    capacitors = {("fb", "x"): 5e-15}
    assert balance.amplify_gain(capacitors, True, device=0.0) == pytest.approx(closed_form(UNIT, x_out=5e-15))
    assert balance.amplify_gain(capacitors, False, device=0.0) == pytest.approx(closed_form(4 * UNIT, x_out=5e-15))
    assert balance.layout_error_pct(capacitors, True, device=0.0) == pytest.approx(-1.2195, abs=1e-3)


def test_ground_on_x_and_on_y_pull_opposite_ways():
    on_x = balance.amplify_gain({("vss", "x"): 10e-15}, True, device=0.0)
    on_y = balance.amplify_gain({("vss", "y"): 10e-15}, True, device=0.0)
    assert on_x == pytest.approx(closed_form(UNIT, x_ground=10e-15))
    assert on_y == pytest.approx(closed_form(UNIT, y_ground=10e-15))
    assert on_x == pytest.approx(16.4)
    assert on_y < 16.0 < on_x


def test_idle_units_count_only_at_gain_4():
    capacitors = {("vss", "xe"): 10e-15}
    assert balance.amplify_gain(capacitors, True, device=0.0) == pytest.approx(16.0)
    assert balance.amplify_gain(capacitors, False, device=0.0) == pytest.approx(
        closed_form(4 * UNIT, x_ground=10e-15))


def test_netlist_case():
    capacitors = balance.wiring((CASES / "balance_core.spice").read_text())
    assert capacitors[("fb", "x")] == pytest.approx(5e-15)
    assert capacitors[("vss", "x")] == pytest.approx(10e-15)
    expected = closed_form(UNIT, x_out=5e-15, x_ground=10e-15)
    assert balance.amplify_gain(capacitors, True, device=0.0) == pytest.approx(expected)


def test_garbled_value_fails():
    text = (CASES / "balance_core.spice").read_text().replace("5f", "5q")
    with pytest.raises(MeasureError):
        balance.wiring(text)


def test_missing_net_fails():
    text = ".subckt core x fb\nCw0 x fb 5f\n.ends core\n"
    with pytest.raises(MeasureError):
        balance.wiring(text)


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError):
        balance.wiring(".subckt ota x y\nCw0 x y 1f\n.ends ota\n")
