import re
from pathlib import Path

import numpy as np
import pytest

from jerboa import benches

import test_lo_bench as lo_bench

VDD = 1.0
PERIOD = 1 / benches.LO
SETTLED_VBOOST = 1.55
REFERENCE = 5e-6
VB = 0.86
# the synthetic levels settle by this many LO periods unless a case says otherwise
SETTLES = 300
# peak of each pump phase's sine current, and the shunt's current
PUMP_PEAK = 2e-6
SHUNT = 1.5e-6


def record_time():
    timing = benches.bias_timing()
    return np.arange(round(timing["stop"] / timing["step"]) + 1) * timing["step"]


def approach(time, final, settles, start=0.0):
    """A level that rises linearly from start to final over settles LO periods, then stays."""
    return start + (final - start) * np.clip(time / (settles * PERIOD), 0, 1)


def accumulated(time, current):
    """The charge of a current from the record's start, by trapezoids."""
    return np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])


def pump_charge(time, phase):
    """The charge that a pump phase delivers: the positive halves of a sine of PUMP_PEAK at the LO."""
    half = np.pi / 2
    cycles = 2 * np.pi * benches.LO * time + phase - half
    # the integral of max(sin, 0) over whole and part cycles, from the record's start
    turns, rest = np.divmod(cycles + half, 2 * np.pi)
    part = np.where(rest < np.pi, 1 - np.cos(rest), 2.0)
    total = (2 * turns + part) * PUMP_PEAK / (2 * np.pi * benches.LO)
    return total - total[0]


def write_record(folder, vboost=None, vb=None, reference=None, drop=None, time=None):
    time = record_time() if time is None else time
    columns = {
        benches.BIAS_VBOOST: approach(time, SETTLED_VBOOST, SETTLES) if vboost is None else vboost,
        benches.BIAS_VB: approach(time, VB, SETTLES) if vb is None else vb,
        benches.BIAS_VBP: approach(time, 0.45, SETTLES),
        benches.BIAS_SUPPLY: accumulated(time, approach(time, 20e-6, SETTLES)),
        benches.BIAS_LOAD: -approach(time, 17e-6, SETTLES),
        benches.BIAS_REFERENCE: approach(time, REFERENCE, SETTLES) if reference is None else reference,
        benches.BIAS_PUMPS[0]: pump_charge(time, 0.0),
        benches.BIAS_PUMPS[1]: pump_charge(time, np.pi),
        benches.BIAS_SHUNT: np.full(time.size, SHUNT),
    }
    # a ripple of 10 mV at the LO on VBOOST
    columns[benches.BIAS_VBOOST] = columns[benches.BIAS_VBOOST] + 5e-3 * np.sin(2 * np.pi * benches.LO * time)
    names = [name for name in benches.BIAS_VECTORS if name != drop]
    data = np.column_stack([time, time, *(columns[name] for name in names)])
    np.savetxt(folder / benches.BIAS_RECORD, data, fmt="%.12e", header=" ".join(["time", "time", *names]),
               comments=" ")
    return folder


def passes(folder, capsys):
    return lo_bench.passes(folder, capsys, bench="bias")


def fails(folder, capsys, message):
    return lo_bench.fails(folder, capsys, message, bench="bias")


def test_settled_levels(tmp_path, capsys):
    found = passes(write_record(tmp_path), capsys)
    assert found["vboost_v"] == pytest.approx(SETTLED_VBOOST, abs=1e-3)
    assert found["vboost_ripple_mv"] == pytest.approx(10.0, abs=0.1)
    assert found["iref_ua"] == pytest.approx(REFERENCE * 1e6, rel=1e-3)
    assert found["tia_ua"] == pytest.approx(17.0, rel=1e-3)
    assert found["vb_v"] == pytest.approx(VB, abs=1e-4)
    # each phase delivers the positive half of its sine, a mean of peak / pi, and takes nothing back
    pump = VDD * 2 * PUMP_PEAK / np.pi * 1e6
    assert found["pump_uw"] == pytest.approx(pump, rel=1e-3)
    assert found["power_uw"] == pytest.approx(20.0 + pump, rel=2e-3)
    assert found["shunt_ua"] == pytest.approx(SHUNT * 1e6, rel=1e-3)
    # VBOOST enters the window at 1.4 V, 1.4 / 1.55 of the way up its ramp
    assert found["vboost_settle_periods"] == pytest.approx(SETTLES * (1.4 + 5e-3) / SETTLED_VBOOST, abs=2)
    # Vb comes within 5 mV of its level last, after VBOOST and the reference's 2% at 98% of its ramp
    assert found["settle_periods"] == pytest.approx(SETTLES * (1 - benches.VB_SETTLED / VB), abs=0.1)


@pytest.mark.parametrize("settles, passing", [(benches.BIAS_SETTLING - 1, True), (benches.BIAS_SETTLING + 1, False)])
def test_settling_just_inside_and_past_the_window(tmp_path, capsys, settles, passing):
    # the reference sits 10% low until settles periods and then steps to its level
    time = record_time()
    write_record(tmp_path, reference=np.where(time < settles * PERIOD, 0.9 * REFERENCE, REFERENCE))
    if passing:
        assert passes(tmp_path, capsys)["settle_periods"] == pytest.approx(settles, abs=0.1)
    else:
        fails(tmp_path, capsys, f"iref settles {settles:.1f} LO periods after the start, past the "
                                f"{benches.BIAS_SETTLING} that the benches allow")


def test_vboost_entering_its_window_late_fails(tmp_path, capsys):
    # the last BIAS_CHECK periods must lie inside the window whole
    time = record_time()
    vboost = np.where(time < (benches.BIAS_SETTLING + 1) * PERIOD, 1.2, SETTLED_VBOOST)
    fails(write_record(tmp_path, vboost=vboost), capsys, "at the end of the run, outside 1.4 to 1.7 V")


@pytest.mark.parametrize("late", ["vboost", "vb", "reference"])
def test_latest_settling_in_any_order(tmp_path, capsys, late):
    time = record_time()
    # each steps to its level, the late one at 800 periods and the others at 600
    steps = {"vboost": 600, "vb": 600, "reference": 600}
    steps[late] = 800
    write_record(tmp_path, vboost=np.where(time < steps["vboost"] * PERIOD, 1.2, SETTLED_VBOOST),
                 vb=np.where(time < steps["vb"] * PERIOD, 0.5, VB),
                 reference=np.where(time < steps["reference"] * PERIOD, 0.5 * REFERENCE, REFERENCE))
    found = passes(tmp_path, capsys)
    assert found["settle_periods"] == pytest.approx(800, abs=0.1)
    assert found["vboost_settle_periods"] == pytest.approx(steps["vboost"], abs=0.1)
    assert benches.latest({"a": 1.0, "b": 2.0}) == ("b", 2.0) and benches.latest({"b": 2.0, "a": 1.0}) == ("b", 2.0)


def test_vb_moving_at_the_end_fails(tmp_path, capsys):
    # Vb steps by 20 mV on the last sample, outside its band about the final mean
    vb = approach(record_time(), VB, SETTLES)
    vb[-1] += 0.02
    fails(write_record(tmp_path, vb=vb), capsys, "vb has not settled by the end of the run")


@pytest.mark.parametrize("deck", ["bias.spice", "bias_off.spice"])
def test_decks_record_the_vectors_the_post_reads(deck):
    benches_folder = Path(__file__).parent.parent / "benches"
    recorded = re.search(r"(?m)^wrdata (\S+) (.*)$", (benches_folder / deck).read_text())
    assert recorded and recorded.group(1) == benches.BIAS_RECORD
    assert recorded.group(2).split() == ["time", *benches.BIAS_VECTORS]
    # the deck saves the currents whose charges it integrates
    integrated = {benches.BIAS_SUPPLY: "i(vbias)", benches.BIAS_PUMPS[0]: "@m.xlo.xppump_p2.msky130_fd_pr__pfet_01v8_lvt[id]",
                  benches.BIAS_PUMPS[1]: "@m.xlo.xppump_n2.msky130_fd_pr__pfet_01v8_lvt[id]"}
    saved = re.search(r"(?m)^\.save (.*)$", (benches_folder / "bias_load.spice").read_text())
    assert saved and saved.group(1).split() == [integrated.get(name, name) for name in benches.BIAS_VECTORS]


def test_reference_stuck_at_zero_fails(tmp_path, capsys):
    fails(write_record(tmp_path, reference=np.full(record_time().size, 1e-12)), capsys,
          "the reference has not started")


@pytest.mark.parametrize("level", [1.72, 1.38])
def test_vboost_outside_the_window_fails(tmp_path, capsys, level):
    fails(write_record(tmp_path, vboost=approach(record_time(), level, SETTLES)), capsys, "outside 1.4 to 1.7 V")


def test_missing_record_fails(tmp_path, capsys):
    fails(tmp_path, capsys, "wrote no")


def test_garbled_record_fails(tmp_path, capsys):
    (tmp_path / benches.BIAS_RECORD).write_text(" time time v(vboost)\n 0 0 not-a-number\n")
    fails(tmp_path, capsys, "cannot be read")


def test_missing_vector_fails(tmp_path, capsys):
    fails(write_record(tmp_path, drop=benches.BIAS_REFERENCE), capsys, "does not hold the expected vectors")


def test_short_record_fails(tmp_path, capsys):
    time = record_time()
    fails(write_record(tmp_path, time=time[: time.size // 2]), capsys, "the bias record spans")
