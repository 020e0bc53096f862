import pytest

from measure import xout
from measure.waveform import MeasureError

NETLIST = """* extracted
.subckt other x out
Cw0 x out 1p
.ends other
.subckt core vdd vss out fb
+ vcm
X0 x phi1e fb vss sg13_lv_nmos w=4u l=0.13u
X1 x cfo cap_cmim l=11.5u w=11.5u
Cw1 x out 0.2f
Cw2 fb x 1.5e-15
Cw3 out vss 21f
Cw4 cfo
+ x 0.7f
Cw5 x vss 100f
.ends core
"""


def test_coupling_in_both_orders():
    found = xout.coupling(NETLIST, "core", "x", ("out", "fb", "cfo"))
    assert found["out"] == pytest.approx(0.2e-15)
    assert found["fb"] == pytest.approx(1.5e-15)
    assert found["cfo"] == pytest.approx(0.7e-15)


def test_coupling_adds_every_capacitor_of_a_pair():
    text = NETLIST.replace(".ends core", "Cw6 out x 0.2f\n.ends core")
    assert xout.coupling(text, "core", "x", ("out",))["out"] == pytest.approx(0.4e-15)


def test_coupling_ignores_other_cells_and_devices():
    found = xout.coupling(NETLIST, "core", "x", ("vcm",))
    assert found["vcm"] == 0.0


@pytest.mark.parametrize("value, farads", [("4.80497e-15", 4.80497e-15), ("3f", 3e-15), ("2.5P", 2.5e-12),
                                           ("1meg", 1e6), ("7fF", 7e-15)])
def test_spice_value(value, farads):
    assert xout.spice_value(value) == pytest.approx(farads)


@pytest.mark.parametrize("text", [
    NETLIST.replace("0.2f", "0.2x"),
    NETLIST.replace("Cw1 x out 0.2f", "Cw1 x out"),
    NETLIST.replace(".ends core", ""),
    NETLIST.replace(".subckt core", ".subckt cor"),
])
def test_garbled_netlist_fails(text):
    with pytest.raises(MeasureError):
        xout.coupling(text, "core", "x", ("out", "fb"))


def test_missing_net_fails():
    with pytest.raises(MeasureError):
        xout.coupling(NETLIST, "core", "x", ("out", "botp"))


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(MeasureError):
        xout.main()
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(MeasureError):
        xout.main()


def test_main_prints_the_sum_of_out_and_fb(tmp_path, monkeypatch, capsys):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    xout.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["c_x_out_ff"]) == pytest.approx(1.7)
    assert float(printed["c_x_fb_ff"]) == pytest.approx(1.5)
    assert float(printed["c_x_cfo_ff"]) == pytest.approx(0.7)
