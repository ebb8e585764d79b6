import dataclasses
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from jerboa import DesignError, devices, model, pdk, spice
from jerboa.devices import DEVICES, FINGER, FINGERS, instance_line, number

CASES = Path(__file__).parent / "cases"
CORNERS = [corner.name for corner in devices.corners()]

# current per half in A, then nfet and pfet (W, L) in um
SIZINGS = {
    "first": (22e-6, (20, 0.5), (20, 0.5)),
    "short pfet": (15e-6, (20, 0.5), (20, 0.35)),
}
CP = 2e-12
RB = 20e6
FEEDBACK = (5e3, 10e3, 20e3)
# Gm RF of the gain null study, on the first sizing
LOOPS = (0.5, 1.2, 2.0, 3.0)
# a 5% error in Gm, made in the simulation by the instance multiplier of both devices
GM_STEP = 0.05
SENSITIVE = (1.2, 3.0)
# the mixer's baseband source impedance
SOURCE = 1.2e3
FREQUENCY = 1e6
# one point a decade, 1 kHz to 10 MHz
AC_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7)
NOISE_FREQUENCIES = (1e6, 5e6)
# blocks the DC path through the source resistor and is a short at the noise frequencies
BLOCKING = 1.0

# tables within about 2% in ID; the TIA formulas within 10%, the noise referral within 25%
CURRENT_LIMIT = 0.02
GAIN_LIMIT = 0.10
NOISE_LIMIT = 0.25


@dataclass(frozen=True)
class Half:
    sizing: str
    rf: float
    scale: float = 1.0
    driven: bool = False
    loop: float | None = None


def plan(table):
    """The halves of one corner's deck, each with its model figures and operating point."""
    halves = [Half(sizing, rf) for sizing in SIZINGS for rf in FEEDBACK]
    gm = figures(table, Half("first", FEEDBACK[0]))[0].gm
    halves += [Half("first", loop / gm, loop=loop) for loop in LOOPS]
    halves += [Half("first", loop / gm, scale, loop=loop) for loop in SENSITIVE
               for scale in (1 - GM_STEP, 1 + GM_STEP)]
    halves += [Half(sizing, rf, driven=True) for sizing in SIZINGS for rf in FEEDBACK]
    return [(half, *figures(table, half)) for half in halves]


def figures(table, half):
    current, nfet, pfet = SIZINGS[half.sizing]
    return model.tia_half(table, current, nfet, pfet, CP, half.rf, RB)


def geometry(width):
    """Finger count and junctions of a device of fingers of FINGER um, per um those of the table device."""
    fingers = width / FINGER
    if not (fingers >= 1 and abs(fingers - round(fingers)) < 1e-9):
        raise DesignError(f"a width of {width} um is not a whole number of {FINGER} um fingers")
    fingers = round(fingers)
    return fingers, {key: value * fingers / FINGERS for key, value in devices.junctions().items()}


def device_line(name, nodes, device, size, scale):
    width, length = size
    fingers, junctions = geometry(width)
    line = instance_line(name, nodes, device, length, width, fingers, junctions)
    return line if scale == 1 else f"{line} m={number(scale)}"


def transistors(index):
    return {"nfet": f"onoise.m.xn{index}.{DEVICES['nfet'].instance}",
            "pfet": f"onoise.m.xp{index}.{DEVICES['pfet'].instance}"}


def noise_vectors(index):
    """Output noise densities of one driven half: the total, each source and the transistors' parts."""
    vectors = ["onoise_spectrum", "inoise_spectrum", f"onoise_rs{index}", f"onoise_rf{index}", f"onoise_rb{index}"]
    for name in transistors(index).values():
        vectors += [name, f"{name}.id", f"{name}.1overf"]
    return vectors


def ac_vectors(index):
    return ["real(frequency)"] + [f"{part}(v({node}{index}))" for node in ("in", "out") for part in ("real", "imag")]


def deck(kit, corner, planned):
    lines = [f"* jerboa TIA halves at {corner.name}", kit.corner_library(corner.process), f".temp {corner.temp:g}"]
    for index, (half, _, point) in enumerate(planned):
        _, nfet, pfet = SIZINGS[half.sizing]
        lines += [f"vdd{index} vdd{index} 0 dc {number(corner.vdd)}",
                  f"vbp{index} bp{index} 0 dc {number(point['vbp'])}",
                  f"rb{index} bp{index} gp{index} {number(RB)}",
                  f"cp{index} in{index} gp{index} {number(CP)}",
                  f"rf{index} in{index} out{index} {number(half.rf)}",
                  device_line(f"xn{index}", (f"out{index}", f"in{index}", "0", "0"), DEVICES["nfet"], nfet, half.scale),
                  device_line(f"xp{index}", (f"out{index}", f"gp{index}", f"vdd{index}", f"vdd{index}"),
                              DEVICES["pfet"], pfet, half.scale)]
        if half.driven:
            lines += [f"rs{index} in{index} s{index} {number(SOURCE)}",
                      f"cs{index} s{index} t{index} {number(BLOCKING)}",
                      f"vth{index} t{index} 0 dc 0 ac 1"]
        else:
            lines.append(f"iin{index} 0 in{index} dc 0 ac 1")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "option numdgt=12", "op"]
    lines += [f"print v(in{index}) i(vdd{index}) >> op.txt" for index in range(len(planned))]
    lines.append(f"ac dec 1 {AC_FREQUENCIES[0]:g} {AC_FREQUENCIES[-1]:g}")
    lines += [f"wrdata ac{index}.txt {' '.join(ac_vectors(index))}" for index in range(len(planned))]
    lines.append("destroy all")
    low, high = NOISE_FREQUENCIES
    for index, (half, *_) in enumerate(planned):
        if half.driven:
            # each noise run makes the plots noise1 and noise2 afresh after destroy all
            lines += [f"noise v(out{index}) vth{index} lin 2 {low:g} {high:g} 1", "setplot noise1",
                      f"wrdata noise{index}.txt frequency {' '.join(noise_vectors(index))}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_ac(path, index, where):
    columns = devices.read_columns(path, ac_vectors(index), where)
    if not np.allclose(columns["real(frequency)"], AC_FREQUENCIES, rtol=1e-6, atol=0):
        raise DesignError(f"{path} for {where} is not at {AC_FREQUENCIES} Hz")
    vin = columns[f"real(v(in{index}))"] + 1j * columns[f"imag(v(in{index}))"]
    vout = columns[f"real(v(out{index}))"] + 1j * columns[f"imag(v(out{index}))"]
    return {"zin": vin, "gain": vout / vin}


def read_noise(path, index, where):
    """Output densities in V2/Hz at NOISE_FREQUENCIES, with the check that the listed sources make up the total."""
    columns = devices.read_columns(path, ["frequency", *noise_vectors(index)], where)
    if not np.allclose(columns["frequency"], NOISE_FREQUENCIES, rtol=1e-6, atol=0):
        raise DesignError(f"{path} for {where} is not at {NOISE_FREQUENCIES} Hz")
    power = {name: columns[name] ** 2 for name in noise_vectors(index)}
    parts = {"source": power[f"onoise_rs{index}"], "rf": power[f"onoise_rf{index}"], "rb": power[f"onoise_rb{index}"]}
    for device, name in transistors(index).items():
        parts[device] = power[name]
        parts[f"{device} thermal"] = power[f"{name}.id"]
        parts[f"{device} flicker"] = power[f"{name}.1overf"]
    listed = parts["source"] + parts["rf"] + parts["rb"] + parts["nfet"] + parts["pfet"]
    if not np.allclose(listed, power["onoise_spectrum"], rtol=1e-3, atol=0):
        raise DesignError(f"{path} for {where}: the listed sources do not make up the output noise")
    parts["total"] = power["onoise_spectrum"]
    # ngspice's input noise is the output noise over the gain from vth
    parts["transfer"] = columns["onoise_spectrum"] / columns["inoise_spectrum"]
    return parts


def simulate(kit, corner, folder):
    table = devices.load(corner.name)
    planned = plan(table)
    where = f"the TIA halves at {corner.name}"
    spice.run(deck(kit, corner, planned), folder, where)
    printed = devices.read_printed(folder / "op.txt", where)
    results = []
    for index, (half, tia, point) in enumerate(planned):
        try:
            found = {"vin": printed[f"v(in{index})"], "current": -printed[f"i(vdd{index})"]}
        except KeyError as missing:
            raise DesignError(f"{where} printed no {missing}") from None
        found.update(read_ac(folder / f"ac{index}.txt", index, where))
        if half.driven:
            found["noise"] = read_noise(folder / f"noise{index}.txt", index, where)
        results.append((half, tia, point, found))
    return {"corner": corner, "halves": results}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    kit = pdk.Kit()
    folder = tmp_path_factory.mktemp("tia")
    listed = devices.corners()
    with ThreadPoolExecutor(max_workers=len(listed)) as pool:
        found = list(pool.map(lambda corner: simulate(kit, corner, folder / corner.name), listed))
    return {entry["corner"].name: entry for entry in found}


def at(frequency):
    return AC_FREQUENCIES.index(frequency)


def select(entry, **wanted):
    return [row for row in entry["halves"] if all(getattr(row[0], key) == value for key, value in wanted.items())]


def thermal(corner):
    return 4 * model.BOLTZMANN * (corner.temp + model.ZERO_CELSIUS)


def noise_figures(corner, tia, found):
    """Output noise of one driven half without the source's own, model against simulation, per frequency.

    Each part is referred to the output through the simulated gain from vth. The drain noise factors are
    the simulated thermal parts over 4kT gm referred the same way.
    """
    noise = found["noise"]
    kt4 = thermal(corner)
    loop = tia.gm * tia.rf - 1
    rows = []
    for slot, frequency in enumerate(NOISE_FREQUENCIES):
        transfer = noise["transfer"][slot] ** 2
        drain = kt4 * ((tia.rf + SOURCE) / loop) ** 2 * transfer
        filtered = 1 / abs(1 + 1j * 2 * math.pi * frequency * tia.rb * (tia.cp + tia.cgg_p)) ** 2
        simulated = sum(noise[name][slot] for name in ("nfet", "pfet", "rf", "rb"))
        rows.append({
            "frequency": frequency,
            "model": tia.referred_noise(SOURCE, kt4, frequency) * transfer,
            "simulation": simulated,
            "gamma": (noise["nfet thermal"][slot] + noise["pfet thermal"][slot]) / (drain * (tia.gmn + tia.gmp)),
            "gamma nfet": noise["nfet thermal"][slot] / (drain * tia.gmn),
            "gamma pfet": noise["pfet thermal"][slot] / (drain * tia.gmp),
            "flicker": (noise["nfet flicker"][slot] + noise["pfet flicker"][slot]) / simulated,
            "rf": (noise["rf"][slot], kt4 / tia.rf * (tia.rf * (tia.gm * SOURCE + 1) / loop) ** 2 * transfer),
            "rb": (noise["rb"][slot], tia.rb * filtered * tia.gmp ** 2 * drain),
            "transfer": (noise["transfer"][slot], abs(tia.gain) * tia.r_bb / (tia.r_bb + SOURCE)),
        })
    return rows


# operating point

@pytest.mark.parametrize("corner", CORNERS)
def test_operating_point_against_the_tables(simulated, corner):
    # At the skewed corners the kit scales its threshold shift with the total width, so these 20 um
    # devices carry 0.5 to 2% more or less current per um than the 10 um device of the tables.
    for half, tia, point, found in select(simulated[corner], scale=1.0):
        where = f"{half} at {corner}"
        assert found["current"] == pytest.approx(point["current"], rel=CURRENT_LIMIT, abs=0), where
        # the nfet's Vgs moves by the current error over gm / ID, about 1 mV per 2%
        assert found["vin"] == pytest.approx(point["vin"], abs=0.003), where


# input resistance and gain at 1 MHz

@pytest.mark.parametrize("corner", CORNERS)
def test_input_resistance_and_gain_against_the_model(simulated, corner):
    rows = [row for row in select(simulated[corner], scale=1.0, driven=False, loop=None)]
    assert len(rows) == len(SIZINGS) * len(FEEDBACK)
    for half, tia, point, found in rows:
        where = f"{half} at {corner}"
        zin, gain = found["zin"][at(FREQUENCY)], found["gain"][at(FREQUENCY)]
        assert zin.real == pytest.approx(tia.r_bb, rel=GAIN_LIMIT, abs=0), where
        assert gain.real == pytest.approx(tia.gain, rel=GAIN_LIMIT, abs=0), where
        assert abs(gain.imag) < 0.02 * abs(gain), where


@pytest.mark.parametrize("corner", CORNERS)
def test_cp_rb_corner_lies_far_below_the_band(simulated, corner):
    for half, tia, point, found in select(simulated[corner], scale=1.0, driven=False, loop=None):
        where = f"{half} at {corner}"
        gain = np.abs(found["gain"])
        corner_frequency = 1 / (2 * math.pi * RB * (CP + tia.cgg_p))
        assert 1e3 < corner_frequency < 1e4, where
        # flat within 1% from 100 kHz to 10 MHz, and lower at 1 kHz, where the pfet gate falls behind
        for frequency in (1e5, 1e7):
            assert gain[at(frequency)] == pytest.approx(gain[at(FREQUENCY)], rel=0.01, abs=0), (where, frequency)
        assert gain[at(1e3)] < 0.95 * gain[at(FREQUENCY)], where


# design review, finding 7: the gain null near Gm RF = 1

@pytest.mark.parametrize("corner", CORNERS)
def test_finding_7_gain_changes_sign_between_half_and_twice_one_over_gm(simulated, corner):
    rows = {half.loop: (tia, found) for half, tia, point, found in select(simulated[corner], scale=1.0)
            if half.loop is not None}
    for loop, sign in ((0.5, 1), (2.0, -1)):
        tia, found = rows[loop]
        gain = found["gain"][at(FREQUENCY)].real
        assert math.copysign(1, tia.gain) == sign, (corner, loop, tia.gain)
        assert math.copysign(1, gain) == sign, (corner, loop, gain)
        assert gain == pytest.approx(tia.gain, rel=GAIN_LIMIT, abs=0), (corner, loop)
    # well away from the null the model holds again
    tia, found = rows[3.0]
    assert found["gain"][at(FREQUENCY)].real == pytest.approx(tia.gain, rel=GAIN_LIMIT, abs=0), corner


def gain_change_db(tia, factor):
    moved = dataclasses.replace(tia, gmn=tia.gmn * factor, gmp=tia.gmp * factor)
    return 20 * math.log10(abs(moved.gain / tia.gain))


@pytest.mark.parametrize("corner", CORNERS)
def test_finding_7_five_percent_of_gm_moves_the_gain_under_1_db_at_gm_rf_3(simulated, corner):
    rows = {half.loop: (tia, found) for half, tia, point, found in select(simulated[corner], scale=1.0)
            if half.loop is not None}
    for factor in (1 - GM_STEP, 1 + GM_STEP):
        assert abs(gain_change_db(rows[3.0][0], factor)) < 1.0, (corner, factor)
        assert abs(gain_change_db(rows[1.2][0], factor)) > 2.0, (corner, factor)
    # the same in simulation, with both devices 5% wider at the same bias
    for loop, low, high in ((3.0, 0, 1.0), (1.2, 2.0, math.inf)):
        nominal = abs(rows[loop][1]["gain"][at(FREQUENCY)])
        for half, tia, point, found in select(simulated[corner], loop=loop):
            if half.scale != 1.0:
                change = 20 * math.log10(abs(found["gain"][at(FREQUENCY)]) / nominal)
                assert low < abs(change) < high, (corner, loop, half.scale, change)


# noise referral

def noise_rows(entry):
    rows = select(entry, driven=True)
    assert len(rows) == len(SIZINGS) * len(FEEDBACK)
    return [(half, figures) for half, tia, point, found in rows
            for figures in noise_figures(entry["corner"], tia, found)]


@pytest.mark.parametrize("corner", CORNERS)
def test_noise_referral_against_the_model(simulated, corner):
    for half, figures in noise_rows(simulated[corner]):
        where = f"{half} at {corner}, {figures['frequency']:g} Hz"
        assert figures["simulation"] == pytest.approx(figures["model"], rel=NOISE_LIMIT, abs=0), where


@pytest.mark.parametrize("corner", CORNERS)
def test_noise_referral_parts_and_one_drain_factor_per_sizing(simulated, corner):
    rows = noise_rows(simulated[corner])
    for half, figures in rows:
        where = f"{half} at {corner}, {figures['frequency']:g} Hz"
        for name in ("rf", "rb", "transfer"):
            found, predicted = figures[name]
            assert found == pytest.approx(predicted, rel=0.05, abs=0), (where, name)
    # one drain noise factor per sizing, whatever RF and the frequency, shows the drain referral right
    for sizing in SIZINGS:
        factors = [figures["gamma"] for half, figures in rows if half.sizing == sizing]
        assert max(factors) < 1.02 * min(factors), (corner, sizing, factors)
        assert min(factors) > 1.4 * 2 / 3, (corner, sizing, factors)


@pytest.mark.parametrize("corner", CORNERS)
def test_flicker_noise_is_under_a_fifth_at_1_mhz(simulated, corner):
    for half, figures in noise_rows(simulated[corner]):
        limit = 0.2 if figures["frequency"] == FREQUENCY else 0.05
        assert figures["flicker"] < limit, (half, corner, figures["frequency"], figures["flicker"])


# deck and readers

def test_width_must_be_whole_fingers():
    assert geometry(20)[0] == 4
    assert geometry(15)[1]["ad"] == pytest.approx(devices.junctions()["ad"] * 1.5)
    for width in (12.5, 4.9, 0, -5):
        with pytest.raises(DesignError, match="whole number"):
            geometry(width)


@pytest.mark.parametrize(("case", "message"), [
    ("model_tia_noise_garbled.txt", "cannot be read"),
    ("model_tia_noise_missing.txt", "expected vectors"),
    ("model_tia_noise_short.txt", "do not make up"),
    ("model_tia_noise_frequency.txt", "is not at"),
])
def test_noise_reader_refuses(case, message):
    with pytest.raises(DesignError, match=message):
        read_noise(CASES / case, 0, "a test")


def test_noise_reader_reads_a_whole_record():
    parts = read_noise(CASES / "model_tia_noise_whole.txt", 0, "a test")
    assert parts["rf"][0] == pytest.approx(4e-16, rel=1e-9, abs=0)
    assert parts["transfer"][1] == pytest.approx(2.0, rel=1e-9, abs=0)


def test_ac_reader_reads_a_record_and_refuses_other_frequencies():
    parts = read_ac(CASES / "model_tia_ac_whole.txt", 0, "a test")
    assert parts["zin"][3] == pytest.approx(1600 - 2j, rel=1e-9, abs=0)
    assert parts["gain"][3] == pytest.approx((-3200 + 4j) / (1600 - 2j), rel=1e-9, abs=0)
    with pytest.raises(DesignError, match="is not at"):
        read_ac(CASES / "model_tia_ac_frequency.txt", 0, "a test")


def test_referral_refuses_a_half_without_gain(simulated):
    tia = select(simulated["tt"], loop=0.5)[0][1]
    with pytest.raises(DesignError, match="without gain"):
        tia.referred_noise(SOURCE, thermal(simulated["tt"]["corner"]), FREQUENCY)
