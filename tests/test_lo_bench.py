import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from jerboa import DesignError, benches, design, spice

CASES = Path(__file__).parent / "cases"
DECK = Path(__file__).parent.parent / "benches" / "lo_cell.spice"

VDD = 1.0
PERIOD = 1 / benches.LO
QUARTER = PERIOD / 4
# linear edges of the synthetic phases, 0 to VDD
EDGE = 30e-12
# first rise of lo0 after the record's start, as a share of its period
FIRST_RISE = 0.3
SUPPLY_CURRENT = 120e-6
# peak current of each clock source, half of each period delivered and half taken back
CLOCK_PEAK = 40e-6
LEVEL = 0.55
PS = 1e-12


def record_time(periods=benches.LO_PERIODS):
    timing = benches.lo_timing()
    return timing["start"] + timing["step"] * np.arange(periods * benches.LO_STEPS + 1)


def pulses(time, rise, width, period=PERIOD, high=VDD):
    """A pulse train crossing high/2 upward at rise + n period and downward a width later."""
    phase = np.mod(time - rise + EDGE / 2, period)
    return high * np.minimum(np.clip(phase / EDGE, 0, 1), np.clip((width + EDGE - phase) / EDGE, 0, 1))


def four_phases(time, gaps=(10 * PS,) * 4, delays=(0.0,) * 4, widths=None, period=PERIOD, first=None):
    """lo0 to lo3 a quarter period apart; pair k's gap sets phase k's width unless widths are given."""
    start = time[0] + (FIRST_RISE * period if first is None else first)
    quarter = period / 4
    phases = {}
    for phase in range(4):
        width = quarter - gaps[phase] if widths is None else widths[phase]
        phases[f"v(lo{phase})"] = pulses(time, start + phase * quarter + delays[phase], width, period)
    return phases


def write_record(folder, phases=None, time=None, drop=None):
    """The lo bench's record with the given phases, a steady supply and two clock sources."""
    time = record_time() if time is None else time
    columns = dict(four_phases(time) if phases is None else phases)
    for phase in range(4):
        columns[f"v(g{phase})"] = LEVEL + 0.3 + 0.85 * (columns[f"v(lo{phase})"] - VDD / 4)
    columns.update(charges(time))
    names = [name for name in benches.LO_VECTORS if name != drop]
    data = np.column_stack([time, time, *(columns[name] for name in names)])
    np.savetxt(folder / benches.LO_RECORD, data, fmt="%.15e", header=" ".join(["time", "time", *names]),
               comments=" ")
    return folder


def charges(time, supply=SUPPLY_CURRENT, clock_peak=CLOCK_PEAK):
    """Net charges from the record's start: the supply with a ripple at the LO, and each clock source
    delivering a half sine of clock_peak over its high half and taking it back over its low half.
    """
    omega, clock = 2 * np.pi * benches.LO, 2 * np.pi * benches.CLOCK
    found = {benches.SUPPLY_CHARGE: supply * ((time - time[0]) + 0.5 * (np.sin(omega * time) - np.sin(omega * time[0])) / omega)}
    for name, rise in benches.CLOCK_CHARGES.items():
        total = clock_peak / clock * (1 - np.cos(clock * (time - rise)))
        found[name] = total - total[0]
    return found


def post(folder, capsys, vdd=str(VDD), bench="lo_cell"):
    status = benches.main([bench, str(folder), "--vdd", vdd])
    printed = capsys.readouterr()
    return status, printed.out, printed.err


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def passes(folder, capsys, bench="lo_cell"):
    status, out, err = post(folder, capsys, bench=bench)
    assert status == 0, err
    return figures(out)


def fails(folder, capsys, message, bench="lo_cell"):
    status, out, err = post(folder, capsys, bench=bench)
    assert status != 0 and out == "", out
    assert message in err, err
    return err


# the smallest gap

@pytest.mark.parametrize("gap", [1.0, -1.0])
def test_one_picosecond_gap_and_overlap(tmp_path, capsys, gap):
    found = passes(write_record(tmp_path, four_phases(record_time(), gaps=(gap * PS,) * 4)), capsys)
    assert list(found) == ["gap_ps", "duty_pct_0", "duty_pct_1", "duty_pct_2", "duty_pct_3",
                           "lo_phase_error_deg", "power_uw"]
    assert found["gap_ps"] == pytest.approx(gap, abs=0.05)
    for phase in range(4):
        assert found[f"duty_pct_{phase}"] == pytest.approx(100 * (QUARTER - gap * PS) / PERIOD, abs=1e-3)
    assert abs(found["lo_phase_error_deg"]) < 1e-3


@pytest.mark.parametrize("gaps", [(3, 10, 10, 7), (7, 10, 10, 3), (-3, 10, 10, 7), (7, 10, 10, -3)])
def test_smallest_pair_first_or_last(tmp_path, capsys, gaps):
    found = passes(write_record(tmp_path, four_phases(record_time(), gaps=[gap * PS for gap in gaps])), capsys)
    assert found["gap_ps"] == pytest.approx(min(gaps), abs=0.05)


def test_every_period_counts(tmp_path, capsys):
    """One early rise of lo2 in the tenth period sets the gap of pair 1, its period still within 0.5%."""
    time = record_time()
    phases = four_phases(time)
    rise = time[0] + (FIRST_RISE + 9) * PERIOD + 2 * QUARTER
    window = np.abs(time - rise) < QUARTER / 2
    phases["v(lo2)"][window] = pulses(time[window], rise - 8 * PS, QUARTER - 10 * PS + 8 * PS)
    found = passes(write_record(tmp_path, phases), capsys)
    assert found["gap_ps"] == pytest.approx(2.0, abs=0.05)


# dead, mis-dividing and runt phases

def test_stopped_clock_fails(tmp_path, capsys):
    time = record_time()
    phases = {f"v(lo{phase})": np.full(time.size, VDD if phase == 0 else 0.0) for phase in range(4)}
    fails(write_record(tmp_path, phases), capsys, "lo0 crosses VDD/2 rising 0 and falling 0 times")


def test_divide_by_four_fails(tmp_path, capsys):
    time = record_time()
    slow = 2 * PERIOD
    phases = four_phases(time, widths=(slow / 4 - 10 * PS,) * 4, period=slow)
    fails(write_record(tmp_path, phases), capsys, "rising 10 and falling 10 times")


def test_runt_pulse_fails(tmp_path, capsys):
    time = record_time()
    phases = four_phases(time)
    # the whole pulse of lo1 in the seventh period, and nothing of its neighbours
    middle = time[0] + (FIRST_RISE + 6) * PERIOD + 1.5 * QUARTER
    window = np.abs(time - middle) < QUARTER
    phases["v(lo1)"][window] *= 0.4
    fails(write_record(tmp_path, phases), capsys, "lo1 crosses VDD/2 rising 19 and falling 19 times")


@pytest.mark.parametrize("duty, phase, passing", [(0.14, 2, False), (0.155, 2, True), (0.345, 0, True)])
def test_duty_limits(tmp_path, capsys, duty, phase, passing):
    widths = [QUARTER - 10 * PS] * 4
    widths[phase] = duty * PERIOD
    folder = write_record(tmp_path, four_phases(record_time(), widths=widths))
    if passing:
        assert passes(folder, capsys)[f"duty_pct_{phase}"] == pytest.approx(100 * duty, abs=1e-3)
    else:
        fails(folder, capsys, f"lo{phase} has a duty of {duty:.1%}")


def test_wide_pulse_stands_as_its_overlap(tmp_path, capsys):
    widths = [0.36 * PERIOD] + [QUARTER - 10 * PS] * 3
    found = passes(write_record(tmp_path, four_phases(record_time(), widths=widths)), capsys)
    assert found["gap_ps"] == pytest.approx((QUARTER - 0.36 * PERIOD) / PS, abs=0.5)


def test_wide_pulse_without_an_overlap_fails(tmp_path, capsys):
    # lo1 and lo2 rise late and run short, so that every gap stays open after a 36% lo0
    widths = [share * PERIOD for share in (0.36, 0.16, 0.18, 0.24)]
    phases = four_phases(record_time(), widths=widths, delays=(0.0, 0.12 * PERIOD, 0.05 * PERIOD, 0.0))
    fails(write_record(tmp_path, phases), capsys, "lo0 has a duty of 36.0%, outside 15% to 35%, with no overlap")


def test_lo_at_400_mhz_fails(tmp_path, capsys):
    time = record_time()
    slow = 1 / 400e6
    phases = four_phases(time, widths=(slow / 4 - 10 * PS,) * 4, period=slow)
    fails(write_record(tmp_path, phases), capsys, "times in 20 LO periods, not once each per period")


@pytest.mark.parametrize("share, first, passing", [(1.004, 0.2, True), (1.006, 0.2, False),
                                                   (1 / 1.004, 0.05, True), (1 / 1.006, 0.05, False)])
def test_period_tolerance(tmp_path, capsys, share, first, passing):
    """Every edge lies where a record of 20 LO periods holds 20 of the other period's, so only the period fails."""
    time = record_time()
    period = PERIOD / share
    phases = four_phases(time, widths=(period / 4 - 10 * PS,) * 4, period=period, first=first * period)
    folder = write_record(tmp_path, phases)
    if passing:
        passes(folder, capsys)
    else:
        fails(folder, capsys, "not 2309.5 ps within 0.5%")


def test_phases_out_of_turn_fail(tmp_path, capsys):
    phases = four_phases(record_time())
    phases["v(lo1)"], phases["v(lo3)"] = phases["v(lo3)"], phases["v(lo1)"]
    fails(write_record(tmp_path, phases), capsys, "the phases must rise in the order lo0, lo1, lo2, lo3")


# I/Q phase error and power

@pytest.mark.parametrize("delays, worst", [((0, 20, 50, 0), -50), ((0, 50, 20, 0), 50)])
def test_largest_phase_error_keeps_its_sign(tmp_path, capsys, delays, worst):
    phases = four_phases(record_time(), delays=[delay * PS for delay in delays])
    found = passes(write_record(tmp_path, phases), capsys)
    # The corners of the 30 ps edges alias into the fundamental's bin at 256 samples per period
    # and move each phase by up to 0.04 degrees; 1024 samples would bring that under 0.001.
    assert found["lo_phase_error_deg"] == pytest.approx(worst * PS / PERIOD * 360, abs=0.1)


def test_power_counts_only_what_the_clocks_deliver(tmp_path, capsys):
    found = passes(write_record(tmp_path), capsys)
    # each clock source delivers a half sine of CLOCK_PEAK and takes the other half back
    expected = VDD * (SUPPLY_CURRENT + 2 * CLOCK_PEAK / math.pi)
    assert found["power_uw"] == pytest.approx(expected * 1e6, rel=1e-4)


def test_clock_charge_counts_only_the_high_halves():
    time = record_time()
    found = charges(time)
    for name, rise in benches.CLOCK_CHARGES.items():
        # the windows open half a record step early, which takes 3e-4 off a sine's half
        assert benches.delivered_current(time, found[name], rise) == pytest.approx(CLOCK_PEAK / math.pi, rel=1e-3)
        # a quarter of a clock period late, the windows take in the fall and give back what the rise gave
        late = benches.delivered_current(time, found[name], rise + 0.25 / benches.CLOCK)
        assert abs(late) < 0.03 * CLOCK_PEAK / math.pi


def test_clock_charge_needs_a_whole_high_half():
    time = np.linspace(0, 0.4 / benches.CLOCK, 41)
    with pytest.raises(DesignError, match="no whole high half"):
        benches.delivered_current(time, time * 1e-6, benches.CLOCK_CHARGES["clock_p_charge"])


# records that cannot be read

def test_missing_record_fails(tmp_path, capsys):
    fails(tmp_path, capsys, "ngspice wrote no record.txt")


def test_garbled_record_fails(tmp_path, capsys):
    (tmp_path / benches.LO_RECORD).write_text((CASES / "lo_bench_record_garbled.txt").read_text())
    fails(tmp_path, capsys, "cannot be read")


def test_missing_vector_fails(tmp_path, capsys):
    fails(write_record(tmp_path, drop="clock_n_charge"), capsys, "does not hold the expected vectors")


def test_short_record_fails(tmp_path, capsys):
    time = record_time(benches.LO_PERIODS - 1)
    fails(write_record(tmp_path, four_phases(time), time), capsys, "spans 19.0000 LO periods, not 20")


@pytest.mark.parametrize("vdd", ["", "one volt", "0"])
def test_supply_must_be_a_positive_number(tmp_path, capsys, vdd):
    status, out, err = post(write_record(tmp_path), capsys, vdd)
    assert status != 0 and out == ""
    assert "supply" in err


# against ngspice's own measure

# smooth edges through an RC of 20 ps, and the gap of each pair in ps
MEASURE_TAU = 20e-12
MEASURE_GAPS = (6.0, 11.0, -4.0, 9.0)


def number(value):
    return f"{value:.15g}"


def measure_deck():
    """Four RC-smoothed phases with known gaps, recorded like the bench and measured by ngspice."""
    timing = benches.lo_timing(settling=2)
    # the pulses start a period before the record, so that it holds whole periods of every phase
    start = timing["start"] + (FIRST_RISE - 1) * PERIOD
    lines = ["* lo gap against .meas"]
    for phase, gap in enumerate(MEASURE_GAPS):
        rise = start + phase * QUARTER
        width = QUARTER - gap * PS
        lines += [f"vsource{phase} source{phase} 0 pulse(0 {VDD} {number(rise - EDGE / 2)} {number(EDGE)} "
                  f"{number(EDGE)} {number(width - EDGE)} {number(PERIOD)})",
                  f"rsmooth{phase} source{phase} lo{phase} 1k",
                  f"csmooth{phase} lo{phase} 0 {number(MEASURE_TAU / 1e3)}",
                  f"egate{phase} g{phase} 0 lo{phase} 0 0.85"]
    clock = 1 / benches.CLOCK
    # the clocks of the bench, whose high halves the post knows
    lines += ["vlo supply 0 1", "rlo supply 0 10k",
              f"vclkp clk_p 0 pulse(0 1 {number(clock / 2)} 30p 30p {number(clock / 2 - 30e-12)} {number(clock)})",
              "cclkp clk_p 0 10f",
              f"vclkn clk_n 0 pulse(1 0 {number(clock / 2)} 30p 30p {number(clock / 2 - 30e-12)} {number(clock)})",
              "cclkn clk_n 0 10f"]
    # from the middle of a pulse of lo0, each fall and the next phase's first rise after it
    middle = number(start + 2 * PERIOD + QUARTER / 2)
    for phase in range(4):
        following = (phase + 1) % 4
        lines.append(f".meas tran gap{phase} trig v(lo{phase}) val={VDD / 2} fall=1 td={middle} "
                     f"targ v(lo{following}) val={VDD / 2} rise=1 td={middle}")
    lines += [f".tran {number(timing['step'])} {number(timing['stop'])} {number(timing['start'])} 0.5p",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
              *charge_lines(DECK.read_text()), "linearize",
              "wrdata record.txt time " + " ".join(benches.LO_VECTORS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def charge_lines(deck):
    """The bench's own lines that integrate the charges, so that the test runs them as written."""
    lines = [line for line in deck.splitlines() if line.startswith("let ") and "integ(" in line]
    assert len(lines) == 1 + len(benches.CLOCK_CHARGES), lines
    return lines


def test_gap_against_ngspice_measure(tmp_path, capsys):
    printed = spice.run(measure_deck(), tmp_path, "the lo gap against .meas")
    measured = {int(phase): float(value) / PS for phase, value in re.findall(r"(?m)^gap(\d)\s*=\s*(\S+)", printed)}
    assert sorted(measured) == [0, 1, 2, 3], printed
    # the RC delays both edges alike, so each pair keeps its gap
    assert [measured[phase] for phase in range(4)] == pytest.approx(MEASURE_GAPS, abs=0.5)
    found = passes(tmp_path, capsys)
    assert found["gap_ps"] == pytest.approx(min(measured.values()), abs=1.0)
    # a 10 fF clock load draws C VDD^2 f from each source, besides the 10 kohm supply load's VDD^2 / R
    clocks = found["power_uw"] * 1e-6 - VDD ** 2 / 10e3
    assert clocks == pytest.approx(2 * 10e-15 * VDD ** 2 * benches.CLOCK, rel=0.01)


# the lo bench's parameters and deck

def parameters(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^\.param (\w+)=(\S+)$", text)}


def written(design_path, tmp_path):
    out = tmp_path / "lo.param"
    assert benches.main(["lo-cell-parameters", str(design_path), str(out)]) == 0
    return parameters(out.read_text())


def test_parameters_follow_the_design(tmp_path):
    found = written(CASES / "design_lo.json", tmp_path)
    assert found["vb"] == 0.858648
    assert found["level"] == benches.LEVEL
    assert found["clock_period"] == pytest.approx(1 / 866e6, rel=1e-12)
    assert found["clock_width"] == pytest.approx(1 / (2 * 866e6) - 30e-12, rel=1e-12)
    assert found["stop"] - found["start"] == pytest.approx(benches.LO_PERIODS / 433e6, rel=1e-12)
    assert found["start"] == pytest.approx((benches.LO_SETTLING + 0.5 / benches.LO_STEPS) / 433e6, rel=1e-12)
    assert found["step"] * 433e6 * benches.LO_STEPS == pytest.approx(1, rel=1e-12)


def test_parameters_take_the_predicted_level(tmp_path):
    assert written(CASES / "lo_bench_design_level.json", tmp_path)["level"] == 0.5461


@pytest.mark.parametrize("case, message", [("lo_bench_design_bad_level.json", "predicted tt level_v"),
                                           ("design_sized.json", "has no [lo] table")])
def test_parameters_need_a_level_and_the_lo_table(tmp_path, capsys, case, message):
    status = benches.main(["lo-cell-parameters", str(CASES / case), str(tmp_path / "lo.param")])
    assert status != 0 and not (tmp_path / "lo.param").exists()
    assert message in capsys.readouterr().err


def test_level_case_is_the_lo_design_with_a_prediction():
    with_level = json.loads((CASES / "lo_bench_design_level.json").read_text())
    predicted = with_level.pop("predicted")
    assert with_level == json.loads((CASES / "design_lo.json").read_text())
    assert predicted == {"tt": {"level_v": 0.5461}}
    design.load(CASES / "lo_bench_design_level.json")


def test_deck_uses_only_written_parameters():
    text = DECK.read_text()
    known = set(parameters(benches.lo_parameters(design.load(CASES / "design_lo.json"), LEVEL))) | {"vdd"}
    braced = {word for expression in re.findall(r"\{([^}]*)\}", text) for word in re.findall(r"[a-z_]\w*", expression)}
    assert braced and braced <= known, sorted(braced - known)
    assert "$ROOT/build/design/lo_cell.param" in text


def test_clock_rises_follow_the_deck():
    # the high halves that the post counts start where the deck's clocks rise
    text = DECK.read_text()
    for name, source, start in (("clock_p_charge", "vclkp clk_p 0 pulse(0 {vdd} ", "{clock_period / 2}"),
                                ("clock_n_charge", "vclkn clk_n 0 pulse({vdd} 0 ", "{clock_period / 2}")):
        assert source + start in text
    assert benches.CLOCK_CHARGES["clock_p_charge"] == pytest.approx(0.5 / benches.CLOCK)
    # clk_n falls at half a clock period and rises a half period later, on the period
    assert benches.CLOCK_CHARGES["clock_n_charge"] == 0.0


def test_deck_records_the_vectors_the_post_reads():
    text = DECK.read_text()
    recorded = re.search(r"(?m)^wrdata (\S+) (.*)$", text)
    assert recorded and recorded.group(1) == benches.LO_RECORD
    assert recorded.group(2).split() == ["time", *benches.LO_VECTORS]
    assert re.search(r"(?m)^xlo clk_p clk_n vb g0 g1 g2 g3 lo0 lo1 lo2 lo3 pump_p pump_n lovdd 0 jerboa_lo$", text)
    assert re.search(r"(?m)^xmixer rf g0 g1 g2 g3 bb0 bb1 bb2 bb3 0 jerboa_mixer$", text)


# I/Q error over mismatch samples

def mismatch_folder(tmp_path, capsys, skews):
    """A signoff sim folder with one sample per skew of lo1, each with its record and its post's output."""
    for index, skew in enumerate(skews, start=1):
        sample = tmp_path / "spec" / "lo_cell" / f"tt_sample_{index}"
        sample.mkdir(parents=True)
        write_record(sample, four_phases(record_time(), delays=(0.0, skew, 0.0, 0.0)))
        (sample / "post.log").write_text("\n".join(benches.lo_cell_report(sample, VDD)) + "\n")
    return tmp_path


# the synthetic gates swing from 0.6375 to 1.4875 V
TURN_ON = 1.2


def test_iq_error_is_half_a_lone_skew(tmp_path, capsys):
    # Delaying lo1 alone turns Q = lo1 - lo3 by half the delay. Edges sampled at 9 ps read a
    # shift of a few ps up to 0.04 degrees off, so the skews here are larger.
    skew = 20 * PS
    summary = benches.mismatch_summary(mismatch_folder(tmp_path, capsys, [skew, -skew, 2 * skew]), TURN_ON)
    degrees = 360 * skew * benches.LO
    assert summary["samples"] == 3
    for kind in ("iq", "lo_iq"):
        assert summary[f"{kind}_mean_deg"] == pytest.approx(degrees * 2 / 3 / 2, abs=0.05)
        assert summary[f"{kind}_sigma_deg"] == pytest.approx(np.std([degrees / 2, -degrees / 2, degrees], ddof=1),
                                                             abs=0.05)


def test_drive_error_sees_only_the_gate_above_turn_on():
    # g1's pulse keeps its crossing at mid-swing but loses its top half 20 ps early, so the drive of
    # Q above a high turn-on level ends earlier while the lo nets show no error
    time = record_time()
    columns = four_phases(time)
    for phase in range(4):
        columns[f"v(g{phase})"] = LEVEL + 0.3 + 0.85 * (columns[f"v(lo{phase})"] - VDD / 4)
    late = four_phases(time, gaps=(10 * PS, 30 * PS, 10 * PS, 10 * PS))["v(lo1)"]
    columns["v(g1)"] = np.where(columns["v(g1)"] > LEVEL + 0.3 + 0.85 * (0.5 - VDD / 4),
                                np.minimum(columns["v(g1)"], LEVEL + 0.3 + 0.85 * (late - VDD / 4)), columns["v(g1)"])
    assert benches.iq_error(time, columns) == pytest.approx(0.0, abs=0.01)
    shifted = benches.drive_error(time, columns, 1.3)
    # the drive of g1 ends 20 ps early over its whole width, which turns Q by about half of it
    assert -360 * 20 * PS * benches.LO / 2 * 1.3 < shifted < -360 * 20 * PS * benches.LO / 2 * 0.5


@pytest.mark.parametrize("turn_on, passing", [(1.48, True), (1.49, False)])
def test_drive_error_needs_every_gate_above_turn_on(tmp_path, capsys, turn_on, passing):
    folder = mismatch_folder(tmp_path, capsys, [PS, -PS])
    if passing:
        assert benches.mismatch_summary(folder, turn_on)["samples"] == 2
    else:
        with pytest.raises(benches.DesignError, match="never rises above the switches' turn-on level"):
            benches.mismatch_summary(folder, turn_on)


def test_mismatch_summary_needs_samples(tmp_path, capsys):
    with pytest.raises(benches.DesignError, match="holds 0 mismatch samples"):
        benches.mismatch_summary(tmp_path, TURN_ON)
    mismatch_folder(tmp_path, capsys, [PS])
    with pytest.raises(benches.DesignError, match="holds 1 mismatch samples"):
        benches.mismatch_summary(tmp_path, TURN_ON)


def design_with_turn_on(tmp_path, value):
    path = tmp_path / "design.json"
    path.write_text(json.dumps({"predicted": {"tt": {"switch_turn_on_v": value}}}))
    return path


def test_mismatch_command_reads_the_turn_on_level(tmp_path, capsys):
    folder = mismatch_folder(tmp_path / "run", capsys, [20 * PS, -20 * PS])
    assert benches.main(["mismatch", str(folder), "--design", str(design_with_turn_on(tmp_path, TURN_ON))]) == 0
    found = figures(capsys.readouterr().out)
    assert found["turn_on_v"] == TURN_ON and found["samples"] == 2


@pytest.mark.parametrize("value", [None, "high", 2.5, True])
def test_mismatch_command_needs_a_turn_on_level(tmp_path, capsys, value):
    folder = mismatch_folder(tmp_path / "run", capsys, [PS, -PS])
    design_path = tmp_path / "design.json"
    design_path.write_text(json.dumps({"predicted": {"tt": {} if value is None else {"switch_turn_on_v": value}}}))
    assert benches.main(["mismatch", str(folder), "--design", str(design_path)]) != 0
    printed = capsys.readouterr()
    assert printed.out == "" and "switch_turn_on_v" in printed.err
