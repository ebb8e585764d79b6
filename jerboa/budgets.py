"""Run budgets from the report of the whole sign-off run that make check made."""

import argparse
import json
import math
import re
from pathlib import Path

from jerboa import DesignError, command

REPORT = Path("build/signoff/jerboa_rx/report.json")
# bash's time of the whole signoff run, written by make check
TIMES = Path("build/signoff_time.txt")
TIME_LINE = re.compile(r"^signoff run: ([0-9.]+) s user, ([0-9.]+) s system, ([0-9.]+) s wall$")
WHOLE = ("PASS", "OPEN", "FAIL")


def checks(path=REPORT):
    """(check, status, wall seconds) of every check that a whole run ran."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no sign-off report {path}; run make check")
    try:
        report = json.loads(path.read_text())
        verdict, found, skipped = report["verdict"], report["checks"], report["not_run"]
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise DesignError(f"sign-off report {path} cannot be read: {error!r}") from None
    if verdict not in WHOLE or skipped:
        raise DesignError(f"sign-off report {path} is not a whole run's: verdict {verdict}, "
                          f"not run: {', '.join(skipped) or 'nothing'}")
    if not isinstance(found, dict) or not found:
        raise DesignError(f"sign-off report {path} holds no checks")
    rows = []
    for name, check in found.items():
        seconds = check.get("seconds") if isinstance(check, dict) else None
        if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds) \
                or seconds < 0:
            raise DesignError(f"sign-off report {path}: check {name} has no time, but {seconds!r}")
        rows.append((name, check.get("status", "unknown"), float(seconds)))
    return verdict, rows


def cpu(path=TIMES):
    """User, system and wall seconds of the whole signoff run."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no time of the signoff run in {path}; run make check")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    match = TIME_LINE.match(lines[-1]) if lines else None
    if not match:
        raise DesignError(f"{path} ends in no time of the signoff run: {lines[-1] if lines else 'it is empty'}")
    return tuple(float(value) for value in match.groups())


def report(path=REPORT, times=TIMES):
    verdict, rows = checks(path)
    user, system, wall = cpu(times)
    lines = [f"budget {name}: {seconds:.1f} s wall ({status})" for name, status, seconds in rows]
    lines.append(f"budget signoff run: {user:.1f} s user, {system:.1f} s system, {wall:.1f} s wall "
                 f"(verdict {verdict})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jerboa.budgets")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--times", default=str(TIMES))
    arguments = parser.parse_args(argv)

    def work():
        print(report(arguments.report, arguments.times), end="")

    return command(work)


if __name__ == "__main__":
    raise SystemExit(main())
