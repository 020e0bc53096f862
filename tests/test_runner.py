"""Failure lines of the command benches' ngspice runs."""

from measure import runner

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
