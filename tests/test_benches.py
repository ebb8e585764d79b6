import math
import re
from pathlib import Path

import numpy as np
import pytest

from jerboa import DesignError, benches, design, spice
from jerboa.benches import GRID_TOLERANCE, phasor, read_record

CASES = Path(__file__).parent / "cases"
BENCHES = Path(__file__).parent.parent / "benches"
BOARD = BENCHES / "path_board.spice"
GATES_DECK = BENCHES / "path_gates.spice"
VECTORS = ["v(port)", "i(vsense)"]

TONE = 434e6
STEP = 1 / (433e6 * 32)
SAMPLES = 433 * 32


def grid(span=SAMPLES * STEP, start=2.3e-7):
    return start + np.linspace(0, span, SAMPLES + 1)


def tone(time, amplitude, frequency=TONE):
    return abs(amplitude) * np.cos(2 * np.pi * frequency * time + np.angle(amplitude))


# the tone's complex amplitude

def test_pure_tone_is_recovered():
    time = grid()
    amplitude = 0.7 * np.exp(1j * math.radians(40))
    assert phasor(time, tone(time, amplitude), TONE) == pytest.approx(amplitude, abs=1e-12)


def test_two_tones_are_separated():
    time = grid()
    first, second = 0.3 - 0.2j, 0.05 + 0.4j
    record = tone(time, first) + tone(time, second, 1e6) + 0.1
    assert phasor(time, record, TONE) == pytest.approx(first, abs=1e-12)
    assert phasor(time, record, 1e6) == pytest.approx(second, abs=1e-12)


def test_half_period_fails():
    frequency = 10.5 / (SAMPLES * STEP)
    time = grid()
    with pytest.raises(DesignError, match="spans 10.500000 periods"):
        phasor(time, tone(time, 1.0, frequency), frequency)


@pytest.mark.parametrize("share, whole", [(0.5, True), (2.0, False)])
def test_span_tolerance(share, whole):
    time = grid(SAMPLES * STEP + share * GRID_TOLERANCE * STEP)
    record = tone(time, 1.0)
    if whole:
        assert abs(phasor(time, record, TONE)) == pytest.approx(1.0, abs=1e-4)
    else:
        with pytest.raises(DesignError, match="not a whole number"):
            phasor(time, record, TONE)


@pytest.mark.parametrize("share, uniform", [(0.5, True), (2.0, False)])
def test_uneven_time_axis(share, uniform):
    time = grid()
    time[1000] += share * GRID_TOLERANCE * STEP
    record = tone(time, 1.0)
    if uniform:
        assert abs(phasor(time, record, TONE)) == pytest.approx(1.0, abs=1e-4)
    else:
        with pytest.raises(DesignError, match="not uniform"):
            phasor(time, record, TONE)


def test_raw_transient_steps_fail():
    time = np.sort(np.concatenate([grid(), [2.3e-7 + 0.3 * STEP]]))
    with pytest.raises(DesignError, match="not uniform"):
        phasor(time, tone(time, 1.0), TONE)


def test_tone_above_half_the_sample_rate_fails():
    time = grid()
    frequency = 433e6 * 16
    with pytest.raises(DesignError, match="cannot resolve"):
        phasor(time, tone(time, 1.0, frequency), frequency)


def test_unequal_lengths_fail():
    time = grid()
    with pytest.raises(DesignError, match="one value per time point"):
        phasor(time, tone(time, 1.0)[:-1], TONE)


def test_nan_in_record_fails():
    time = grid()
    record = tone(time, 1.0)
    record[5] = np.nan
    with pytest.raises(DesignError, match="not finite"):
        phasor(time, record, TONE)


# wrdata records

def test_record_is_read_by_name():
    time, columns = read_record(CASES / "model_mixer_record.txt", VECTORS, "a test")
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert sorted(columns) == sorted(VECTORS)
    assert list(columns["i(vsense)"]) == [0.0, 1e-3, 0.5e-3]


@pytest.mark.parametrize(
    "case, message",
    [
        ("model_mixer_record_garbled.txt", "cannot be read"),
        ("model_mixer_record_short_line.txt", "cannot be read"),
        ("model_mixer_record_nan.txt", "not finite"),
        ("model_mixer_record_missing_vector.txt", "does not hold the expected vectors"),
    ],
)
def test_bad_record_fails(case, message):
    with pytest.raises(DesignError, match=message):
        read_record(CASES / case, VECTORS, "a test")


def test_missing_record_fails(tmp_path):
    with pytest.raises(DesignError, match="ngspice wrote no absent.txt"):
        read_record(tmp_path / "absent.txt", VECTORS, "a test")


# the path bench's post-script

PATH_VDD = 1.0
PATH_LEVEL = 0.54
PATH_POWER = 88e-6
PORT_STEPS = 64
PORT_SETTLING = 300
PORT_PERIODS = 20
ZIN_LIMIT = 0.01
# series R-C, series R-L, and the L-match of the first sizing into a resistor
RC_LOAD = (30.0, 1 / (2 * math.pi * benches.TONE * 20.0))
RL_LOAD = (30.0, 25.0 / (2 * math.pi * benches.TONE))
MATCH = {"lin": 35e-9, "rlin": 3.17, "cin": 3e-12, "rload": 250.0}


def number(value):
    return f"{value:.15g}"


def port_deck(load, swapped=False, ac=False):
    """A 1 V tone through 50 ohm into a linear load, recorded like the path bench's port."""
    period = 1 / benches.TONE
    step = period / PORT_STEPS
    start = PORT_SETTLING * period + step / 2
    stop = start + PORT_PERIODS * period
    lines = ["* path port test", f"vsource source 0 sin(0 1 {number(benches.TONE)}) ac 1",
             f"rsource source port {number(benches.RSOURCE)}",
             "vsense lin port 0" if swapped else "vsense port lin 0", *load,
             f".tran {number(step)} {number(stop)} {number(start)} {number(step)}",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "option numdgt=12", "run",
             "linearize", "wrdata record.txt time v(port) i(vsense)"]
    if ac:
        lines += [f"ac lin 1 {number(benches.TONE)} {number(benches.TONE)}", "let zin = v(port) / i(vsense)",
                  "let zin_re = real(zin)", "let zin_im = imag(zin)", "print zin_re zin_im"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def port_impedance(load, folder, swapped=False, ac=False):
    printed = spice.run(port_deck(load, swapped, ac), folder, "a path port test")
    time, columns = read_record(folder / benches.PATH_RECORD, benches.PORT, "a path port test")
    measured = benches.port_impedance(time, columns)
    if not ac:
        return measured
    parts = dict(re.findall(r"(?m)^(zin_re|zin_im)\s*=\s*(\S+)", printed))
    return measured, complex(float(parts["zin_re"]), float(parts["zin_im"]))


def series_rc(resistance, capacitance):
    return ["rload lin mid " + number(resistance), "cload mid 0 " + number(capacitance)]


def series_rl(resistance, inductance):
    return ["rload lin mid " + number(resistance), "lload mid 0 " + number(inductance)]


def assert_impedance(measured, expected):
    assert abs(measured / expected - 1) < ZIN_LIMIT and np.sign(measured.imag) == np.sign(expected.imag), (
        f"Zin {measured:.3f} against {expected:.3f}")


OMEGA = 2 * math.pi * benches.TONE
PORT_CASES = {
    "rc": (series_rc(*RC_LOAD), complex(RC_LOAD[0], -1 / (OMEGA * RC_LOAD[1]))),
    "rl": (series_rl(*RL_LOAD), complex(RL_LOAD[0], OMEGA * RL_LOAD[1])),
}


@pytest.mark.parametrize("name", PORT_CASES)
def test_port_impedance_of_a_known_load(tmp_path, name):
    load, expected = PORT_CASES[name]
    assert_impedance(port_impedance(load, tmp_path), expected)


@pytest.mark.parametrize("name", PORT_CASES)
def test_swapped_current_sense_fails_the_check(tmp_path, name):
    load, expected = PORT_CASES[name]
    with pytest.raises(AssertionError, match="Zin"):
        assert_impedance(port_impedance(load, tmp_path, swapped=True), expected)


def test_port_impedance_against_ac(tmp_path):
    load = ["llin lin loss " + number(MATCH["lin"]), "rlin loss rf " + number(MATCH["rlin"]),
            "cin rf 0 " + number(MATCH["cin"]), "rload rf 0 " + number(MATCH["rload"])]
    measured, small_signal = port_impedance(load, tmp_path, ac=True)
    assert_impedance(measured, small_signal)


# synthetic records of the whole bench

def path_record(folder, gain_i=30.0, gain_q=25.0, z_in=complex(48.0, -6.0), span=None, drop=None):
    """A record of the path bench's vectors with known figures; span in samples, one IF period by default."""
    timing = benches.path_timing()
    samples = benches.IF_PERIODS * benches.STEPS if span is None else span
    time = timing["start"] + timing["step"] * np.arange(samples + 1)
    port = 0.01 * np.exp(1j * 0.3)
    available = benches.AMPLITUDE / 2

    def tone(amplitude, frequency=benches.TONE):
        return np.real(amplitude * np.exp(2j * np.pi * frequency * time))

    columns = {"v(port)": tone(port), "i(vsense)": tone(port / z_in)}
    for phase in range(4):
        columns[f"v(bb{phase})"] = PATH_LEVEL + phase * 1e-3 + tone(1e-3 * 1j ** phase, benches.OFFSET)
    for name, gain in (("i", gain_i), ("q", gain_q)):
        swing = available * 10 ** (gain / 20) / 2 * 1j ** (name == "q")
        plus, minus = benches.OUTPUTS[name]
        columns[plus] = PATH_LEVEL + tone(swing, benches.OFFSET)
        columns[minus] = PATH_LEVEL - tone(swing, benches.OFFSET)
    columns[benches.SUPPLY] = -PATH_POWER / PATH_VDD * (1 + 0.1 * np.cos(2 * np.pi * benches.LO * time))
    names = [name for name in benches.PATH_VECTORS if name != drop]
    data = np.column_stack([time, time, *(columns[name] for name in names)])
    header = " ".join(["time", "time", *names])
    np.savetxt(folder / benches.PATH_RECORD, data, fmt="%.15e", header=header, comments=" ")
    return folder


def post(folder, capsys, vdd=str(PATH_VDD)):
    status = benches.main(["path", str(folder), "--vdd", vdd])
    printed = capsys.readouterr()
    return status, printed.out, printed.err


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.mark.parametrize("gain_i, gain_q", [(30.0, 25.0), (25.0, 30.0)])
def test_unequal_gains_are_both_printed(tmp_path, capsys, gain_i, gain_q):
    status, out, err = post(path_record(tmp_path, gain_i, gain_q), capsys)
    assert status == 0, err
    found = figures(out)
    assert list(found) == ["s11_db", "zin_re_ohm", "zin_im_ohm", "gain_i_db", "gain_q_db", "tia_power_uw", "vcm_v"]
    assert found["gain_i_db"] == pytest.approx(gain_i, abs=1e-4)
    assert found["gain_q_db"] == pytest.approx(gain_q, abs=1e-4)
    reflection = (complex(48.0, -6.0) - 50) / (complex(48.0, -6.0) + 50)
    assert found["s11_db"] == pytest.approx(20 * math.log10(abs(reflection)), abs=1e-4)
    assert found["zin_re_ohm"] == pytest.approx(48.0, abs=1e-4)
    assert found["zin_im_ohm"] == pytest.approx(-6.0, abs=1e-4)
    assert found["tia_power_uw"] == pytest.approx(PATH_POWER * 1e6, rel=1e-5)
    assert found["vcm_v"] == pytest.approx(PATH_LEVEL + 1.5e-3, abs=1e-6)


@pytest.mark.parametrize("span, whole", [(benches.IF_PERIODS * benches.STEPS, True),
                                         (benches.IF_PERIODS * benches.STEPS + 2, False),
                                         (benches.IF_PERIODS * benches.STEPS // 2, False)])
def test_record_of_whole_if_periods(tmp_path, capsys, span, whole):
    status, out, err = post(path_record(tmp_path, span=span), capsys)
    if whole:
        assert status == 0 and len(figures(out)) == 7, err
    else:
        assert status != 0 and out == ""
        assert "not a whole number" in err


@pytest.mark.parametrize("make, message", [
    (lambda folder: folder, "ngspice wrote no record.txt"),
    (lambda folder: path_record(folder, drop=benches.SUPPLY), "does not hold the expected vectors"),
])
def test_missing_record_or_vector_fails(tmp_path, capsys, make, message):
    status, out, err = post(make(tmp_path), capsys)
    assert status != 0 and out == ""
    assert message in err


def test_garbled_record_fails(tmp_path, capsys):
    (tmp_path / benches.PATH_RECORD).write_text((CASES / "path_record_garbled.txt").read_text())
    status, out, err = post(tmp_path, capsys)
    assert status != 0 and out == ""
    assert "cannot be read" in err


@pytest.mark.parametrize("vdd", ["", "one volt", "-1.0"])
def test_supply_must_be_a_positive_number(tmp_path, capsys, vdd):
    status, out, err = post(path_record(tmp_path), capsys, vdd)
    assert status != 0 and out == ""
    assert "supply" in err


# the path bench's parameters

DESIGN = CASES / "design_sized.json"
DECK = Path(__file__).parent.parent / "benches" / "path.spice"


def parameters(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^\.param (\w+)=(\S+)$", text)}


def test_parameters_follow_the_design():
    sizes = design.load(DESIGN)
    found = parameters(benches.path_parameters(sizes))
    assert found["lin"] == pytest.approx(35e-9)
    assert found["rlin"] == pytest.approx(2 * math.pi * 433e6 * 35e-9 / 30)
    assert found["dc_block"] == pytest.approx(100e-12)
    assert found["current"] == pytest.approx(22e-6)
    assert (found["gate_low"], found["gate_high"]) == (0.1, 0.95)
    assert [found[f"code{bit}"] for bit in range(3)] == [1, 0, 1]
    assert found["stop"] - found["start"] == pytest.approx(1 / benches.OFFSET, rel=1e-12)


@pytest.mark.parametrize("code, bits", [(6, [0, 1, 1]), (3, [1, 1, 0])])
def test_parameters_code_bits(code, bits):
    sizes = design.load(DESIGN)
    sizes["tia"]["default_code"] = code
    found = parameters(benches.path_parameters(sizes))
    assert [found[f"code{bit}"] for bit in range(3)] == bits


def test_parameters_need_the_drive(tmp_path, capsys):
    status = benches.main(["parameters", str(CASES / "path_design_no_drive.json"), str(tmp_path / "path.param")])
    assert status != 0 and not (tmp_path / "path.param").exists()
    assert "has no [drive] table" in capsys.readouterr().err


def test_deck_uses_only_written_parameters():
    text = DECK.read_text() + BOARD.read_text()
    known = set(parameters(benches.path_parameters(design.load(DESIGN)))) | {"vdd"}
    braced = {word for expression in re.findall(r"\{([^}]*)\}", text) for word in re.findall(r"[a-z_]\w*", expression)}
    # node voltages v(...) aside, a behavioural source names parameters bare
    behavioural = {word for expression in re.findall(r"(?m)^b\w+ .*?v = (.*)$", text)
                   for word in re.findall(r"[a-z_]\w*", re.sub(r"v\([^)]*\)", "", expression))}
    assert {"gate_low", "gate_high"} <= behavioural
    assert braced and braced | behavioural <= known, sorted((braced | behavioural) - known)
    assert "$ROOT/build/design/path.param" in text
    assert "$ROOT/benches/path_board.spice" in DECK.read_text()


def test_gates_deck_takes_the_board_and_the_waves():
    text = GATES_DECK.read_text()
    for include in ("$ROOT/build/design/path_gates.param", "$ROOT/build/design/gate_waves.spice",
                    "$ROOT/benches/path_board.spice"):
        assert f".include {include}" in text
    # the gates come from the waves alone
    assert not re.search(r"(?m)^[bv]gate", text)


def test_gates_parameters_take_the_bias_run(tmp_path):
    lo_run, bias_run = gate_runs(tmp_path)
    benches.write_path_gates(DESIGN, tmp_path / "out", lo_run, bias_run)
    found = parameters((tmp_path / "out" / "path_gates.param").read_text())
    assert found["current"] == pytest.approx(17.52e-6)
    assert found["vboost"] == pytest.approx(1.559)
    assert set(found) == set(parameters(benches.path_parameters(design.load(DESIGN))))


def test_gate_waves_are_one_period_of_the_last_ones(tmp_path):
    lo_run, bias_run = gate_runs(tmp_path)
    benches.write_path_gates(DESIGN, tmp_path / "out", lo_run, bias_run)
    lines = (tmp_path / "out" / "gate_waves.spice").read_text().splitlines()
    sources = [line for line in lines if line.startswith("vgate")]
    assert [line.split()[1] for line in sources] == ["g0", "g1", "g2", "g3"]
    for line in sources:
        points = [float(value) for value in re.search(r"pwl\((.*)\) r=0$", line).group(1).split()]
        at, level = points[0::2], points[1::2]
        assert at[0] == 0 and at[-1] == pytest.approx(1 / benches.LO) and level[0] == level[-1]
        assert np.all(np.diff(at) > 0)
        # the record's early periods sit 0.1 V higher, and only the last ten count
        assert max(level) == pytest.approx(1.5, abs=0.01) and min(level) == pytest.approx(0.65, abs=0.01)


def test_gate_waves_need_a_whole_record_and_the_bias_figures(tmp_path):
    lo_run, bias_run = gate_runs(tmp_path)
    (bias_run / "post.log").write_text("tia_ua = 17.52\n")
    with pytest.raises(DesignError, match="printed no vboost_v"):
        benches.write_path_gates(DESIGN, tmp_path / "out", lo_run, bias_run)
    lo_run, bias_run = gate_runs(tmp_path / "short", periods=benches.LO_PERIODS - 1)
    with pytest.raises(DesignError, match="spans 19.0000 LO periods, not 20"):
        benches.write_path_gates(DESIGN, tmp_path / "out", lo_run, bias_run)


def gate_runs(folder, periods=benches.LO_PERIODS, stopped=False):
    """An lo run whose gates pulse between 0.65 and 1.5 V, 0.1 V higher in the first half, and a bias run.
    A stopped run holds lo2 low."""
    timing = benches.lo_timing(settling=benches.FRONT_END_LO_SETTLING)
    time = timing["start"] + timing["step"] * np.arange(periods * benches.LO_STEPS + 1)
    early = np.where(time < time[0] + 10 / benches.LO, 0.1, 0.0)
    columns = {}
    for gate in range(4):
        phase = np.mod(time * benches.LO - gate / 4, 1)
        columns[f"v(xrx.g{gate})"] = np.where(phase < 0.22, 1.5, 0.65) + early
        columns[f"v(xrx.lo{gate})"] = np.where(phase < 0.22, 1.0, 0.0) * (0.0 if stopped and gate == 2 else 1.0)
    lo_run, bias_run = folder / "lo", folder / "bias"
    lo_run.mkdir(parents=True)
    bias_run.mkdir()
    names = benches.FRONT_END_LO_VECTORS
    data = np.column_stack([time, time, *(columns[name] for name in names)])
    np.savetxt(lo_run / benches.LO_RECORD, data, fmt="%.15e", header=" ".join(["time", "time", *names]), comments=" ")
    (bias_run / "post.log").write_text("tia_ua = 17.52\nvboost_v = 1.559\n")
    return lo_run, bias_run


def test_gates_default_to_the_path_pulses(tmp_path):
    benches.write_path_gates(DESIGN, tmp_path)
    assert parameters((tmp_path / "path_gates.param").read_text()) == parameters(
        benches.path_parameters(design.load(DESIGN)))
    sources = [line for line in (tmp_path / "gate_waves.spice").read_text().splitlines() if line.startswith("vgate")]
    drive = design.load(DESIGN)["drive"]
    level = benches.baseband_level(design.read(DESIGN), DESIGN)
    for gate, line in enumerate(sources):
        points = [float(value) for value in re.search(r"pwl\((.*)\) r=0$", line).group(1).split()]
        at, value = np.array(points[0::2]), np.array(points[1::2])
        assert at[0] == 0 and np.all(np.diff(at) > 0) and at[-1] == pytest.approx(1 / benches.LO)
        # high for a quarter period from its own quarter, and the period's ends agree
        middle = (gate + 0.5) / (4 * benches.LO)
        assert np.interp(middle, at, value) == pytest.approx(level + drive["gate_high"])
        assert np.interp(middle + 0.5 / benches.LO, at, value, period=1 / benches.LO) == pytest.approx(
            level + drive["gate_low"])
        assert value[0] == value[-1]


def test_gates_need_an_lo_that_divides(tmp_path):
    lo_run, bias_run = gate_runs(tmp_path, stopped=True)
    with pytest.raises(DesignError, match="lo2 crosses VDD/2"):
        benches.write_path_gates(DESIGN, tmp_path / "out", lo_run, bias_run)


def test_gates_take_both_runs_or_neither(tmp_path):
    lo_run, _ = gate_runs(tmp_path)
    with pytest.raises(DesignError, match="together, or neither"):
        benches.write_path_gates(DESIGN, tmp_path / "out", lo_run)
