import cmath
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from jerboa import benches, spice
from jerboa.benches import IF_PERIODS, LO, OFFSET, TONE
from jerboa.model import HIGHEST_HARMONIC, FrontEnd, gamma, parallel, rin_limit

STEPS = 32
# R_BB Cbb is 18.75 ns, about eight LO periods. After 100 periods two successive IF periods
# agree to a part in a million.
SETTLING = 100
EDGE = 1e-12

RSW = 55.0
R_BB = 1250.0
C_BB = 15e-12
RSOURCE = 50.0
CIN = 3e-12
LIN = 35e-9
Q_LIN = 30
MANY = 401

MAGNITUDE = 0.05
# the closed form's harmonic gains carry its error at the fundamental, about 10% at this Cbb
HARMONIC_LIMIT = 0.2
DEGREES = 5.0
VECTORS = ["v(port)", "i(vsense)", "v(bb0)", "v(bb2)"]


def lin_loss(lin):
    return 2 * math.pi * LO * lin / Q_LIN


@dataclass(frozen=True)
class Bench:
    r_bb: float = R_BB
    current: bool = False
    lin: float = 0.0
    cin: float = 0.0
    # a source tone at an LO harmonic that folds onto the IF, and the finer step it needs
    harmonic: int = 1
    steps: int = STEPS

    @property
    def tone(self):
        if self.harmonic == 1:
            return TONE
        # kM - 1 harmonics fold from below their carrier, kM + 1 from above
        sign = -1 if self.harmonic % 4 == 3 else 1
        return self.harmonic * LO + sign * OFFSET

    def front_end(self, highest):
        return FrontEnd(LO, RSW, self.r_bb, C_BB, self.cin, self.lin, rlin=lin_loss(self.lin), rsource=RSOURCE,
                        highest=highest)


CASES = {
    "current": Bench(current=True),
    "current_600": Bench(r_bb=600.0, current=True),
    "voltage": Bench(),
    "match": Bench(lin=LIN, cin=CIN),
    "match_long": Bench(lin=60e-9, cin=CIN),
    "match_short": Bench(lin=15e-9, cin=CIN),
    "match_third": Bench(lin=LIN, cin=CIN, harmonic=3, steps=256),
    "match_fifth": Bench(lin=LIN, cin=CIN, harmonic=5, steps=256),
    "match_seventh": Bench(lin=LIN, cin=CIN, harmonic=7, steps=256),
}
HARMONICS = {"match_third": 3, "match_fifth": 5, "match_seventh": 7}


def number(value):
    return f"{value:.15g}"


def deck(bench):
    period = 1 / LO
    step = period / bench.steps
    lines = [f"* model_mixer bench: {bench}"]
    if bench.current:
        # the switches and R_BB give the rf node its DC path
        lines.append(f"iin 0 port sin(0 1m {number(TONE)})")
        lines.append("vsense port rf 0")
    else:
        lines += [f"vin source 0 sin(0 1 {number(bench.tone)})", f"rsource source port {number(RSOURCE)}"]
        if bench.lin:
            lines += ["vsense port lin 0", f"llin lin loss {number(bench.lin)}",
                      f"rlin loss rf {number(lin_loss(bench.lin))}"]
        else:
            lines.append("vsense port rf 0")
    if bench.cin:
        lines.append(f"cin rf 0 {number(bench.cin)}")
    for phase in range(4):
        lines += [f"s{phase} rf bb{phase} lo{phase} 0 switch",
                  f"vlo{phase} lo{phase} 0 pulse(0 1 {number(phase * period / 4)} {number(EDGE)} {number(EDGE)} "
                  f"{number(period / 4 - EDGE)} {number(period)})",
                  f"rbb{phase} bb{phase} 0 {number(bench.r_bb)}", f"cbb{phase} bb{phase} 0 {number(C_BB)}"]
    # Samples fall half a step off the switching instants, where the rf node steps.
    start = SETTLING * period + step / 2
    stop = start + IF_PERIODS * period
    lines += [f".model switch sw vt=0.5 vh=0 ron={number(RSW)} roff=1e9",
              f".tran {number(step)} {number(stop)} {number(start)} {number(step)}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run", "linearize",
              "wrdata record.txt time " + " ".join(VECTORS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Measured:
    z_in: complex
    differential: float


def measure(time, columns, tone):
    z_in = benches.phasor(time, columns["v(port)"], tone) / benches.phasor(time, columns["i(vsense)"], tone)
    differential = abs(benches.phasor(time, columns["v(bb0)"] - columns["v(bb2)"], OFFSET))
    return Measured(z_in, differential)


def simulate(name, folder):
    where = f"the model_mixer {name} bench"
    spice.run(deck(CASES[name]), folder, where)
    return measure(*benches.read_record(folder / "record.txt", VECTORS, where), CASES[name].tone)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    root = tmp_path_factory.mktemp("model_mixer")
    with ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        found = pool.map(lambda name: simulate(name, root / name), CASES)
        return dict(zip(CASES, found))


def errors(model, simulated):
    """Magnitude error as a fraction and phase error in degrees, model against simulation."""
    return abs(model) / abs(simulated) - 1, math.degrees(cmath.phase(model / simulated))


def assert_close(model, simulated, what):
    magnitude, degrees = errors(model, simulated)
    assert abs(magnitude) < MAGNITUDE and abs(degrees) < DEGREES, (
        f"{what}: model {model:.2f} against simulation {simulated:.2f}, "
        f"{100 * magnitude:+.2f}% and {degrees:+.2f} degrees")


# current drive

@pytest.mark.parametrize("name", ["current", "current_600"])
def test_current_drive_sees_the_baseband_without_reradiation(measured, name):
    bench = CASES[name]
    simulated = measured[name].z_in
    assert_close(bench.front_end(highest=0).z_mixer(TONE), simulated, f"{name} z_mixer")
    limit = rin_limit(RSW, bench.r_bb)
    assert abs(limit / abs(simulated) - 1) < MAGNITUDE, f"{name}: Rin limit {limit:.1f} against {simulated:.1f}"


# voltage drive through the source resistance

def test_voltage_drive_needs_the_harmonic_reradiation(measured):
    simulated = measured["voltage"].z_in
    assert_close(CASES["voltage"].front_end(MANY).z_in(TONE), simulated, "voltage drive, many harmonics")
    assert errors(CASES["voltage"].front_end(0).z_in(TONE), simulated)[0] > 4 * MAGNITUDE


# the L-match of the first sizing

# Cbb is 24 ohm at the tone. The closed form keeps Z_BB at the IF only, so it misses the four
# caps that the switches show the rf node; at Cbb = 150 pF it agrees within 1%. The solved
# network below keeps them.
CBB_AT_RF = "Cbb at the tone reaches the rf node through the switches, and the closed form leaves it out"
TRUNCATED = "seven harmonics leave out about a quarter of the re-radiation loss"


@pytest.mark.parametrize("highest", [
    pytest.param(HIGHEST_HARMONIC, marks=pytest.mark.xfail(strict=True, reason=f"{TRUNCATED}; {CBB_AT_RF}")),
    pytest.param(MANY, marks=pytest.mark.xfail(strict=True, reason=CBB_AT_RF)),
])
def test_match_input_impedance(measured, highest):
    simulated = measured["match"].z_in
    assert_close(CASES["match"].front_end(highest).z_in(TONE), simulated, f"L-match z_in, highest {highest}")


@pytest.mark.parametrize("highest", [
    pytest.param(HIGHEST_HARMONIC, marks=pytest.mark.xfail(strict=True, reason=f"{TRUNCATED}; {CBB_AT_RF}")),
    pytest.param(MANY, marks=pytest.mark.xfail(strict=True, reason=CBB_AT_RF)),
])
def test_match_reflection(measured, highest):
    # A 5% error of a matched Zin moves S11 by 0.025.
    simulated = measured["match"].z_in
    reflection = (simulated - RSOURCE) / (simulated + RSOURCE)
    front_end = CASES["match"].front_end(highest)
    assert abs(front_end.s11(TONE) - reflection) < MAGNITUDE / 2, (
        f"S11 {front_end.s11_db(TONE):.2f} dB against {20 * math.log10(abs(reflection)):.2f} dB")


@pytest.mark.parametrize("highest", [
    pytest.param(HIGHEST_HARMONIC, marks=pytest.mark.xfail(strict=True, reason=TRUNCATED)),
    MANY,
])
def test_match_baseband_gain(measured, highest):
    # the differential amplitude over half the source's open-circuit amplitude of 1 V
    simulated = measured["match"].differential / 0.5
    model = CASES["match"].front_end(highest).baseband_gain(TONE)
    assert abs(model / simulated - 1) < MAGNITUDE, f"gain {model:.3f} against {simulated:.3f}"


@pytest.mark.parametrize("name, sign", [("match_long", 1), ("match_short", -1)])
@pytest.mark.parametrize("highest", [HIGHEST_HARMONIC, MANY])
def test_reactance_sign(measured, name, sign, highest):
    simulated = measured[name].z_in
    model = CASES[name].front_end(highest).z_in(TONE)
    assert sign * simulated.imag > 20 and sign * model.imag > 20, f"{name}: model {model:.1f}, simulation {simulated:.1f}"


# a wrong conversion factor must show

def test_unit_conversion_factor_misses(measured):
    front_end = CASES["voltage"].front_end(MANY)
    wrong = front_end.rsw + parallel(front_end.z_bb(TONE), front_end.z_sh())
    assert gamma() == pytest.approx(2 / math.pi ** 2)
    assert errors(wrong, measured["voltage"].z_in)[0] > 4 * MAGNITUDE


# the switched network solved over its harmonics keeps the ripple of Cbb

SOLVED = 0.01


@pytest.mark.parametrize("name", ["voltage", "match", "match_long", "match_short"])
def test_solved_network_against_the_transient(measured, name):
    solution = CASES[name].front_end(HIGHEST_HARMONIC).solved(TONE)
    simulated = measured[name]
    magnitude, degrees = errors(solution.z_in, simulated.z_in)
    assert abs(magnitude) < SOLVED and abs(degrees) < 1, (
        f"{name}: solved {solution.z_in:.2f} against {simulated.z_in:.2f}")
    gain = simulated.differential / 0.5
    assert solution.baseband_gain == pytest.approx(gain, rel=SOLVED), f"{name}: gain"


# harmonic folding, which the noise factor weighs

@pytest.mark.parametrize("name", HARMONICS)
def test_harmonic_folding_of_the_solved_network(measured, name):
    # a source tone at the harmonic reaches the I output as the noise of the source there does
    simulated = measured[name].differential / 0.5
    solution = CASES["match"].front_end(HIGHEST_HARMONIC).solved(TONE)
    assert solution.harmonic_gain[HARMONICS[name]] == pytest.approx(simulated, rel=SOLVED), name


@pytest.mark.parametrize("name", HARMONICS)
def test_harmonic_folding_of_the_closed_form(measured, name):
    simulated = measured[name].differential / 0.5
    model = CASES["match"].front_end(HIGHEST_HARMONIC).harmonic_gain(TONE, HARMONICS[name])
    assert model == pytest.approx(simulated, rel=HARMONIC_LIMIT), name
