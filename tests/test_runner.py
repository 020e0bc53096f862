"""The retry rule of the command benches' ngspice runs."""

import pytest

from measure import runner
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


def test_a_stopped_time_step_is_retried():
    assert runner.stopped_on_timestep(STOPPED)


@pytest.mark.parametrize("failed", [
    ["Error: unknown subckt: sg13g2_inv_9"],
    STOPPED + ["Error: unknown subckt: sg13g2_inv_9"],
    ["tran simulation(s) aborted"],
    ["exit code 1"],
    [],
])
def test_other_failures_are_not_retried(failed):
    assert not runner.stopped_on_timestep(failed)


def test_stop_time_in_microseconds():
    assert runner.stop_time_us(STOPPED) == "26.5003"
    assert runner.stop_time_us(['Timestep too small; time = 7.5003e-06, timestep = 2.5e-20']) == "7.5003"


def test_stop_time_must_be_stated():
    with pytest.raises(MeasureError):
        runner.stop_time_us(["tran simulation(s) aborted"])


def test_max_step_goes_on_the_tran_line():
    deck = "* deck\nset xtrtol=7\ntran 20n 35u uic\nwrdata out.txt v(out)\n"
    assert runner.with_max_step(deck) == "* deck\nset xtrtol=7\ntran 20n 35u 0 5n uic\nwrdata out.txt v(out)\n"
    assert "tran 20n 16.6u 0 2n uic" in runner.with_max_step("tran 20n 16.6u uic\n", "2n")


@pytest.mark.parametrize("deck", ["* no transient\nop\n", "tran 20n 35u uic\ntran 20n 35u uic\n",
                                  "tran 20n 35u 0 5n uic\n"])
def test_max_step_needs_one_plain_tran_line(deck):
    with pytest.raises(MeasureError):
        runner.with_max_step(deck)
