"""Failure lines of the command benches' ngspice runs."""

import pytest

from measure import offset, runner
from measure.waveform import MeasureError

STOPPED = ['doAnalyses: TRAN:  Timestep too small; time = 2.65003e-05, timestep = 2.5e-20: '
           'trouble with node "vcm"',
           'tran simulation(s) aborted',
           'Error: incomplete or empty netlist']


def test_failures_of_a_clean_log():
    assert runner.failures("No. of Data Rows : 2082\nNote: done\n", 0) == []


def test_failures_finds_the_stop_and_its_follow_on():
    log = "No. of Data Rows : 2082\n" + "\n".join(STOPPED) + "\n"
    assert runner.failures(log, 1) == STOPPED


def test_failures_counts_a_silent_exit_code():
    assert runner.failures("nothing printed\n", 3) == ["exit code 3"]


def _bench_files(tmp_path, cells):
    (tmp_path / "circuit").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuit" / "core.spice").write_text(".subckt core a b\nR1 a b 1k\n.ends core\n")
    (tmp_path / "circuit" / "afe.spice").write_text(".subckt afe a b\nXc a b core\n.ends afe\n")
    deck = tmp_path / "benches" / "bench.sp"
    deck.write_text("Title\n.include ../circuit/core.spice\n.include ../circuit/afe.spice\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    return deck, netlist


def test_bench_deck_keeps_the_schematic_core_when_it_is_not_drawn(tmp_path):
    deck, netlist = _bench_files(tmp_path, ".subckt ota a b\n.ends ota\n")
    text = runner.bench_deck(deck, "header.spice", netlist, "logic.spice")
    assert f".include {tmp_path / 'circuit' / 'core.spice'}" in text
    assert f".include {tmp_path / 'circuit' / 'afe.spice'}" in text


def test_bench_deck_leaves_out_the_schematic_of_a_drawn_core(tmp_path):
    deck, netlist = _bench_files(tmp_path, ".SUBCKT core a b\nC0 a b 1f\n.ends core\n")
    text = runner.bench_deck(deck, "header.spice", netlist, "logic.spice")
    assert "core.spice" not in text
    assert f".include {tmp_path / 'circuit' / 'afe.spice'}" in text


def test_bench_deck_needs_the_cells(tmp_path):
    deck, netlist = _bench_files(tmp_path, "")
    with pytest.raises(MeasureError):
        runner.bench_deck(deck, "header.spice", tmp_path / "none.spice", "logic.spice")


@pytest.mark.parametrize("cells, included", [(".subckt ota a b\n.ends ota\n", True),
                                             (".subckt core a b\n.ends core\n", False)])
def test_offset_deck_includes_the_schematic_core_only_when_not_drawn(tmp_path, cells, included):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    setting = {"header": "header.spice", "netlist": str(netlist), "vin_cm": 0.6}
    text = offset.deck(setting, "logic.spice", 1.2, 1, 32, "")
    assert ("circuit/core.spice" in text) == included
    assert "circuit/afe.spice" in text
