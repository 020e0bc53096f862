import re
from pathlib import Path

import pytest

from measure import loop, post
from measure.loop import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def sizes(line):
    return dict(re.findall(r"\b(w|l|ng)=(\S+)", line))


@pytest.mark.parametrize("device, copy", [("xm6", "xm6copy"), ("xmz", "xmzcopy"), ("xm6", "xm6copys"), ("xmz", "xmzcopys")])
def test_loop_probe_copies_match_the_ota(device, copy):
    ota = {line.split()[0]: line.split(";")[0] for line in (ROOT / "circuit/ota.spice").read_text().splitlines()
           if line.strip()}
    deck = {line.split()[0]: line for line in (ROOT / "benches/loop.sp").read_text().splitlines() if line.strip()}
    assert sizes(deck[copy]) == sizes(ota[device])
    assert len(sizes(deck[copy])) == 3


# Rz gm6 from the probe pair that sits on node 1
def probe_values(extracted=True, schematic=False, vdd=1.2):
    on = {"gm": 2.0e-3, "gds": 5.0e-4, "n1": 0.75, "nz": 0.75}
    off = {"gm": 9.0e-3, "gds": 1.0e-3, "n1": 0.0, "nz": 0.0}
    values = {"vdd_op": vdd}
    for suffix, used in (("", extracted), ("_s", schematic)):
        probe = on if used else off
        values.update({f"gm6{suffix}": probe["gm"], f"gds_z{suffix}": probe["gds"],
                       f"n1{suffix}": probe["n1"], f"nz{suffix}": probe["nz"]})
    return values


@pytest.mark.parametrize("extracted, schematic", [(True, False), (False, True)])
def test_rz_gm6_from_the_connected_pair(extracted, schematic):
    assert post.op_figures(probe_values(extracted, schematic))["rz_gm6"] == pytest.approx(4.0)


@pytest.mark.parametrize("extracted, schematic", [(False, False), (True, True)])
def test_rz_gm6_needs_exactly_one_connected_pair(extracted, schematic):
    with pytest.raises(MeasureError):
        post.op_figures(probe_values(extracted, schematic))


def test_rz_gm6_refuses_a_drop_across_rz():
    values = probe_values()
    values["nz"] = values["n1"] - 0.05
    with pytest.raises(MeasureError):
        post.op_figures(values)


def test_rz_gm6_needs_every_probe_value(tmp_path):
    path = tmp_path / "loop_op.txt"
    path.write_text("gm6 = 2e-3\ngds_z = 5e-4\n")
    with pytest.raises(MeasureError):
        loop.read_values(path, post.OP_VALUES, positive=False)
    path.write_text("gm6 = two\n")
    with pytest.raises(MeasureError):
        loop.read_values(path, post.OP_VALUES, positive=False)
