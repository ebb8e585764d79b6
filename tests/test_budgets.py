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


def test_report_lines():
    text = budgets.report(WHOLE, TIMES)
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
