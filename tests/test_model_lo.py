import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from jerboa import DesignError, devices, model, pdk, spice
from jerboa.devices import DEVICES
from jerboa.model import Inverter

CASES = Path(__file__).parent / "cases"

LO = 433e6
PERIOD = 1 / LO
TRANSITION = model.INPUT_TRANSITION
# first input edge, after the operating point
START = 0.1e-9
STEP = 1e-12
VDD = 1.0

# one phase as the plan draws it
CC = 1e-12
CG = 200e-15
RB = 200e3
VB = 0.5
SOURCE = 0.55
SWITCH = (40.0, 0.15)
# the switch gate's Cgg with the gate at the middle of its swing, which is the source's level
SWITCH_BIAS = {"vgs": 0.0, "vds": 0.0, "vsb": SOURCE}
DRIVER = Inverter((4.0, 0.15), (8.0, 0.35))
STRONG = Inverter((8.0, 0.15), (24.0, 0.35))
SETTLE_PERIODS = 2
POWER_PERIODS = 4

MINIMUM = Inverter((0.42, 0.15), (0.42, 0.35))
UNIT = Inverter((1.0, 0.15), (2.0, 0.35))
CHAINS = {
    "minimum": ((MINIMUM,) * 4, 2e-15),
    "taper": (tuple(UNIT.scaled(3 ** stage) for stage in range(4)), 200e-15),
}
DELAY_CORNERS = ("tt", "ss_cold", "ff_hot")
COPIES = 40
SEEDS = {"minimum": 1, "taper": 2}

POWER_LIMIT = 0.05
SWITCH_GATE_LIMIT = 0.15
DELAY_LIMIT = 0.25
SIGMA_LIMIT = 0.35

NARROW = ("the tables hold 5 um fingers; the kit's narrow bins give a 0.42 um nfet about 25% less current "
          "at tt and more at ss_cold, so the model's minimum chain is about 30% fast there")


# benches

def fet(name, nodes, device, width, length):
    """A kit device with the table device's junctions per um of width."""
    fingers = max(1, round(width / devices.FINGER))
    geometry = {key: value * width / devices.WIDTH for key, value in devices.junctions().items()}
    return devices.instance_line(name, nodes, DEVICES[device], length, width, fingers, geometry)


def inverter(name, source, drain, supply, stage):
    return [fet(f"x{name}n", (drain, source, "0", "0"), "nfet", *stage.nfet),
            fet(f"x{name}p", (drain, source, supply, supply), "pfet", *stage.pfet)]


def chain(prefix, stages, load):
    """Lines of a chain from node in, and its nodes from the first stage's output on."""
    lines, node, nodes = [], "in", []
    for index, stage in enumerate(stages):
        output = f"{prefix}{index + 1}"
        lines += inverter(output, node, output, "vdd", stage)
        node = output
        nodes.append(output)
    lines.append(f"c{prefix}load {node} 0 {load:.6g}")
    return lines, nodes


def deck(name, **fields):
    drive = {"vdd": f"{VDD:g}", "start": f"{START:.6g}", "transition": f"{TRANSITION:.6g}",
             "width": f"{PERIOD / 2 - TRANSITION:.6g}", "period": f"{PERIOD:.6g}", "step": f"{STEP:.6g}"}
    return (CASES / name).read_text().format(**drive, **fields)


def switch_gate(tables):
    return tables.lookup("nfet", "cgg", SWITCH[1], **SWITCH_BIAS) * SWITCH[0]


def power_deck(kit, tables):
    drivers = []
    for name, stage, loads in (("small", DRIVER, ("free", "ideal", "switch")), ("strong", STRONG, ("free", "ideal"))):
        for load in loads:
            node = f"{name}_{load}"
            drivers += [f"v{node} supply_{node} 0 {VDD:g}", *inverter(node, "in", f"out_{node}", f"supply_{node}", stage)]
    half = {"ideal": VDD * CC / (CC + CG) / 2, "switch": VDD * CC / (CC + switch_gate(tables)) / 2}
    initial = " ".join(f"v(gate_{node})={VB + half[load]:.6g}"
                       for node, load in (("small_ideal", "ideal"), ("small_switch", "switch"), ("strong_ideal", "ideal")))
    supplies = ["small_free", "small_ideal", "small_switch", "strong_free", "strong_ideal"]
    return deck("model_lo_power.spice", library=kit.corner_library("tt"), temp="27", vb=f"{VB:g}",
                source=f"{SOURCE:g}", cc=f"{CC:g}", cg=f"{CG:g}", rb=f"{RB:g}", drivers="\n".join(drivers),
                switch=fet("xswitch", ("source", "gate_small_switch", "source", "0"), "nfet", *SWITCH),
                initial=initial, stop=f"{(SETTLE_PERIODS + POWER_PERIODS) * PERIOD:.6g}",
                vectors=" ".join(f"v{name}#branch" for name in supplies)), [f"v{name}#branch" for name in supplies]


def chain_deck(kit, corner, names):
    lines, vectors = [], ["v(in)"]
    for name in names:
        more, nodes = chain(f"{name}_", *CHAINS[name])
        lines += more
        vectors += [f"v({node})" for node in nodes]
    return deck("model_lo_chain.spice", library=kit.corner_library(corner.process), temp=f"{corner.temp:g}",
                chains="\n".join(lines), stop=f"{PERIOD:.6g}", vectors=" ".join(vectors)), vectors


def monte_carlo_deck(kit, name):
    lines, vectors = [], ["v(in)"]
    for copy in range(COPIES):
        more, nodes = chain(f"c{copy}_", *CHAINS[name])
        lines += more
        vectors += [f"v({node})" for node in nodes]
    return deck("model_lo_monte_carlo.spice", library=kit.corner_library("tt", mismatch=True), seed=SEEDS[name],
                temp="27", chains="\n".join(lines), stop=f"{PERIOD:.6g}", vectors=" ".join(vectors)), vectors


# reading the runs

def read(path, vectors, where):
    columns = devices.read_columns(path, vectors, where)
    time = np.loadtxt(path, skiprows=1, ndmin=2)[:, 0]
    return time, columns


def crossing(time, wave, rising, after, level=VDD / 2):
    """The first time after after that wave crosses level in that direction, interpolated."""
    if rising:
        found = (wave[:-1] < level) & (wave[1:] >= level)
    else:
        found = (wave[:-1] > level) & (wave[1:] <= level)
    found &= time[:-1] >= after
    hits = np.flatnonzero(found)
    if not hits.size:
        raise DesignError(f"the wave never {'rises' if rising else 'falls'} through {level:g} V after {after:.4g} s")
    at = hits[0]
    return time[at] + (level - wave[at]) * (time[at + 1] - time[at]) / (wave[at + 1] - wave[at])


def input_edges(time, columns):
    rise = crossing(time, columns["v(in)"], True, 0.0)
    return {"rise": rise, "fall": crossing(time, columns["v(in)"], False, rise)}


def delays(time, columns, nodes, edges):
    """Delay from the input's edge to each node's, by the chain's output edge; the stage count is even."""
    return {edge: crossing(time, columns[f"v({nodes[-1]})"], edge == "rise", edges[edge]) - edges[edge]
            for edge in model.EDGES}


def mean_power(time, current, first, last):
    grid = np.linspace(first, last, 40001)
    return -np.trapezoid(np.interp(grid, time, current), grid) / (last - first) * VDD


# runs, all at once, one thread each

@pytest.fixture(scope="module")
def kit():
    return pdk.Kit()


@pytest.fixture(scope="module")
def tables():
    return {name: devices.load(name) for name in DELAY_CORNERS}


@pytest.fixture(scope="module")
def runs(kit, tables, tmp_path_factory):
    corners = {corner.name: corner for corner in devices.corners()}
    jobs = {"power": power_deck(kit, tables["tt"])}
    for name in DELAY_CORNERS:
        jobs[f"chain-{name}"] = chain_deck(kit, corners[name], CHAINS)
    for name in CHAINS:
        jobs[f"monte-carlo-{name}"] = monte_carlo_deck(kit, name)
    root = tmp_path_factory.mktemp("lo")

    def run(key):
        text, vectors = jobs[key]
        spice.run(text, root / key, f"the LO bench {key}")
        result = "power.txt" if key == "power" else "chain.txt"
        return key, read(root / key / result, vectors, f"the LO bench {key}")

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        return dict(pool.map(run, jobs))


@pytest.fixture(scope="module")
def power(runs):
    time, columns = runs["power"]
    first, last = SETTLE_PERIODS * PERIOD, (SETTLE_PERIODS + POWER_PERIODS) * PERIOD
    return {name[1:].split("#")[0]: mean_power(time, current, first, last) for name, current in columns.items()}


# power

def test_switching_power_of_cc_and_an_ideal_gate(power):
    measured = power["small_ideal"] - power["small_free"]
    assert model.switching_power(model.series(CC, CG), VDD, LO) == pytest.approx(measured, rel=POWER_LIMIT)


@pytest.mark.xfail(strict=True, reason="a driver this strong kicks its loaded output about 0.1 V past each rail "
                   "through its gate-drain capacitance and moves 188 fC a period through Cc against C V = 167 fC; "
                   "switching_power leaves the driver's share out and reads 6% low")
def test_switching_power_behind_a_strong_driver(power):
    measured = power["strong_ideal"] - power["strong_free"]
    assert model.switching_power(model.series(CC, CG), VDD, LO) == pytest.approx(measured, rel=POWER_LIMIT)


def test_lo_power_of_four_phases_with_their_bias_resistors(power):
    # the bench's drive is a 50% square wave, where the plan's phases are high for a quarter
    measured = power["small_ideal"] - power["small_free"]
    predicted = model.lo_power(CC, CG, 0.0, VDD, LO, phases=4, rb=RB, duty=0.5)
    assert predicted == pytest.approx(4 * measured, rel=POWER_LIMIT)


def test_lo_power_into_a_switch_gate(power, tables):
    measured = power["small_switch"] - power["small_free"]
    predicted = model.lo_power(CC, switch_gate(tables["tt"]), 0.0, VDD, LO, phases=4, rb=RB, duty=0.5) / 4
    assert predicted == pytest.approx(measured, rel=SWITCH_GATE_LIMIT)


def test_bias_power_of_a_square_wave():
    assert model.bias_power(1.0, 250e3, 0.5) == pytest.approx(1e-6)
    assert model.bias_power(1.0, 250e3, 0.25) == pytest.approx(0.75e-6)
    assert model.bias_power(1.0, 250e3, 0.75) == pytest.approx(model.bias_power(1.0, 250e3, 0.25))
    assert model.bias_power(1.0, math.inf, 0.5) == 0.0
    for duty in (0.0, 1.0, -0.1, 1.1):
        with pytest.raises(DesignError, match="between 0 and 1"):
            model.bias_power(1.0, 250e3, duty)
    assert model.bias_power(1.0, 250e3, 1e-9) > 0
    with pytest.raises(DesignError, match="rb must be positive"):
        model.bias_power(1.0, 0.0, 0.5)


def test_lo_power_refuses_garbled_values():
    base = model.lo_power(CC, CG, 0.0, VDD, LO)
    assert base == pytest.approx(4 * model.switching_power(model.series(CC, CG), VDD, LO))
    assert model.lo_power(CC, CG, 0.0, VDD, LO, rb=RB) > base
    for arguments, message in ((dict(rb="200k"), "rb must be a number"), (dict(duty="half"), "duty must be a number"),
                               (dict(phases=1), "at least 2 phases"), (dict(rb=-RB), "rb must be positive")):
        with pytest.raises(DesignError, match=message):
            model.lo_power(CC, CG, 0.0, VDD, LO, **arguments)
    with pytest.raises(DesignError, match="driver capacitance must not be negative"):
        model.lo_power(CC, CG, -1e-15, VDD, LO)
    with pytest.raises(DesignError, match="capacitance must be positive"):
        model.series(CC, 0.0)
    with pytest.raises(DesignError, match="swing must be finite"):
        model.switching_power(CG, math.nan, LO)


# delay

DELAY_CASES = [pytest.param(name, corner, marks=pytest.mark.xfail(strict=True, reason=NARROW))
               if (name, corner) == ("minimum", "ss_cold") else (name, corner)
               for name in CHAINS for corner in DELAY_CORNERS]


@pytest.mark.parametrize("name, corner", DELAY_CASES)
def test_chain_delay_against_a_transient(runs, tables, name, corner):
    time, columns = runs[f"chain-{corner}"]
    stages, load = CHAINS[name]
    measured = delays(time, columns, [f"{name}_{index + 1}" for index in range(len(stages))],
                      input_edges(time, columns))
    predicted = model.chain_delay(tables[corner], stages, load)
    for edge in model.EDGES:
        assert predicted[edge] == pytest.approx(measured[edge], rel=DELAY_LIMIT), (
            f"{edge}: model {predicted[edge] * 1e12:.1f} ps, ngspice {measured[edge] * 1e12:.1f} ps")


def test_delay_grows_with_load_and_falls_with_width(tables):
    table = tables["tt"]
    light = model.inverter_delay(table, UNIT, 10e-15, edge="fall")
    heavy = model.inverter_delay(table, UNIT, 20e-15, edge="fall")
    wide = model.inverter_delay(table, UNIT.scaled(2), 20e-15, edge="fall")
    assert light < heavy and wide < heavy
    # the nfet pulls the falling edge, so the rising one is the slower for this pfet
    assert model.inverter_delay(table, UNIT, 20e-15, edge="rise") > heavy


def test_time_step_follows_the_fastest_stage_in_either_order(tables):
    table = tables["tt"]
    strong, weak = UNIT.scaled(8), UNIT
    for stages in ((strong, weak), (weak, strong)):
        built = model.InverterChain(table, stages, load=2e-15)
        constants = built.time_constants()
        assert constants[0] != pytest.approx(constants[1], rel=0.2)
        assert built.step == pytest.approx(min(constants) / model.STEPS_PER_STAGE)


def test_delay_does_not_move_with_a_finer_step(tables, monkeypatch):
    stages, load = CHAINS["taper"]
    coarse = model.chain_delay(tables["tt"], stages, load)
    monkeypatch.setattr(model, "STEPS_PER_STAGE", 2 * model.STEPS_PER_STAGE)
    fine = model.chain_delay(tables["tt"], stages, load)
    for edge in model.EDGES:
        assert fine[edge] == pytest.approx(coarse[edge], rel=1e-3)


def test_delay_refuses_garbled_chains(tables):
    table = tables["tt"]
    with pytest.raises(DesignError, match="an edge is 'rise' or 'fall'"):
        model.inverter_delay(table, UNIT, 10e-15, edge="up")
    with pytest.raises(DesignError, match="length = 0.2 um is not one of the table's lengths"):
        model.inverter_delay(table, Inverter((1.0, 0.2), (2.0, 0.35)), 10e-15)
    with pytest.raises(DesignError, match="one or more Inverter stages"):
        model.chain_delay(table, [], 10e-15)
    with pytest.raises(DesignError, match="one or more Inverter stages"):
        model.chain_delay(table, [((1.0, 0.15), (2.0, 0.35))], 10e-15)
    with pytest.raises(DesignError, match="load must not be negative"):
        model.chain_delay(table, [UNIT], -1e-15)
    with pytest.raises(DesignError, match="is \\(width, length\\) in um"):
        Inverter([1.0, 0.15], (2.0, 0.35))
    with pytest.raises(DesignError, match="pfet width must be positive"):
        Inverter((1.0, 0.15), (0.0, 0.35))


def test_a_stage_that_cannot_drive_its_load_fails(tables):
    with pytest.raises(DesignError, match="does not settle"):
        model.inverter_delay(tables["tt"], MINIMUM, 1e-6)


# delay mismatch

def monte_carlo(runs, name):
    time, columns = runs[f"monte-carlo-{name}"]
    edges = input_edges(time, columns)
    stages = len(CHAINS[name][0])
    found = {edge: [] for edge in model.EDGES}
    pairs = {edge: [] for edge in model.EDGES}
    for copy in range(COPIES):
        nodes = [f"c{copy}_{index + 1}" for index in range(stages)]
        for edge, value in delays(time, columns, nodes, edges).items():
            found[edge].append(value)
        for edge, value in delays(time, columns, nodes[:2], edges).items():
            pairs[edge].append(value)
    return ({edge: float(np.std(values, ddof=1)) for edge, values in found.items()},
            {edge: float(np.std(values, ddof=1)) for edge, values in pairs.items()})


@pytest.mark.parametrize("name", CHAINS)
def test_delay_sigma_against_monte_carlo(runs, tables, name):
    measured, _ = monte_carlo(runs, name)
    predicted = model.delay_sigma(tables["tt"], *CHAINS[name])
    for edge in model.EDGES:
        assert predicted[edge] == pytest.approx(measured[edge], rel=SIGMA_LIMIT), (
            f"{edge}: model {predicted[edge] * 1e12:.2f} ps, Monte Carlo {measured[edge] * 1e12:.2f} ps")


def test_minimum_pair_against_monte_carlo(runs, tables):
    # the first two stages of the minimum chain, loaded by the third
    _, measured = monte_carlo(runs, "minimum")
    table = tables["tt"]
    predicted = model.delay_sigma(table, [MINIMUM, MINIMUM], model.input_capacitance(table, MINIMUM))
    for edge in model.EDGES:
        assert predicted[edge] == pytest.approx(measured[edge], rel=SIGMA_LIMIT), (
            f"{edge}: model {predicted[edge] * 1e12:.2f} ps, Monte Carlo {measured[edge] * 1e12:.2f} ps")


def test_the_pulling_device_carries_the_edge(tables):
    built = model.InverterChain(tables["tt"], [UNIT], load=20e-15)
    for edge, pulling, other in (("fall", "nfet", "pfet"), ("rise", "pfet", "nfet")):
        slopes = {device: slope for _, device, slope in built.sensitivities(edge)}
        assert slopes[pulling] > 0 and abs(slopes[other]) < 0.2 * slopes[pulling], (edge, slopes)


def test_delay_sigma_falls_with_area(tables):
    table = tables["tt"]
    small = model.delay_sigma(table, [UNIT, UNIT], 10e-15)
    large = model.delay_sigma(table, [UNIT.scaled(4), UNIT.scaled(4)], 40e-15)
    for edge in model.EDGES:
        assert large[edge] < 0.7 * small[edge]


def mismatch_folder(folder, rows):
    folder.mkdir()
    for suffix in ("npz", "json"):
        (folder / f"tt.{suffix}").symlink_to(devices.TABLES / f"tt.{suffix}")
    record = dict(devices.load_mismatch(), rows=rows)
    (folder / "mismatch.json").write_text(json.dumps(record))
    return folder


def test_threshold_share_takes_the_widest_device_of_the_nearest_length(tmp_path):
    rows = [row for row in devices.load_mismatch()["rows"] if row["device"] == "pfet" and row["length"] == 0.35]
    widest = max(rows, key=lambda row: row["width"])
    shares = []
    for order, listed in enumerate((rows, rows[::-1])):
        folder = mismatch_folder(tmp_path / f"order{order}", listed)
        share = model.ThresholdShare("pfet", 0.35, VDD, folder)
        assert share.size == (widest["width"], widest["length"])
        shares.append([share(vgs) for vgs in (0.3, 0.55, 0.8, 1.0, 1.5)])
    assert shares[0] == shares[1]
    low, first, middle, top, beyond = shares[0]
    assert low == first and top == beyond and first > middle > top


def test_threshold_share_needs_a_sound_mismatch_table(tmp_path):
    with pytest.raises(DesignError, match="no mismatch table"):
        model.ThresholdShare("pfet", 0.35, VDD, tmp_path)
    row = dict(devices.load_mismatch()["rows"][-1])
    del row["id"]
    with pytest.raises(DesignError, match="cannot give a threshold share"):
        model.ThresholdShare("pfet", 0.35, VDD, mismatch_folder(tmp_path / "garbled", [row]))


# the bench's own reading

def test_crossing_refuses_a_wave_that_never_crosses():
    time, columns = read(CASES / "model_lo_chain_no_crossing.txt", ["v(in)", "v(out)"], "a case")
    assert crossing(time, columns["v(in)"], True, 0.0) == pytest.approx(1e-10)
    with pytest.raises(DesignError, match="never falls through 0.5 V"):
        crossing(time, columns["v(out)"], False, 0.0)


def test_garbled_output_fails():
    with pytest.raises(DesignError, match="cannot be read"):
        read(CASES / "model_lo_chain_garbled.txt", ["v(in)", "v(out)"], "a case")
