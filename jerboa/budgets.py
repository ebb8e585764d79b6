"""Run budgets from the report of the whole sign-off run that make check made."""

import argparse
import json
import math
import re
from pathlib import Path

from jerboa import DesignError, command, devices, read_toml

REPORT = Path("build/signoff/jerboa_rx/report.json")
# bash's time of the whole signoff run, written by make check
TIMES = Path("build/signoff_time.txt")
TIME_LINE = re.compile(r"^signoff run: ([0-9.]+) s user, ([0-9.]+) s system, ([0-9.]+) s wall$")
WHOLE = ("PASS", "OPEN", "FAIL")
# the runs of each bench in the whole sign-off run, one folder per corner or sample
SPEC = Path("build/signoff/jerboa_rx/spec")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
# The plan's CPU lines: seconds for each run, or for all of a bench's runs together. The first two
# run once at each corner, the iq bench once for each mismatch sample of its row.
PLAN = {"rx": ("each", 180.0), "lo": ("each", 30.0), "iq": ("all", 900.0)}
SAMPLED = {"iq": "iq.phase_error_deg"}
# An extracted transient took about 26 times its schematic's CPU time in the plan's probe.
EXTRACTED = 26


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


def analysis_seconds(log):
    """ngspice's analysis time of one run, from the rusage line of its log."""
    log = Path(log)
    if not log.is_file():
        raise DesignError(f"no ngspice log {log}")
    found = ANALYSIS.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise DesignError(f"{log} holds {len(found)} analysis times, not one")
    try:
        seconds = float(found[0])
    except ValueError:
        raise DesignError(f"{log} has an analysis time that cannot be read: {found[0]!r}") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise DesignError(f"{log} has an analysis time of {seconds}")
    return seconds


def expected_runs(limits=devices.LIMITS):
    """How many runs of each bench of PLAN a whole sign-off run makes: one a corner, or one a sample."""
    corners = len(devices.corners(limits))
    rows = read_toml(limits, "limits").get("spec", [])
    counts = {}
    for bench in PLAN:
        if bench not in SAMPLED:
            counts[bench] = corners
            continue
        samples = [row.get("samples") for row in rows if isinstance(row, dict) and row.get("figure") == SAMPLED[bench]]
        if len(samples) != 1 or isinstance(samples[0], bool) or not isinstance(samples[0], int) or samples[0] < 1:
            raise DesignError(f"limits file {limits} gives no one count of samples for {SAMPLED[bench]}")
        counts[bench] = samples[0]
    return counts


def bench_times(spec=SPEC, limits=devices.LIMITS):
    """Analysis seconds of every run of each bench of PLAN, by run folder; every run must be there."""
    spec = Path(spec)
    found = {}
    for bench, count in expected_runs(limits).items():
        runs = sorted(folder for folder in (spec / bench).glob("*") if folder.is_dir())
        if len(runs) != count:
            raise DesignError(f"the sign-off run in {spec} holds {len(runs)} runs of the {bench} bench, not {count}")
        found[bench] = {run.name: analysis_seconds(run / "run.log") for run in runs}
    return found


def bench_lines(spec=SPEC, limits=devices.LIMITS):
    lines = []
    for bench, runs in bench_times(spec, limits).items():
        kind, line = PLAN[bench]
        total = sum(runs.values())
        if kind == "each":
            name = max(runs, key=runs.get)
            worst = runs[name]
            lines.append(f"budget bench {bench}: {len(runs)} runs, {min(runs.values()):.1f} to {worst:.1f} CPU s "
                         f"each, most at {name}, against {line:.0f} s a run ({'within' if worst <= line else 'over'}); "
                         f"{EXTRACTED} times that extracted is {EXTRACTED * worst / 60:.0f} CPU min")
        else:
            lines.append(f"budget bench {bench}: {len(runs)} runs, {total:.1f} CPU s in all, {total / len(runs):.1f} "
                         f"a run, against {line:.0f} s in all ({'within' if total <= line else 'over'}); "
                         f"{EXTRACTED} times that extracted is {EXTRACTED * total / 60:.0f} CPU min")
    return lines


def report(path=REPORT, times=TIMES, spec=SPEC, limits=devices.LIMITS):
    verdict, rows = checks(path)
    user, system, wall = cpu(times)
    lines = [f"budget {name}: {seconds:.1f} s wall ({status})" for name, status, seconds in rows]
    lines += bench_lines(spec, limits)
    lines.append(f"budget signoff run: {user:.1f} s user, {system:.1f} s system, {wall:.1f} s wall "
                 f"(verdict {verdict})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jerboa.budgets")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--times", default=str(TIMES))
    parser.add_argument("--spec", default=str(SPEC), help="the folder of the whole run's bench runs")
    arguments = parser.parse_args(argv)

    def work():
        print(report(arguments.report, arguments.times, arguments.spec), end="")

    return command(work)


if __name__ == "__main__":
    raise SystemExit(main())
