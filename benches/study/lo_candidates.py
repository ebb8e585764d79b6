"""The LO candidate study of doc/lo.rst, each candidate in a copy of the project."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jerboa import DesignError, benches, design, read_toml
from jerboa.devices import LIMITS, corners, read_printed
from jerboa.spice import INIT

ROOT = Path(__file__).resolve().parents[2]
CELL = "jerboa_lo"
PORTS = "clk_p clk_n vb g0 g1 g2 g3 lo0 lo1 lo2 lo3 pump_p pump_n vdd vss"
PHASES = range(benches.PHASES)
SENSES = {"data": ("high", "low"), "clock": ("rising", "falling")}
NODE = r"[A-Za-z_][A-Za-z0-9_]*"
FIELDS = 5 + benches.PHASES

# ngspice runs at a time; signoff sim of one corner runs one, and the mismatch run takes all of them
WORKERS = 4
SAMPLES = 30
RAMP_PERIODS = 5
DUTIES = (0.48, 0.52)
SKEWS = (5e-12, -5e-12)
# a guard against a hung run, not a limit on the work
TIMEOUT = 3600
# another change may be passing through the tree when it is copied
ATTEMPTS = 3
RETRY_WAIT = 180

GAP_MIN = next(row for row in read_toml(LIMITS, "limits")["spec"] if row["name"] == "lo_gap")["min"]


@dataclass(frozen=True)
class Candidate:
    name: str
    netlist: str
    start: dict | None
    data_high: bool
    clock_rising: bool
    pairs: dict

    @property
    def nodes(self):
        return sorted({node for pair in self.pairs.values() for node in pair})

    @property
    def named(self):
        """Every node inside xlo that the listing names."""
        return sorted({*self.nodes, *(self.start or {})})


# the listing

def sense(word, key, where):
    allowed = SENSES[key]
    match = re.fullmatch(rf"{key}=(\w+)", word)
    if not match or match.group(1) not in allowed:
        raise DesignError(f"{where}: the {key} field must be {key}={allowed[0]} or {key}={allowed[1]}, not {word!r}")
    return match.group(1) == allowed[0]


def start_of(word, where):
    """None for ramp, else the .ic levels by node inside xlo, as shares of VDD."""
    if word == "ramp":
        return None
    levels = {}
    for item in word.split(","):
        match = re.fullmatch(rf"({NODE})=(\S+)", item)
        if not match:
            raise DesignError(f"{where}: the start must be ramp or node=level pairs, not {word!r}")
        node, text = match.groups()
        try:
            level = float(text)
        except ValueError:
            level = math.nan
        if not 0 <= level <= 1:
            raise DesignError(f"{where}: the start level of {node} must be a share of VDD from 0 to 1, not {text!r}")
        if node in levels:
            raise DesignError(f"{where}: the start names {node} twice")
        levels[node] = level
    return levels


def parse_line(line, where):
    words = line.split()
    if len(words) != FIELDS:
        raise DesignError(f"{where}: {len(words)} fields, not {FIELDS} (name, netlist, start, data=, clock= and "
                          f"{benches.PHASES} phase:clock:data pairs)")
    name, netlist, start, data, clock, *pairs = words
    if not re.fullmatch(NODE, name):
        raise DesignError(f"{where}: {name!r} is not a candidate name")
    found = {}
    for pair in pairs:
        match = re.fullmatch(rf"(\d+):({NODE}):({NODE})", pair)
        if not match:
            raise DesignError(f"{where}: {pair!r} is not a phase:clock:data pair")
        phase = int(match.group(1))
        if phase not in PHASES or phase in found:
            raise DesignError(f"{where}: phase {phase} is not one of the phases 0 to {benches.PHASES - 1} named once each")
        found[phase] = (match.group(2), match.group(3))
    return Candidate(name, netlist, start_of(start, where), sense(data, "data", where), sense(clock, "clock", where),
                     dict(sorted(found.items())))


def read_listing(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"the candidate listing {path} does not exist")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.strip() and not line.lstrip().startswith("#"):
            found.append(parse_line(line, f"{path} line {number}"))
    names = [candidate.name for candidate in found]
    if not found or len(set(names)) != len(names):
        raise DesignError(f"the candidate listing {path} must name one or more candidates, each once")
    return found


def check_netlist(path, nodes=()):
    """Fails unless path defines jerboa_lo with its ports and holds every node that the listing names."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"the candidate netlist {path} does not exist")
    lines = [line.split() for line in path.read_text().lower().splitlines() if line.strip() and line[0] != "*"]
    if [words for words in lines if words[0] == ".subckt"] != [[".subckt", CELL, *PORTS.split()]]:
        raise DesignError(f"{path} must define the one subcircuit .subckt {CELL} {PORTS}")
    held = {word for words in lines for word in words[1:]}
    missing = [node for node in nodes if node.lower() not in held]
    if missing:
        raise DesignError(f"{path} holds no node {', '.join(missing)}")


# setup and hold

def timing_of(candidate, time, columns, vdd):
    """Least setup and hold over the phases, in ps, with the phase of each."""
    found = {}
    for phase, (clock, data) in candidate.pairs.items():
        lo_rising, _ = benches.crossings(time, columns[f"v(lo{phase})"], vdd / 2)
        edges = [benches.crossings(time, columns[f"v(xlo.{node})"], vdd / 2) for node in (data, clock)]
        try:
            setups, holds = benches.setup_and_hold(lo_rising, *edges, candidate.data_high, candidate.clock_rising)
        except DesignError as error:
            raise DesignError(f"lo{phase}: {error}") from None
        found[phase] = (float(np.min(setups)) * 1e12, float(np.min(holds)) * 1e12)
    setup = min(found, key=lambda phase: found[phase][0])
    hold = min(found, key=lambda phase: found[phase][1])
    return {"setup_ps": found[setup][0], "setup_phase": setup, "hold_ps": found[hold][1], "hold_phase": hold,
            "phases": {phase: list(values) for phase, values in found.items()}}


# derived decks

def lines_of(lines, pattern, what, where):
    """The indices of the lines that match pattern, which must be one."""
    found = [index for index, line in enumerate(lines) if re.match(pattern, line, re.I)]
    if len(found) != 1:
        raise DesignError(f"{where} has {len(found)} {what} lines, not 1")
    return found


def level_text(level):
    return "0" if level == 0 else "{vdd}" if level == 1 else f"{{{level:g} * vdd}}"


def with_start(bench, start, where):
    """The lo bench with its .ic set to a candidate's start, or with none for a ramp."""
    lines = bench.splitlines()
    initial = [index for index, line in enumerate(lines) if re.match(r"\.ic\b", line, re.I)]
    if len(initial) > 1:
        raise DesignError(f"{where} has {len(initial)} .ic lines, not one")
    if start is None:
        return "\n".join(line for index, line in enumerate(lines) if index not in initial) + "\n"
    line = ".ic " + " ".join(f"v(xlo.{node})={level_text(level)}" for node, level in start.items())
    if initial:
        lines[initial[0]] = line
    else:
        lines.insert(lines_of(lines, r"\.tran\b", ".tran", where)[0], line)
    return "\n".join(lines) + "\n"


def with_vectors(deck, nodes, where):
    """The deck with the voltages of nodes inside xlo added to its record."""
    lines = deck.splitlines()
    index = lines_of(lines, r"wrdata\s", "wrdata", where)[0]
    lines[index] += "".join(f" v(xlo.{node})" for node in nodes)
    return "\n".join(lines) + "\n"


def with_supply_ramp(deck, rise, where):
    """The deck with no .ic and its lo supply rising from 0 V to VDD over rise seconds."""
    lines = deck.splitlines()
    index = lines_of(lines, r"vlo\s", "lo supply (vlo)", where)[0]
    words = lines[index].split()
    if words[3:] not in (["{vdd}"], ["dc", "{vdd}"]):
        raise DesignError(f"{where}: the lo supply {lines[index]!r} is not a steady source of {{vdd}}")
    lines[index] = f"{' '.join(words[:3])} pwl(0 0 {rise:.9g} {{vdd}})"
    return "\n".join(line for line in lines if not re.match(r"\.ic\b", line, re.I)) + "\n"


def with_clock(deck, duty, skew, where):
    """The deck with clk_p high for duty of each clock period, clk_n its complement, and clk_n late by skew s."""
    lines = deck.splitlines()
    for name in ("clock_period", "clock_edge"):
        lines_of(lines, rf"\.param\s+{name}\s*=", f".param {name}", where)
    width = f"{{{duty:g} * clock_period - clock_edge}}"
    delays = {"vclkp": "{clock_period / 2}",
              "vclkn": f"{{clock_period / 2 {'+' if skew >= 0 else '-'} {abs(skew):g}}}" if skew else "{clock_period / 2}"}
    levels = {"vclkp": "0 {vdd}", "vclkn": "{vdd} 0"}
    for source in ("vclkp", "vclkn"):
        index = lines_of(lines, rf"{source}\s", source, where)[0]
        words = lines[index].split()
        if len(words) < 4 or not words[3].lower().startswith("pulse("):
            raise DesignError(f"{where}: {source} is not a pulse source: {lines[index]!r}")
        lines[index] = (f"{' '.join(words[:3])} pulse({levels[source]} {delays[source]} {{clock_edge}} {{clock_edge}} "
                        f"{width} {{clock_period}})")
    return "\n".join(lines) + "\n"


def supply_of(deck, where):
    values = {float(value) for value in re.findall(r"^\.param vdd=(\S+)", deck, re.M)}
    if len(values) != 1:
        raise DesignError(f"{where} must set one vdd, not {len(values)}")
    return values.pop()


def post_figures(path):
    """The figures that a lo post printed, or what it printed in place of a gap."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no post.log in {path.parent}")
    said = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not said or any(line.startswith("jerboa: error") for line in said):
        raise DesignError(f"the lo post printed no gap: {' / '.join(said) or 'nothing'}")
    figures = read_printed(path, f"the lo post in {path.parent}")
    if "gap_ps" not in figures or not math.isfinite(figures["gap_ps"]):
        raise DesignError(f"the lo post printed no gap: {' / '.join(said)}")
    return figures


# runs in a copy

def relative(path):
    try:
        return str(Path(path).relative_to(ROOT))
    except ValueError:
        return str(path)


def python_of(copy):
    return str(copy / "build" / "venv" / "bin" / "python")


def environment(copy):
    return {**os.environ, "PYTHONPATH": str(copy)}


def prepare(candidate, copy):
    """A copy of the project with the candidate in place of the LO, and the attempts it took."""
    for attempt in range(1, ATTEMPTS + 1):
        shutil.rmtree(copy, ignore_errors=True)
        shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
        (copy / "build").mkdir()
        for kept in ("venv", "tables"):
            (copy / "build" / kept).symlink_to(ROOT / "build" / kept)
        # The venv and tables are the checkout's, so make must not remake them from the copy.
        made = subprocess.run(["make", "-s", "-o", "build/venv/.installed", "-o", "build/tables/.built",
                               "size", "views", "bench-parameters"], cwd=copy, capture_output=True, text=True)
        (copy / "build" / "make.log").write_text(made.stdout + made.stderr)
        if made.returncode == 0:
            break
        said = " / ".join((made.stdout + made.stderr).strip().splitlines()[-3:])
        if attempt == ATTEMPTS:
            raise DesignError(f"make size views bench-parameters failed {ATTEMPTS} times in {relative(copy)}: {said}")
        print(f"{candidate.name}: make failed in the copy, attempt {attempt} of {ATTEMPTS} ({said}); "
              f"copying again in {RETRY_WAIT} s", flush=True)
        time.sleep(RETRY_WAIT)
    bench = copy / "benches" / "lo_cell.spice"
    bench.write_text(with_start(bench.read_text(), candidate.start, bench))
    netlist = copy / candidate.netlist
    check_netlist(netlist, candidate.named)
    shutil.copy(netlist, copy / "build" / "netlist" / f"{CELL}.spice")
    return attempt


def signoff_sim(copy, folder, log, *options):
    shutil.rmtree(folder, ignore_errors=True)
    with open(log, "w") as output:
        finished = subprocess.run(["signoff", "sim", "signoff/jerboa_rx.toml", "lo_cell", "--schematic", *options,
                                   "--out", str(folder)], cwd=copy, stdout=output, stderr=subprocess.STDOUT,
                                  timeout=TIMEOUT)
    return finished.returncode


def corner_run(copy, corner):
    folder = copy / "build" / "signoff" / f"lo_{corner}"
    log = copy / "build" / f"lo_{corner}.log"
    status = signoff_sim(copy, folder, log, "--corner", corner, "-j", "1")
    run = folder / "spec" / "lo_cell" / corner
    found = {"folder": relative(run), "log": relative(log), "signoff_status": status}
    try:
        # signoff sim may exit 1 over rows the bench does not feed, as benches/corners.sh allows
        if status > 1:
            raise DesignError(f"signoff sim exited with {status}; see {relative(log)}")
        figures = post_figures(run / "post.log")
    except DesignError as error:
        return {**found, "pass": False, "error": str(error)}
    return {**found, **figures, "pass": figures["gap_ps"] >= GAP_MIN}


def derive(source, folder, change):
    """Runs a deck derived from the one that signoff sim wrote in source, and returns its vdd."""
    deck = source / "run.sp"
    if not deck.is_file() or not (source / "cells.spice").is_file():
        raise DesignError(f"signoff sim left no run.sp and cells.spice in {relative(source)}")
    text = deck.read_text()
    vdd = supply_of(text, deck)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", folder)
    (folder / "run.sp").write_text(change(text))
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    with open(folder / "run.log", "w") as log:
        finished = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=TIMEOUT)
    if finished.returncode != 0:
        raise DesignError(f"ngspice exited with {finished.returncode} in {relative(folder)}")
    return vdd


def lo_post(copy, folder, vdd):
    finished = subprocess.run([python_of(copy), "-m", "jerboa.benches", "lo_cell", str(folder), "--vdd", f"{vdd:g}"],
                              cwd=copy, env=environment(copy), capture_output=True, text=True, timeout=TIMEOUT)
    (folder / "post.log").write_text(finished.stdout + finished.stderr)
    return post_figures(folder / "post.log")


def source_of(copy, corner):
    return copy / "build" / "signoff" / f"lo_{corner}" / "spec" / "lo_cell" / corner


def timing_run(candidate, copy, corner):
    folder = copy / "build" / "derived" / f"timing_{corner}"
    vdd = derive(source_of(copy, corner), folder, lambda deck: with_vectors(deck, candidate.nodes, folder / "run.sp"))
    vectors = [*benches.LO_VECTORS, *(f"v(xlo.{node})" for node in candidate.nodes)]
    time_axis, columns = benches.read_record(folder / benches.LO_RECORD, vectors, f"the timing run in {folder}")
    return {"folder": relative(folder), **timing_of(candidate, time_axis, columns, vdd)}


def startup_run(copy, corner):
    folder = copy / "build" / "derived" / f"ramp_{corner}"
    rise = RAMP_PERIODS / benches.LO
    vdd = derive(source_of(copy, corner), folder, lambda deck: with_supply_ramp(deck, rise, folder / "run.sp"))
    return {"folder": relative(folder), "gap_ps": lo_post(copy, folder, vdd)["gap_ps"]}


def clock_run(copy, name, duty, skew, turn_on):
    folder = copy / "build" / "derived" / name
    vdd = derive(source_of(copy, "tt"), folder, lambda deck: with_clock(deck, duty, skew, folder / "run.sp"))
    figures = lo_post(copy, folder, vdd)
    time_axis, columns = benches.read_record(folder / benches.LO_RECORD, benches.LO_VECTORS, f"the run in {folder}")
    return {"folder": relative(folder), "gap_ps": figures["gap_ps"],
            "iq_deg": benches.drive_error(time_axis, columns, turn_on)}


def nominal_iq(copy, turn_on):
    folder = source_of(copy, "tt")
    time_axis, columns = benches.read_record(folder / benches.LO_RECORD, benches.LO_VECTORS, f"the run in {folder}")
    return {"folder": relative(folder), "iq_deg": benches.drive_error(time_axis, columns, turn_on)}


def mismatch_run(copy):
    folder = copy / "build" / "signoff" / "lo_mismatch"
    log = copy / "build" / "lo_mismatch.log"
    status = signoff_sim(copy, folder, log, "--corner", "tt", "--samples", str(SAMPLES), "-j", str(WORKERS))
    summary = subprocess.run([python_of(copy), "-m", "jerboa.benches", "mismatch", str(folder), "--design",
                              "build/design/jerboa_rx.json"], cwd=copy, env=environment(copy), capture_output=True,
                             text=True, timeout=TIMEOUT)
    (folder / "iq.log").write_text(summary.stdout + summary.stderr)
    if summary.returncode != 0:
        raise DesignError(f"the I/Q summary failed (signoff sim exited with {status}): {summary.stderr.strip()}")
    found = {}
    for line in summary.stdout.strip().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise DesignError(f"the I/Q summary printed a line that cannot be read: {line.strip()!r}")
        found[match.group(1)] = float(match.group(2))
    if found.get("samples") != SAMPLES:
        raise DesignError(f"the I/Q summary holds {found.get('samples')} samples, not {SAMPLES}")
    return {"folder": relative(folder), **found}


def guarded(work, *arguments):
    """What work returns, or the reason it could not finish."""
    try:
        return work(*arguments)
    except (DesignError, subprocess.TimeoutExpired, OSError) as error:
        return {"error": str(error)}


def study(candidate, out, names):
    copy = out / candidate.name
    found = {"name": candidate.name, "netlist": candidate.netlist, "copy": relative(copy)}
    try:
        found["make_attempts"] = prepare(candidate, copy)
    except DesignError as error:
        found["error"] = str(error)
        return found

    with ThreadPoolExecutor(WORKERS) as pool:
        runs = {corner: pool.submit(guarded, corner_run, copy, corner) for corner in names}
    found["corners"] = {corner: {"pass": False, **job.result()} for corner, job in runs.items()}
    found["corners_pass"] = all(entry["pass"] for entry in found["corners"].values())

    try:
        path = copy / "build" / "design" / "jerboa_rx.json"
        turn_on = benches.turn_on_level(design.read(path), path)
        found["turn_on_v"] = turn_on
    except DesignError as error:
        turn_on = None
        found["turn_on_v"] = {"error": str(error)}
    clocks = {f"duty_{round(100 * duty)}": (duty, 0.0) for duty in DUTIES}
    clocks.update({f"skew_{skew * 1e12:+.0f}ps": (0.5, skew) for skew in SKEWS})
    with ThreadPoolExecutor(WORKERS) as pool:
        timing = {corner: pool.submit(guarded, timing_run, candidate, copy, corner) for corner in names}
        startup = {corner: pool.submit(guarded, startup_run, copy, corner) for corner in names}
        if turn_on is None:
            clock = {name: None for name in clocks}
        else:
            clock = {name: pool.submit(guarded, clock_run, copy, name, duty, skew, turn_on)
                     for name, (duty, skew) in clocks.items()}
            clock["nominal"] = pool.submit(guarded, nominal_iq, copy, turn_on)
    found["timing"] = {corner: job.result() for corner, job in timing.items()}
    found["startup"] = {corner: {**job.result(), "pass": "gap_ps" in job.result()} for corner, job in startup.items()}
    found["clock"] = {name: job.result() if job else {"error": "the design holds no turn-on level"}
                      for name, job in clock.items()}

    if found["corners_pass"]:
        found["mismatch"] = guarded(mismatch_run, copy)
    else:
        found["mismatch"] = {"not_run": "fails a corner"}
    return found


# the summary

def number(value, digits=1):
    return f"{value:.{digits}f}"


def least_over(entries, key):
    """The least figure key over the entries that hold it, with its entry's name, or the names that failed."""
    failed = [name for name, entry in entries.items() if key not in entry]
    if failed:
        return None, failed
    name = min(entries, key=lambda name: entries[name][key])
    return (entries[name][key], name), []


def cells(found, names):
    """The table's figures of one candidate, as text."""
    if "error" in found:
        reason = "not run (the copy was not built)"
        return [found["name"], *[reason] * 8]
    corner_figures = found["corners"]
    power = " / ".join(number(corner_figures[corner]["power_uw"]) if "power_uw" in corner_figures.get(corner, {})
                       else "fails" if corner in corner_figures else "not run (no such corner)"
                       for corner in ("tt", "ff_hot"))
    least, failed = least_over(corner_figures, "gap_ps")
    gap = f"no gap at {', '.join(failed)}" if failed else f"{number(least[0])} at {least[1]}"
    timing = []
    for key in ("setup_ps", "hold_ps"):
        least, failed = least_over(found["timing"], key)
        timing.append(f"fails at {', '.join(failed)}" if failed else f"{number(least[0])} at {least[1]}")
    mismatch = found["mismatch"]
    if "not_run" in mismatch:
        iq = sample_gap = f"not run ({mismatch['not_run']})"
    elif "error" in mismatch:
        iq = sample_gap = "fails (see summary.jsonl)"
    else:
        iq = f"{number(mismatch['iq_mean_deg'], 2)} / {number(mismatch['iq_sigma_deg'], 2)}"
        sample_gap = number(mismatch["least_gap_ps"])
    passing = sum(entry["pass"] for entry in found["startup"].values())
    startup = f"{passing} of {len(found['startup'])}"

    def clock(*keys):
        return " / ".join(number(found["clock"][key]["iq_deg"], 2) if "iq_deg" in found["clock"][key] else "fails"
                          for key in keys)

    duty = clock(*(f"duty_{round(100 * duty)}" for duty in DUTIES))
    skew = clock(*(f"skew_{skew * 1e12:+.0f}ps" for skew in SKEWS))
    return [found["name"], power, gap, " / ".join(timing), iq, sample_gap, startup, duty, skew]


def headings(names):
    return ["candidate", "power tt / ff_hot (uW)", f"least gap over {len(names)} corners (ps)",
            "least setup / hold (ps)", f"I/Q mean / sigma over {SAMPLES} samples (deg)",
            "least gap over the samples (ps)", "start-up from a ramp (corners passing)",
            f"I/Q at {DUTIES[0]:.0%} / {DUTIES[1]:.0%} duty (deg)",
            f"I/Q at {SKEWS[0] * 1e12:+.0f} / {SKEWS[1] * 1e12:+.0f} ps skew (deg)"]


def table(rows, names):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headings(names), *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def summary_line(row, names):
    return "; ".join(f"{heading} {cell}" if index else cell for index, (heading, cell) in enumerate(zip(headings(names), row)))


def main(listing, out):
    out = Path(out).resolve()
    candidates = read_listing(listing)
    for candidate in candidates:
        check_netlist(ROOT / candidate.netlist, candidate.named)
    names = [corner.name for corner in corners()]
    if "tt" not in names:
        raise DesignError("the specification has no tt corner, which the clock and mismatch runs need")
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    with open(out / "summary.jsonl", "w") as summary:
        for candidate in candidates:
            found = study(candidate, out, names)
            print(json.dumps(found), file=summary, flush=True)
            rows.append(cells(found, names))
            print(summary_line(rows[-1], names), flush=True)
    (out / "table.rst").write_text(table(rows, names))
    print(f"wrote {relative(out / 'summary.jsonl')} and {relative(out / 'table.rst')}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: lo_candidates.py LISTING OUT")
    try:
        main(*sys.argv[1:])
    except DesignError as error:
        sys.exit(f"lo_candidates: {error}")
