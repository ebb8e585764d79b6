import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from jerboa import DesignError, benches

ROOT = Path(__file__).resolve().parents[1]
LISTING = ROOT / "tests" / "cases" / "lo_candidates.txt"

# the study is a script of benches/study, not a module of the package
specification = importlib.util.spec_from_file_location("lo_candidates", ROOT / "benches" / "study" / "lo_candidates.py")
study = importlib.util.module_from_spec(specification)
specification.loader.exec_module(study)

PERIOD = 1 / benches.LO
PULSES = benches.LO_PERIODS
GOOD = "follower benches/f.spice ramp data=high clock=rising 0:f1:bp 1:f2:an 2:f1:bn 3:f2:ap"

RUN = """* run at tt, 1 V, 27 C
.param vdd=1.0
.include cells.spice
.param clock_period=1.15473441108545e-09
.param clock_width=5.47367205542725e-10
.param clock_edge=3e-11
xlo clk_p clk_n vb g0 g1 g2 g3 lo0 lo1 lo2 lo3 pump_p pump_n lovdd 0 jerboa_lo
vlo lovdd 0 {vdd}
vbias vb 0 {vb}
vclkp clk_p 0 pulse(0 {vdd} {clock_period / 2} {clock_edge} {clock_edge} {clock_width} {clock_period})
vclkn clk_n 0 pulse({vdd} 0 {clock_period / 2} {clock_edge} {clock_edge} {clock_width} {clock_period})
.ic v(xlo.d0)=0 v(xlo.d1)=0 v(xlo.d2)={vdd} v(xlo.d3)={vdd}
.tran {step} {stop} {start} {step}
.control
run
wrdata record.txt time v(lo0) i(vlo)
.endc
.param vdd=1.0
.end
"""
PARAMETERS = {"vdd": 1.0, "clock_period": 1.15473441108545e-09, "clock_width": 5.47367205542725e-10,
              "clock_edge": 3e-11}


# the listing

def test_listing_of_the_study():
    found = {candidate.name: candidate for candidate in study.read_listing(LISTING)}
    assert list(found) == ["retimed_nor", "nand_follower", "nand_chain", "transmission_gate", "nand_follower_kept"]
    nor = found["retimed_nor"]
    assert nor.start == {"d0": 0, "d1": 0, "d2": 1, "d3": 1}
    assert not nor.data_high and not nor.clock_rising
    assert nor.pairs == {phase: (f"clock_{'np'[phase % 2]}", f"d{(phase + 3) % 4}_inverted") for phase in range(4)}
    assert found["nand_follower"].pairs == {0: ("f1", "bp"), 1: ("f2", "an"), 2: ("f1", "bn"), 3: ("f2", "ap")}
    assert found["nand_follower_kept"].pairs == {phase: (f"clock_{'iq'[phase % 2]}", f"data{phase}") for phase in range(4)}
    for name in ("nand_follower", "nand_chain", "transmission_gate", "nand_follower_kept"):
        assert found[name].start is None and found[name].data_high and found[name].clock_rising
    for candidate in found.values():
        study.check_netlist(ROOT / candidate.netlist, candidate.named)


def test_a_good_line():
    candidate = study.parse_line(GOOD, "a good line")
    assert candidate.name == "follower" and candidate.netlist == "benches/f.spice"
    assert candidate.nodes == ["an", "ap", "bn", "bp", "f1", "f2"]
    candidate = study.parse_line(GOOD.replace("ramp", "a=0,b=0.5").replace("data=high", "data=low"), "a line")
    assert candidate.start == {"a": 0, "b": 0.5} and not candidate.data_high


@pytest.mark.parametrize("change, message", [
    (("1:f2:an", "1-f2-an"), "'1-f2-an' is not a phase:clock:data pair"),
    ((" 3:f2:ap", ""), "8 fields, not 9"),
    (("data=high", "data=middle"), "data=high or data=low, not 'data=middle'"),
    (("clock=rising", "clock=both"), "clock=rising or clock=falling, not 'clock=both'"),
    (("data=high clock=rising", "clock=rising data=high"), "the data field must be"),
    (("ramp", "d0=2"), "share of VDD from 0 to 1, not '2'"),
    (("ramp", "d0"), "ramp or node=level pairs"),
    (("3:f2:ap", "1:f2:ap"), "phase 1 is not one of the phases"),
])
def test_bad_lines_fail(change, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        study.parse_line(GOOD.replace(*change), "a bad line")


def test_missing_or_empty_listing_fails(tmp_path):
    with pytest.raises(DesignError, match="does not exist"):
        study.read_listing(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("# nothing\n")
    with pytest.raises(DesignError, match="one or more candidates"):
        study.read_listing(tmp_path / "empty.txt")
    (tmp_path / "twice.txt").write_text(f"{GOOD}\n{GOOD}\n")
    with pytest.raises(DesignError, match="each once"):
        study.read_listing(tmp_path / "twice.txt")


def test_netlist_must_be_the_lo(tmp_path):
    with pytest.raises(DesignError, match="does not exist"):
        study.check_netlist(tmp_path / "none.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt jerboa_lo clk_p clk_n vdd vss\n.ends\n")
    with pytest.raises(DesignError, match="must define the one subcircuit"):
        study.check_netlist(other)
    other.write_text(f".subckt jerboa_lo {study.PORTS}\nxn f1 clk_n vss vss nfet\n.ends jerboa_lo\n")
    study.check_netlist(other, ["f1"])
    with pytest.raises(DesignError, match="holds no node bp, an"):
        study.check_netlist(other, ["f1", "bp", "an"])


# setup and hold

def pulse_edges(setup, hold, data_high, clock_rising):
    """Crossings of lo_k, its data node and its gating clock for a given setup and hold in s."""
    starts = (np.arange(PULSES) + 0.3) * PERIOD
    ends = starts + PERIOD / 4
    enabled, released = starts - setup, ends + hold
    data = (enabled, released) if data_high else (released, enabled)
    clock = (starts, ends) if clock_rising else (ends, starts)
    return starts + 60e-12, data, clock


@pytest.mark.parametrize("data_high", [True, False])
@pytest.mark.parametrize("clock_rising", [True, False])
@pytest.mark.parametrize("setup, hold", [(0.1e-12, 0.1e-12), (-0.1e-12, -0.1e-12), (30e-12, -0.1e-12)])
def test_setup_and_hold_of_made_up_edges(setup, hold, data_high, clock_rising):
    setups, holds = benches.setup_and_hold(*pulse_edges(setup, hold, data_high, clock_rising), data_high, clock_rising)
    assert setups.size == PULSES
    assert setups == pytest.approx(setup, abs=1e-16) and holds == pytest.approx(hold, abs=1e-16)


def test_setup_and_hold_take_the_sense():
    # read with the wrong sense, the data of the pulse before sets up this one
    lo_rising, data, clock = pulse_edges(30e-12, 80e-12, True, True)
    setups, _ = benches.setup_and_hold(lo_rising, data, clock, False, True)
    assert setups == pytest.approx(0.75 * PERIOD - 80e-12, abs=1e-16)
    setups, _ = benches.setup_and_hold(lo_rising, data, clock, True, False)
    assert setups == pytest.approx(-0.75 * PERIOD + 30e-12, abs=1e-16)


def test_setup_and_hold_need_the_edges():
    lo_rising, data, clock = pulse_edges(30e-12, 80e-12, True, True)
    with pytest.raises(DesignError, match="only 0 pulses"):
        benches.setup_and_hold(lo_rising, (data[0][:0], data[1]), clock, True, True)


def test_timing_of_waves():
    # lo0 gated by the rising edge of clock, with low-active data that turns on 40 ps before it
    time = np.linspace(0, PULSES * PERIOD, PULSES * 1024 + 1)
    starts = (np.arange(PULSES) + 0.3) * PERIOD

    def wave(rises, falls, high_first=False):
        points = sorted([(t, 0.0) for t in rises] + [(t + 10e-12, 1.0) for t in rises]
                        + [(t, 1.0) for t in falls] + [(t + 10e-12, 0.0) for t in falls])
        times, levels = zip(*points)
        return np.interp(time, times, levels, left=float(high_first), right=levels[-1])

    ends = starts + PERIOD / 4
    columns = {"v(lo0)": wave(starts + 60e-12, ends + 60e-12), "v(xlo.clock)": wave(starts, ends),
               "v(xlo.data)": wave(ends + 100e-12, starts - 40e-12, high_first=True)}
    candidate = study.Candidate("made_up", "made_up.spice", None, False, True, {0: ("clock", "data")})
    found = study.timing_of(candidate, time, columns, 1.0)
    assert found["setup_ps"] == pytest.approx(40, abs=0.01) and found["hold_ps"] == pytest.approx(100, abs=0.01)
    assert found["setup_phase"] == found["hold_phase"] == 0


# derived decks

def pulse_of(deck, source):
    """The seven values of a pulse source, with its parameter expressions worked out."""
    line = next(line for line in deck.splitlines() if line.startswith(f"{source} "))
    arguments = re.search(r"pulse\((.*)\)", line).group(1)
    return [eval(word.strip("{}"), {}, dict(PARAMETERS)) for word in re.findall(r"\{[^}]*\}|\S+", arguments)]


def crossing_instants(values):
    """Times of the first VDD/2 crossing out of the first level and back, of a pulse with linear edges."""
    _, _, delay, rise, fall, width, _ = values
    return delay + rise / 2, delay + rise + width + fall / 2


def test_supply_ramp():
    deck = study.with_supply_ramp(RUN, 5 * PERIOD, "the made-up run")
    assert "vlo lovdd 0 pwl(0 0 1.15473441e-08 {vdd})" in deck.splitlines()
    assert not [line for line in deck.splitlines() if line.startswith(".ic")]
    kept = [line for line in RUN.splitlines() if not line.startswith((".ic", "vlo "))]
    assert [line for line in deck.splitlines() if not line.startswith("vlo ")] == kept


@pytest.mark.parametrize("duty", [0.48, 0.52])
def test_clock_duty(duty):
    deck = study.with_clock(RUN, duty, 0.0, "the made-up run")
    clock_p, clock_n = pulse_of(deck, "vclkp"), pulse_of(deck, "vclkn")
    assert clock_p[:2] == [0, 1.0] and clock_n[:2] == [1.0, 0]
    high = crossing_instants(clock_p)
    assert (high[1] - high[0]) / PARAMETERS["clock_period"] == pytest.approx(duty)
    # clk_n low exactly while clk_p is high
    assert crossing_instants(clock_n) == pytest.approx(high, abs=1e-18)
    assert clock_p[-1] == clock_n[-1] == PARAMETERS["clock_period"]
    assert ".ic v(xlo.d0)=0 v(xlo.d1)=0 v(xlo.d2)={vdd} v(xlo.d3)={vdd}" in deck


def test_clock_at_half_duty_is_the_bench():
    deck = study.with_clock(RUN, 0.5, 0.0, "the made-up run")
    for source in ("vclkp", "vclkn"):
        assert pulse_of(deck, source) == pytest.approx(pulse_of(RUN, source), rel=1e-12)


@pytest.mark.parametrize("skew", [5e-12, -5e-12])
def test_clock_skew(skew):
    deck = study.with_clock(RUN, 0.5, skew, "the made-up run")
    clock_p, clock_n = crossing_instants(pulse_of(deck, "vclkp")), crossing_instants(pulse_of(deck, "vclkn"))
    assert np.subtract(clock_n, clock_p) == pytest.approx([skew, skew], abs=1e-18)
    assert pulse_of(deck, "vclkp") == pytest.approx(pulse_of(RUN, "vclkp"), rel=1e-12)


def test_vectors_and_start():
    deck = study.with_vectors(RUN, ["bp", "f1"], "the made-up run")
    assert "wrdata record.txt time v(lo0) i(vlo) v(xlo.bp) v(xlo.f1)" in deck.splitlines()
    bench = RUN.replace(".param vdd=1.0\n", "")
    assert ".ic" not in study.with_start(bench, None, "the bench")
    started = study.with_start(bench, {"a": 0, "b": 1, "c": 0.5}, "the bench").splitlines()
    assert started[started.index(".tran {step} {stop} {start} {step}") - 1] == \
        ".ic v(xlo.a)=0 v(xlo.b)={vdd} v(xlo.c)={0.5 * vdd}"
    assert len([line for line in started if line.startswith(".ic")]) == 1
    inserted = study.with_start(bench.replace(".ic v(xlo.d0)", "* v(xlo.d0)"), {"a": 1}, "the bench").splitlines()
    assert inserted[inserted.index(".tran {step} {stop} {start} {step}") - 1] == ".ic v(xlo.a)={vdd}"


@pytest.mark.parametrize("work, change, message", [
    (lambda deck: study.with_clock(deck, 0.48, 0, "a run"), ("vclkn", "* vclkn"), "0 vclkn lines"),
    (lambda deck: study.with_clock(deck, 0.48, 0, "a run"), (".param clock_edge", "* clock_edge"),
     "0 .param clock_edge lines"),
    (lambda deck: study.with_clock(deck, 0.48, 0, "a run"), ("pulse({vdd} 0", "sin({vdd} 0"), "not a pulse source"),
    (lambda deck: study.with_vectors(deck, ["f1"], "a run"), ("wrdata", "* wrdata"), "0 wrdata lines"),
    (lambda deck: study.with_supply_ramp(deck, PERIOD, "a run"), ("vlo lovdd", "* vlo lovdd"), "0 lo supply"),
    (lambda deck: study.with_supply_ramp(deck, PERIOD, "a run"), ("lovdd 0 {vdd}", "lovdd 0 0.9"),
     "not a steady source"),
    (lambda deck: study.supply_of(deck, "a run"), (".param vdd=1.0", "* vdd"), "must set one vdd, not 0"),
    (lambda deck: study.with_start(deck, None, "a bench"), (".tran", ".ic v(a)=0\n.tran"), "2 .ic lines"),
])
def test_missing_section_fails(work, change, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        work(RUN.replace(*change))


def test_start_needs_a_place():
    bench = RUN.replace(".ic ", "* ic ").replace(".tran", "* tran")
    with pytest.raises(DesignError, match="0 .tran lines"):
        study.with_start(bench, {"a": 0}, "a bench")


def test_supply_of_the_run():
    assert study.supply_of(RUN, "the made-up run") == 1.0


# what the runs left

def test_post_figures(tmp_path):
    log = tmp_path / "post.log"
    with pytest.raises(DesignError, match="no post.log"):
        study.post_figures(log)
    log.write_text("gap_ps = 31.4\nduty_pct_0 = 23.6\npower_uw = 351.2\n")
    assert study.post_figures(log) == {"gap_ps": 31.4, "duty_pct_0": 23.6, "power_uw": 351.2}


@pytest.mark.parametrize("text, message", [
    ("jerboa: error: lo1 crosses VDD/2 rising 40 and falling 40 times in 20 LO periods\n",
     "printed no gap: jerboa: error: lo1 crosses"),
    ("", "printed no gap: nothing"),
    ("duty_pct_0 = 23.6\npower_uw = 351.2\n", "printed no gap: duty_pct_0"),
    ("gap_ps = 31.4\nduty_pct_0 = 23.6 ps\n", "cannot be read"),
])
def test_post_without_a_gap_fails(tmp_path, text, message):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(DesignError, match=message):
        study.post_figures(log)


def test_derived_run_needs_the_deck(tmp_path):
    with pytest.raises(DesignError, match="left no run.sp and cells.spice"):
        study.derive(tmp_path, tmp_path / "derived", lambda deck: deck)
    (tmp_path / "run.sp").write_text(RUN)
    with pytest.raises(DesignError, match="left no run.sp and cells.spice"):
        study.derive(tmp_path, tmp_path / "derived", lambda deck: deck)
    assert not (tmp_path / "derived").exists()


# the table

def made_up(corners_pass=True):
    names = ["tt", "ff_hot"]
    corners = {"tt": {"pass": True, "gap_ps": 30.0, "power_uw": 350.0},
               "ff_hot": {"pass": True, "gap_ps": 18.5, "power_uw": 433.7}}
    if not corners_pass:
        corners["ff_hot"] = {"pass": False, "error": "the lo post printed no gap: jerboa: error: lo1 ..."}
    found = {
        "name": "made_up", "corners": corners, "corners_pass": corners_pass,
        "timing": {"tt": {"setup_ps": 60.0, "hold_ps": 300.0}, "ff_hot": {"setup_ps": 50.0, "hold_ps": 310.0}},
        "startup": {"tt": {"pass": True, "gap_ps": 30.0}, "ff_hot": {"pass": False, "error": "no gap"}},
        "clock": {"duty_48": {"iq_deg": 1.234}, "duty_52": {"error": "no gap"}, "skew_+5ps": {"iq_deg": 0.3},
                  "skew_-5ps": {"iq_deg": -0.3}},
        "mismatch": {"iq_mean_deg": 0.01, "iq_sigma_deg": 0.77, "least_gap_ps": 13.7} if corners_pass
        else {"not_run": "fails a corner"},
    }
    return found, names


def test_table_of_a_passing_candidate():
    row = study.cells(*made_up())
    assert row == ["made_up", "350.0 / 433.7", "18.5 at ff_hot", "50.0 at ff_hot / 300.0 at tt", "0.01 / 0.77", "13.7",
                   "1 of 2", "1.23 / fails", "0.30 / -0.30"]


def test_table_says_what_was_not_run():
    row = study.cells(*made_up(corners_pass=False))
    assert row[1] == "350.0 / fails" and row[2] == "no gap at ff_hot"
    assert row[4] == row[5] == "not run (fails a corner)"
    row = study.cells({"name": "unbuilt", "error": "make failed"}, ["tt"])
    assert row[1:] == ["not run (the copy was not built)"] * 8
    text = study.table([row], ["tt"])
    assert text.startswith(".. list-table::") and "   * - unbuilt" in text
