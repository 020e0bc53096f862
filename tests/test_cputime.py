"""CPU time by run folder."""

import sys
from pathlib import Path

import pytest

from measure import cputime
from measure.waveform import MeasureError

# /proc/PID/stat of an ngspice run, typed in with a name that holds a space and a parenthesis
STAT = ("4242 (ngspice (b) x) R 4200 4242 4100 0 -1 4194304 5000 0 0 0 "
        "1234 56 0 0 20 0 1 0 987654 500000000 3000 18446744073709551615")


def test_stat_fields():
    parent, start, ticks = cputime.parse_stat(STAT)
    assert parent == 4200
    assert start == 987654
    assert ticks == 1234 + 56


def test_stat_garbled_fails():
    with pytest.raises(MeasureError):
        cputime.parse_stat("4242 ngspice R 4200")
    with pytest.raises(MeasureError):
        cputime.parse_stat(STAT.replace("1234", "12x4"))
    with pytest.raises(MeasureError):
        cputime.parse_stat("")


def test_folders():
    project = Path("/work/cutazi")
    assert cputime.bench_of("/work/cutazi/build/signoff/cutazi/spec/offset/tt_s3", project) == \
        ("project", "cutazi", "offset")
    assert cputime.bench_of("/work/cutazi/build/signoff/core/drc", project) == ("project", "core", "drc")
    assert cputime.bench_of("/tmp/copy1/build/signoff/cutazi/spec/startup/ss_hot", project) == \
        ("fault copy", "cutazi", "startup")
    assert cputime.bench_of("/work/cutazi/build/rtl", project)[2] == "build, tests and sign-off itself"
    assert cputime.bench_of("/work/cutazi", project)[1] == "-"


def test_totals_add_by_bench_in_any_order():
    project = Path("/p")
    seen = {(1, 10): (100 * cputime.TICKS, "/p/build/signoff/cutazi/spec/gain/tt"),
            (2, 11): (20 * cputime.TICKS, "/p/build/signoff/cutazi/spec/gain/ss_hot"),
            (3, 12): (60 * cputime.TICKS, "/p/build/signoff/cutazi/spec/noise/tt")}
    for order in (list(seen.items()), list(reversed(seen.items()))):
        table = cputime.totals(dict(order), project)
        assert table[("project", "cutazi", "gain")] == [pytest.approx(120.0), 2]
        assert table[("project", "cutazi", "noise")] == [pytest.approx(60.0), 1]


def test_reused_pid_counts_twice():
    project = Path("/p")
    seen = {(7, 10): (30 * cputime.TICKS, "/p/build/signoff/cutazi/spec/gain/tt"),
            (7, 99): (30 * cputime.TICKS, "/p/build/signoff/cutazi/spec/gain/tt")}
    assert cputime.totals(seen, project)[("project", "cutazi", "gain")][0] == pytest.approx(60.0)


def test_report_lines():
    text = cputime.report({("project", "cutazi", "gain"): [120.0, 2]}, 180.0, 90.0)
    assert "project cutazi gain 2 2.00" in text
    assert "sampled 2.00 CPU-min of 3.00" in text
    assert "wall 1.50 min" in text


def test_busy_child_is_charged_to_its_folder(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "signoff" / "cutazi" / "spec" / "busy" / "tt"
    folder.mkdir(parents=True)
    monkeypatch.chdir(tmp_path)
    busy = ("import os, time\n"
            f"os.chdir({str(folder)!r})\n"
            "end = time.process_time() + 2.0\n"
            "while time.process_time() < end:\n"
            "    pass\n")
    out = tmp_path / "cpu.txt"
    assert cputime.main(["--out", str(out), "--", sys.executable, "-c", busy]) == 0
    rows = {line.split()[2]: float(line.split()[4]) * 60
            for line in out.read_text().splitlines() if not line.startswith(("#", "origin"))}
    assert rows["busy"] == pytest.approx(2.0, abs=0.6)


def test_failing_command_keeps_its_exit_code(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cputime.main(["--out", str(tmp_path / "cpu.txt"), "--", sys.executable, "-c", "raise SystemExit(3)"]) == 3


def test_no_command_fails(tmp_path):
    with pytest.raises(SystemExit):
        cputime.main(["--out", str(tmp_path / "cpu.txt")])


def test_tree_holds_root_and_grandchildren_only():
    parents = {10: 1, 11: 10, 12: 11, 20: 1, 21: 20}
    assert cputime.descendants(parents, 10) == {10, 11, 12}
    assert cputime.descendants(parents, 12) == {12}
