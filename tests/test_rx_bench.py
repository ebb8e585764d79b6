import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from jerboa import benches, design

import test_lo_bench as lo_bench

CASES = Path(__file__).parent / "cases"
BENCHES = Path(__file__).parent.parent / "benches"
# a design with the [bias], [drive], [board] and [tia] tables and a predicted turn-on level of 1.231 V
DESIGN = CASES / "design_bias.json"

VDD = lo_bench.VDD
PERIOD = 1 / benches.LO
PS = lo_bench.PS
LEVEL = lo_bench.LEVEL
VBOOST = 1.55
VB = 0.86
Z_IN = complex(52.0, 9.0)
PORT = 0.01 * np.exp(0.3j)
GAIN_I = 30.0
GAIN_Q = 29.5
SUPPLY_CURRENT = 300e-6
# each clock input as a capacitance, which draws C VDD from its source on every rise and returns it on the fall
CLOCK_LOAD = 20e-15


def grid(timing, periods, steps):
    return timing["start"] + timing["step"] * np.arange(periods * steps + 1)


def rx_time():
    return grid(benches.rx_timing(), benches.IF_PERIODS, benches.RX_STEPS)


def lo_time():
    return grid(benches.lo_timing(settling=benches.FRONT_END_LO_SETTLING), benches.LO_PERIODS, benches.LO_STEPS)


def tone(time, amplitude, frequency):
    return np.real(amplitude * np.exp(2j * np.pi * frequency * time))


def moving(time, level, moved):
    """A ramp whose means over the first and last tenths of the record lie moved apart."""
    middle = (time[0] + time[-1]) / 2
    return level + moved * (time - middle) / ((1 - benches.DRIFT_SHARE) * (time[-1] - time[0]))


def save(folder, time, columns, vectors, drop=None):
    """A wrdata record of the vectors but drop, time written twice as the decks write it."""
    names = [name for name in vectors if name != drop]
    header = " ".join(["time", "time", *names])
    np.savetxt(folder / "record.txt", np.column_stack([time, time, *(columns[name] for name in names)]),
               fmt="%.15e", header=header, comments=" ")
    return folder


def clock_charges(time):
    """Net charges out of the clock sources into their capacitive loads, each edge starting at its listed rise."""
    period = 1 / benches.CLOCK
    return {name: CLOCK_LOAD * lo_bench.pulses(time, rise + lo_bench.EDGE / 2, period / 2, period)
            for name, rise in benches.CLOCK_CHARGES.items()}


def rx_record(folder, gain_i=GAIN_I, gain_q=GAIN_Q, q_lead=90.0, vboost=None, vb=None, phases=None, drop=None):
    """The rx bench's record with known port, outputs, charges and levels; Q leads I by q_lead degrees."""
    time = rx_time()
    available = benches.AMPLITUDE / 2
    columns = {"v(port)": tone(time, PORT, benches.TONE), "i(vsense)": tone(time, PORT / Z_IN, benches.TONE)}
    for phase, name in enumerate(benches.RX_BASEBAND):
        columns[name] = LEVEL + phase * 1e-3 + tone(time, 1e-3 * 1j ** phase, benches.OFFSET)
    for name, gain, lead in (("i", gain_i, 0.0), ("q", gain_q, q_lead)):
        swing = available * 10 ** (gain / 20) * np.exp(1j * math.radians(lead)) / 2
        plus, minus = benches.OUTPUTS[name]
        columns[plus] = LEVEL + tone(time, swing, benches.OFFSET)
        columns[minus] = LEVEL - tone(time, swing, benches.OFFSET)
    columns[benches.SUPPLY_CHARGE] = SUPPLY_CURRENT * (time - time[0])
    columns.update(clock_charges(time))
    columns[benches.RX_LEVELS["vboost"]] = np.full(time.size, VBOOST) if vboost is None else vboost
    columns[benches.RX_LEVELS["vb"]] = np.full(time.size, VB) if vb is None else vb
    phases = lo_bench.four_phases(time) if phases is None else phases
    columns.update(zip(benches.RX_PHASES, phases.values()))
    return save(folder, time, columns, benches.RX_VECTORS, drop)


def gate(lo):
    """A gate that follows its phase like those of test_lo_bench.py."""
    return LEVEL + 0.3 + 0.85 * (lo - VDD / 4)


def lo_record(folder, phases=None, gates=None, drop=None):
    """The record of the lo and iq benches of jerboa_rx; the gates swing 0.6375 to 1.4875 V unless given."""
    time = lo_time()
    phases = lo_bench.four_phases(time) if phases is None else phases
    columns = dict(zip(benches.RX_PHASES, phases.values()))
    for lo, name in zip(benches.RX_PHASES, benches.RX_GATES):
        columns[name] = gate(columns[lo])
    columns.update(gates or {})
    return save(folder, time, columns, benches.FRONT_END_LO_VECTORS, drop)


def passes(folder, capsys, bench="rx"):
    return lo_bench.passes(folder, capsys, bench=bench)


def fails(folder, capsys, message, bench="rx"):
    return lo_bench.fails(folder, capsys, message, bench=bench)


# the rx bench's figures

def test_settled_record_gives_the_hand_figures(tmp_path, capsys):
    found = passes(rx_record(tmp_path), capsys)
    assert list(found) == ["s11_db", "zin_re_ohm", "zin_im_ohm", "gain_i_db", "gain_q_db", "vcm_v", "gain_db",
                           "phase_error_deg", "power_uw", "vboost_v", "vb_v", "vboost_drift_mv", "vb_drift_mv"]
    assert found["zin_re_ohm"] == pytest.approx(52.0, abs=1e-4)
    assert found["zin_im_ohm"] == pytest.approx(9.0, abs=1e-4)
    assert found["s11_db"] == pytest.approx(20 * math.log10(abs((Z_IN - 50) / (Z_IN + 50))), abs=1e-4)
    assert found["gain_i_db"] == pytest.approx(GAIN_I, abs=1e-4)
    assert found["gain_q_db"] == pytest.approx(GAIN_Q, abs=1e-4)
    assert found["gain_db"] == pytest.approx(GAIN_Q, abs=1e-4)
    assert found["vcm_v"] == pytest.approx(LEVEL + 1.5e-3, abs=1e-6)
    assert found["phase_error_deg"] == pytest.approx(0.0, abs=1e-4)
    # the clock loads give back on each fall what they took on the rise, which does not count
    expected = VDD * (SUPPLY_CURRENT + 2 * CLOCK_LOAD * VDD * benches.CLOCK)
    assert found["power_uw"] == pytest.approx(expected * 1e6, rel=1e-6)
    assert (found["vboost_v"], found["vb_v"]) == (VBOOST, VB)
    assert (found["vboost_drift_mv"], found["vb_drift_mv"]) == (0.0, 0.0)


@pytest.mark.parametrize("gain_i, gain_q", [(30.0, 29.2), (29.2, 30.0)])
def test_gain_is_the_lower_of_i_and_q(tmp_path, capsys, gain_i, gain_q):
    found = passes(rx_record(tmp_path, gain_i, gain_q), capsys)
    assert found["gain_db"] == pytest.approx(29.2, abs=1e-4)


@pytest.mark.parametrize("gain_q, message", [(29.01, None), (30.99, None),
                                             (28.99, "differ by +1.01 dB, past 1.0 dB (30.00 and 28.99 dB)"),
                                             (31.01, "differ by -1.01 dB, past 1.0 dB (30.00 and 31.01 dB)")])
def test_gain_match_limit(tmp_path, capsys, gain_q, message):
    rx_record(tmp_path, 30.0, gain_q)
    if message is None:
        assert passes(tmp_path, capsys)["gain_db"] == pytest.approx(min(30.0, gain_q), abs=1e-4)
    else:
        fails(tmp_path, capsys, f"the I and Q gains {message}")


@pytest.mark.parametrize("lead, error", [(90.5, 0.5), (89.5, -0.5)])
def test_phase_error_sign(tmp_path, capsys, lead, error):
    assert passes(rx_record(tmp_path, q_lead=lead), capsys)["phase_error_deg"] == pytest.approx(error, abs=1e-4)


# VBOOST, Vb and the divider must have settled

@pytest.mark.parametrize("level, moved, passing", [
    ("vboost", 24e-3, True), ("vboost", -24e-3, True), ("vboost", 26e-3, False), ("vboost", -26e-3, False),
    ("vb", 19e-3, True), ("vb", -19e-3, True), ("vb", 21e-3, False), ("vb", -21e-3, False)])
def test_drift_limits(tmp_path, capsys, level, moved, passing):
    center = {"vboost": VBOOST, "vb": VB}[level]
    rx_record(tmp_path, **{level: moving(rx_time(), center, moved)})
    if passing:
        assert passes(tmp_path, capsys)[f"{level}_drift_mv"] == pytest.approx(moved * 1e3, abs=0.01)
    else:
        label = {"vboost": "VBOOST", "vb": "Vb"}[level]
        fails(tmp_path, capsys, f"{label} has not settled: it moves by {moved * 1e3:+.1f} mV")


@pytest.mark.parametrize("excursion, passing", [(1.401, True), (1.399, False), (1.699, True), (1.701, False)])
def test_vboost_window_anywhere_in_the_record(tmp_path, capsys, excursion, passing):
    # a few samples in the middle of the record, where the drift does not see them
    vboost = np.full(rx_time().size, VBOOST)
    middle = vboost.size // 2
    vboost[middle:middle + 5] = excursion
    rx_record(tmp_path, vboost=vboost)
    if passing:
        passes(tmp_path, capsys)
    else:
        err = fails(tmp_path, capsys, "VBOOST has not settled")
        assert "outside 1.4 to 1.7 V" in err


def test_missing_pulse_fails(tmp_path, capsys):
    time = rx_time()
    phases = lo_bench.four_phases(time)
    # the whole pulse of lo2 in the 200th period, and nothing of its neighbours
    middle = time[0] + (lo_bench.FIRST_RISE + 199) * PERIOD + 2.5 * PERIOD / 4
    phases["v(lo2)"][np.abs(time - middle) < PERIOD / 4] *= 0.4
    fails(rx_record(tmp_path, phases=phases), capsys,
          "the divider has not settled: lo2 crosses VDD/2 rising 432 and falling 432 times in 433 LO periods")


# edges slow enough that the record's linear interpolation reads a crossing exactly
SLOW_EDGE = 4 * benches.rx_timing()["step"]


def slow_phase(time, start):
    """A 25% pulse train crossing VDD/2 at start + n periods, with edges of SLOW_EDGE."""
    phase = np.mod(time - start + SLOW_EDGE / 2, PERIOD)
    return VDD * np.minimum(np.clip(phase / SLOW_EDGE, 0, 1), np.clip((PERIOD / 4 - phase + SLOW_EDGE) / SLOW_EDGE, 0, 1))


@pytest.mark.parametrize("late, passing", [(0.98, True), (1.02, False)])
def test_period_tolerance_of_the_rx_record(tmp_path, capsys, late, passing):
    # one pulse of lo0 late by just under and just over the rx bench's 2% of a period
    time = rx_time()
    first = time[0] + lo_bench.FIRST_RISE * PERIOD
    phases = {f"v(lo{phase})": slow_phase(time, first + phase * PERIOD / 4) for phase in range(4)}
    middle = first + 199 * PERIOD + PERIOD / 8
    window = np.abs(time - middle) < PERIOD / 4
    delay = late * benches.RX_PERIOD_TOLERANCE * PERIOD
    phases["v(lo0)"][window] = slow_phase(time, first + delay)[window]
    rx_record(tmp_path, phases=phases)
    if passing:
        passes(tmp_path, capsys)
    else:
        err = fails(tmp_path, capsys, "the divider has not settled: lo0 has a period of")
        assert "not 2309.5 ps within 2.0%" in err


def test_phases_out_of_order_fail(tmp_path, capsys):
    phases = lo_bench.four_phases(rx_time())
    phases["v(lo1)"], phases["v(lo3)"] = phases["v(lo3)"], phases["v(lo1)"]
    err = fails(rx_record(tmp_path, phases=phases), capsys, "the divider has not settled")
    assert "the phases must rise in the order lo0, lo1, lo2, lo3" in err


# records that cannot be read

def test_missing_record_fails(tmp_path, capsys):
    fails(tmp_path, capsys, "ngspice wrote no record.txt")


@pytest.mark.parametrize("drop", ["v(xrx.vb)", "clock_n_charge", "v(xrx.lo2)"])
def test_missing_vector_fails(tmp_path, capsys, drop):
    fails(rx_record(tmp_path, drop=drop), capsys, "does not hold the expected vectors")


def test_garbled_line_fails(tmp_path, capsys):
    record = rx_record(tmp_path) / benches.RX_RECORD
    lines = record.read_text().splitlines()
    middle = len(lines) // 2
    tokens = lines[middle].split()
    tokens[5] = "volts"
    lines[middle] = " ".join(tokens)
    record.write_text("\n".join(lines) + "\n")
    fails(tmp_path, capsys, "cannot be read")


# the lo bench of jerboa_rx

@pytest.mark.parametrize("gap", [10.0, -1.0])
def test_lo_post_prints_the_gap_and_no_power(tmp_path, capsys, gap):
    found = passes(lo_record(tmp_path, lo_bench.four_phases(lo_time(), gaps=(gap * PS,) * 4)), capsys, "lo")
    assert list(found) == ["gap_ps", "duty_pct_0", "duty_pct_1", "duty_pct_2", "duty_pct_3", "lo_phase_error_deg"]
    assert found["gap_ps"] == pytest.approx(gap, abs=0.05)


def test_lo_post_needs_the_gates(tmp_path, capsys):
    fails(lo_record(tmp_path, drop="v(xrx.g3)"), capsys, "does not hold the expected vectors", "lo")


# the iq bench of jerboa_rx

def iq_post(folder, capsys, design_path=DESIGN):
    status = benches.main(["iq", str(folder), "--vdd", str(VDD), "--design", str(design_path)])
    printed = capsys.readouterr()
    return status, printed.out, printed.err


@pytest.mark.parametrize("skew", [20 * PS, -20 * PS])
def test_iq_error_is_half_a_lone_skew(tmp_path, capsys, skew):
    status, out, err = iq_post(lo_record(tmp_path, lo_bench.four_phases(lo_time(), delays=(0.0, skew, 0.0, 0.0))),
                               capsys)
    assert status == 0, err
    found = lo_bench.figures(out)
    assert list(found) == ["phase_error_deg", "gap_ps"]
    assert found["phase_error_deg"] == pytest.approx(360 * skew * benches.LO / 2, abs=0.05)
    # the skewed phase eats 20 ps of one of its two gaps of 10 ps
    assert found["gap_ps"] == pytest.approx(-10.0, abs=0.05)


def test_iq_post_needs_a_design(tmp_path, capsys):
    with pytest.raises(SystemExit) as stopped:
        benches.main(["iq", str(lo_record(tmp_path)), "--vdd", str(VDD)])
    assert stopped.value.code != 0
    assert "--design" in capsys.readouterr().err


def test_iq_post_needs_a_predicted_turn_on(tmp_path, capsys):
    status, out, err = iq_post(lo_record(tmp_path), capsys, CASES / "design_lo.json")
    assert status != 0 and out == ""
    assert "holds no predicted tt switch_turn_on_v" in err


def test_gate_below_turn_on_fails(tmp_path, capsys):
    low = np.minimum(gate(lo_bench.four_phases(lo_time())["v(lo2)"]), 1.2)
    status, out, err = iq_post(lo_record(tmp_path, gates={"v(xrx.g2)": low}), capsys)
    assert status != 0 and out == ""
    assert "v(xrx.g2) never rises above the switches' turn-on level of 1.231 V" in err


# the parameter writers and the decks

def written(command, tmp_path, design_path=DESIGN):
    out = tmp_path / "bench.param"
    assert benches.main([command, str(design_path), str(out)]) == 0
    return lo_bench.parameters(out.read_text())


def braced(text):
    return {word for expression in re.findall(r"\{([^}]*)\}", text) for word in re.findall(r"[a-z_]\w*", expression)}


@pytest.mark.parametrize("deck, command, included", [("rx.spice", "rx-parameters", "rx.param"),
                                                     ("lo.spice", "lo-parameters", "lo.param"),
                                                     ("iq.spice", "lo-parameters", "lo.param")])
def test_deck_uses_every_written_parameter(tmp_path, deck, command, included):
    text = (BENCHES / deck).read_text()
    front_end = (BENCHES / "front_end.spice").read_text()
    assert re.search(r"(?m)^\.param vb_start=0 rf_start=0$", front_end)
    assert braced(text + front_end) == set(written(command, tmp_path)) | {"vdd", "vb_start", "rf_start"}
    assert f".include $ROOT/build/design/{included}\n.include $ROOT/benches/front_end.spice\n" in text


@pytest.mark.parametrize("deck, vectors", [("rx.spice", benches.RX_VECTORS), ("lo.spice", benches.FRONT_END_LO_VECTORS),
                                           ("iq.spice", benches.FRONT_END_LO_VECTORS)])
def test_deck_records_the_vectors_the_post_reads(deck, vectors):
    recorded = re.search(r"(?m)^wrdata (\S+) (.*)$", (BENCHES / deck).read_text())
    assert recorded and recorded.group(1) == benches.RX_RECORD == benches.LO_RECORD
    assert recorded.group(2).split() == ["time", *vectors]


def test_rx_deck_counts_what_the_sources_deliver():
    assert lo_bench.charge_lines((BENCHES / "rx.spice").read_text()) == [
        "let supply_charge = integ(-i(vrx))",
        "let clock_p_charge = integ(-i(vclkp))",
        "let clock_n_charge = integ(-i(vclkn))"]
    assert benches.RX_CHARGES == ["supply_charge", "clock_p_charge", "clock_n_charge"]


def test_clock_rises_follow_the_front_end():
    front_end = (BENCHES / "front_end.spice").read_text()
    clock = "{clock_period / 2} {clock_edge} {clock_edge} {clock_width} {clock_period})"
    assert f"vclkp clk_p 0 pulse(0 {{vdd}} {clock}" in front_end
    assert f"vclkn clk_n 0 pulse({{vdd}} 0 {clock}" in front_end
    found = lo_bench.parameters(benches.rx_parameters(design.load(DESIGN)))
    period = found["clock_period"]
    # clk_n falls after the delay and rises again an edge and a width later
    rises = {"clock_p_charge": period / 2,
             "clock_n_charge": math.remainder(period / 2 + found["clock_edge"] + found["clock_width"], period)}
    assert rises == pytest.approx(benches.CLOCK_CHARGES, abs=1e-18)


def test_rx_record_is_one_if_period_after_the_settling():
    timing = benches.rx_timing()
    assert timing["start"] == pytest.approx((benches.RX_SETTLING + 0.5 / benches.RX_STEPS) / benches.LO, rel=1e-12)
    assert timing["stop"] - timing["start"] == pytest.approx(1 / benches.OFFSET, rel=1e-12)
    assert timing["step"] * benches.LO * benches.RX_STEPS == pytest.approx(1, rel=1e-12)
    assert timing["largest_step"] == benches.RX_LARGEST_STEP * timing["step"]


def test_parameters_follow_the_design(tmp_path):
    rx, lo = written("rx-parameters", tmp_path), written("lo-parameters", tmp_path)
    # 8 units above the tap and 9 below it
    assert rx["boost_ratio"] == lo["boost_ratio"] == pytest.approx(17 / 9, rel=1e-12)
    assert rx["gate_offset"] == lo["gate_offset"] == pytest.approx(benches.GATE_SHARE * (0.95 - 0.1), rel=1e-12)
    assert [rx[f"code{bit}"] for bit in range(3)] == [0, 0, 1]
    assert (rx["amplitude"], lo["amplitude"]) == (benches.AMPLITUDE, 0.0)
    for name in ("step", "start", "stop"):
        assert rx[name] == pytest.approx(benches.rx_timing()[name], rel=1e-12)
        assert lo[name] == pytest.approx(benches.lo_timing(settling=benches.FRONT_END_LO_SETTLING)[name], rel=1e-12)


@pytest.mark.parametrize("command", ["rx-parameters", "lo-parameters"])
def test_parameters_need_the_bias_table(tmp_path, capsys, command):
    status = benches.main([command, str(CASES / "design_lo.json"), str(tmp_path / "bench.param")])
    assert status != 0 and not (tmp_path / "bench.param").exists()
    assert "has no [bias] table, which the benches of jerboa_rx need" in capsys.readouterr().err


def test_sized_design_feeds_the_writers_and_the_iq_post(sized_design, tmp_path):
    data = json.loads(sized_design.read_text())
    below, above = data["bias"]["sense_below"], data["bias"]["sense_above"]
    for command in ("rx-parameters", "lo-parameters"):
        assert written(command, tmp_path, sized_design)["boost_ratio"] == pytest.approx((below + above) / below)
    assert benches.turn_on_level(data, sized_design) == data["predicted"]["tt"]["switch_turn_on_v"]
