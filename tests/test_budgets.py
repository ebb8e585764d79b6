import json
from pathlib import Path

import pytest

from jerboa import DesignError, budgets

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
WHOLE = FIXTURES / "signoff_report_open.json"
TIMES = CASES / "signoff_time.txt"


def changed(tmp_path, change):
    report = json.loads(WHOLE.read_text())
    change(report)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def test_whole_run_gives_every_check_its_seconds():
    verdict, rows = budgets.checks(WHOLE)
    assert verdict == "OPEN"
    seconds = {name: value for name, _, value in rows}
    assert seconds["drc"] == 18.5 and seconds["lvs"] == 3.3 and seconds["pex"] == 5.4
    assert len(rows) == 9


LIMITS = CASES / "budget_limits.toml"


def bench_runs(folder, times=None):
    """A spec folder with ngspice logs of the rx, lo and iq runs, and their analysis times."""
    times = times or {"rx": {"tt": 120.0, "ss_cold": 150.5}, "lo": {"tt": 20.0, "ff_hot": 25.0},
                      "iq": {"tt_sample_1": 30.0, "tt_sample_2": 28.0}}
    for bench, runs in times.items():
        for run, seconds in runs.items():
            (folder / bench / run).mkdir(parents=True)
            (folder / bench / run / "run.log").write_text(f"No. of Data Rows : 10\nTotal analysis time (seconds) = {seconds}\n")
    return folder


def test_report_lines(tmp_path):
    text = budgets.report(WHOLE, TIMES, bench_runs(tmp_path), LIMITS)
    assert "budget drc: 18.5 s wall (pass)\n" in text
    assert text.endswith("budget signoff run: 71.2 s user, 6.3 s system, 52.1 s wall (verdict OPEN)\n")


def test_partial_run_is_refused():
    with pytest.raises(DesignError, match="not a whole run's: verdict PARTIAL"):
        budgets.checks(FIXTURES / "signoff_report_partial.json")


def test_run_with_a_check_left_out_is_refused(tmp_path):
    path = changed(tmp_path, lambda report: report.update(not_run=["faults"]))
    with pytest.raises(DesignError, match="not run: faults"):
        budgets.checks(path)


@pytest.mark.parametrize("verdict", ["ERROR", "PARTIAL", None])
def test_other_verdicts_are_refused(tmp_path, verdict):
    path = changed(tmp_path, lambda report: report.update(verdict=verdict))
    with pytest.raises(DesignError, match="not a whole run's"):
        budgets.checks(path)


@pytest.mark.parametrize("seconds", [None, -0.1, "18.5", float("nan"), True])
def test_check_without_a_time_is_refused(tmp_path, seconds):
    path = changed(tmp_path, lambda report: report["checks"]["lvs"].update(seconds=seconds))
    with pytest.raises(DesignError, match="check lvs has no time"):
        budgets.checks(path)


def test_missing_and_garbled_reports_fail(tmp_path):
    with pytest.raises(DesignError, match="no sign-off report"):
        budgets.checks(tmp_path / "report.json")
    with pytest.raises(DesignError, match="cannot be read"):
        budgets.checks(CASES / "signoff_report_garbled.json")


def test_times_of_the_run(tmp_path):
    assert budgets.cpu(TIMES) == (71.204, 6.31, 52.118)
    with pytest.raises(DesignError, match="no time of the signoff run"):
        budgets.cpu(tmp_path / "none.txt")
    with pytest.raises(DesignError, match="ends in no time"):
        budgets.cpu(CASES / "signoff_time_garbled.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(DesignError, match="it is empty"):
        budgets.cpu(empty)


def test_command_fails_without_a_report(tmp_path, capsys):
    assert budgets.main(["--report", str(tmp_path / "none.json"), "--times", str(TIMES)]) == 2
    assert "run make check" in capsys.readouterr().err


# CPU seconds of the benches

@pytest.mark.parametrize("first, last, worst", [(190.0, 100.0, "a_first"), (100.0, 190.0, "b_last")])
def test_bench_lines_take_the_slowest_run(tmp_path, first, last, worst):
    times = {"rx": {"a_first": first, "b_last": last}, "lo": {"tt": 29.0, "ss": 31.0},
             "iq": {"tt_sample_1": 451.0, "tt_sample_2": 450.0}}
    lines = budgets.bench_lines(bench_runs(tmp_path, times), LIMITS)
    assert lines[0].startswith(f"budget bench rx: 2 runs, 100.0 to 190.0 CPU s each, most at {worst}, "
                               "against 180 s a run (over)")
    assert "29.0 to 31.0 CPU s each, most at ss, against 30 s a run (over)" in lines[1]
    assert lines[2].startswith("budget bench iq: 2 runs, 901.0 CPU s in all, 450.5 a run, against 900 s in all (over)")
    assert lines[2].endswith(f"is {26 * 901 / 60:.0f} CPU min")


def test_bench_lines_within_their_lines(tmp_path):
    times = {"rx": {"tt": 180.0, "ss": 179.0}, "lo": {"tt": 30.0, "ss": 12.0},
             "iq": {"tt_sample_1": 450.0, "tt_sample_2": 450.0}}
    lines = budgets.bench_lines(bench_runs(tmp_path, times), LIMITS)
    assert all("(within)" in line for line in lines), lines


@pytest.mark.parametrize("bench, run", [("rx", "ss_cold"), ("iq", "tt_sample_2")])
def test_bench_with_a_run_missing_fails(tmp_path, bench, run):
    bench_runs(tmp_path)
    (tmp_path / bench / run / "run.log").unlink()
    (tmp_path / bench / run).rmdir()
    with pytest.raises(DesignError, match=f"holds 1 runs of the {bench} bench, not 2"):
        budgets.bench_times(tmp_path, LIMITS)


def test_counts_follow_the_specification():
    assert budgets.expected_runs() == {"rx": 5, "lo": 5, "iq": 30}


def test_bench_without_runs_fails(tmp_path):
    bench_runs(tmp_path, {"rx": {"tt": 1.0, "ss": 1.0}, "lo": {"tt": 1.0, "ss": 1.0}})
    with pytest.raises(DesignError, match="holds 0 runs of the iq bench"):
        budgets.bench_times(tmp_path, LIMITS)


@pytest.mark.parametrize("text, message", [("", "0 analysis times"),
                                           ("Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n",
                                            "2 analysis times"),
                                           ("Total analysis time (seconds) = 1.2.3\n", "cannot be read")])
def test_log_without_one_analysis_time_fails(tmp_path, text, message):
    bench_runs(tmp_path)
    (tmp_path / "lo" / "tt" / "run.log").write_text(text)
    with pytest.raises(DesignError, match=message):
        budgets.bench_times(tmp_path, LIMITS)


def test_run_without_a_log_fails(tmp_path):
    bench_runs(tmp_path)
    (tmp_path / "iq" / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(DesignError, match="no ngspice log"):
        budgets.bench_times(tmp_path, LIMITS)
