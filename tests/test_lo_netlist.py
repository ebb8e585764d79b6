import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conftest import altered
from jerboa import DesignError, benches, design, devices, pdk, read_toml, sizer, spice
from jerboa.layout.capacitor import mim_size
from jerboa.netlist import LO_DATA, RESISTORS, WIDEST_FINGER, WRITERS, number
from test_tia_netlist import corner_files, instances, kit_subcircuits, of_model

CASES = Path(__file__).parent / "cases"
DESIGN = CASES / "design_lo.json"
CELL = "jerboa_lo"
PORTS = ["clk_p", "clk_n", "vb", "g0", "g1", "g2", "g3", "lo0", "lo1", "lo2", "lo3", "pump_p", "pump_n", "vdd", "vss"]
PHASES = range(4)
CORNERS = [corner.name for corner in devices.corners()]
NFET, PFET, MIM = pdk.DEVICES["nfet_lvt"], pdk.DEVICES["pfet_lvt"], pdk.DEVICES["mim"]
XHIGH = RESISTORS["xhigh"]

SPECIFICATION = {row["name"]: row for row in read_toml(devices.LIMITS, "limits")["spec"]}
GAP_LIMIT = SPECIFICATION["lo_gap"]["min"] * 1e-12
# with no mismatch the four paths are alike, so the quarter-period spacing sits inside the I/Q limit
QUARTER_LIMIT = SPECIFICATION["iq_phase"]["max"] / 360

PERIOD = 1 / benches.LO
EDGE = 30e-12
SETTLING = 10
RECORDED = 20
STEPS = 1024
BASEBAND = 0.55
DUTY = (0.15, 0.35)
PUMP_DUTY = (0.40, 0.60)
# the pump's two phases need not be exact, only not slide into each other
ANTIPHASE_LIMIT = 10 / 360
# the spacing of successive rising edges against the LO period
FREQUENCY_LIMIT = 0.01
# latch levels over VDD as the divider holds them just before clk_p first rises, with lo3 ending
# its pulse, and the gates' share of the lo swing at the start
DIVIDER_START = {"a": 1, "b": 1, "c": 0, "e": 0}
COUPLING = 0.85
NOMINAL_DUTY = 0.25
RECORD = "record.txt"
# the data that enables lo_k, and the clock that gates it
DATA = {phase: f"data{phase}" for phase in PHASES}
GATING = {phase: f"clock_{'iq'[phase % 2]}" for phase in PHASES}
# Setup and hold of every NAND's data against its gating clock, so that both edges of each pulse
# come from the clock with room for the latches' mismatch and for wiring after extraction
TIMING_MARGIN = 25e-12
# our own target for the gap at every corner (doc/lo.rst), over the lo_gap row's limit
GAP_TARGET = 15e-12
# a start-up run settles this many LO periods and records this many
START_SETTLING = 10
START_RECORDED = 4
START_STEPS = 256
# how far from a quarter period a phase may rise after the one before within the start-up runs,
# whose gates have not settled yet
MODE_LIMIT = 30 / 360
VECTORS = [*(f"v(lo{phase})" for phase in PHASES), "v(pump_p)", "v(pump_n)", "i(vdd)", "i(vclkp)", "i(vclkn)",
           *(f"v(xlo.{node})" for node in sorted({*DATA.values(), *GATING.values()}))]

# devices per stage, by instance name
STAGES = {
    "clock": (r"X[NP]CLOCK_[IQ]$", 4),
    "divider": (r"X[NP](LATCH_[AB]|FOLLOW_[CE])_(DATA|CLOCK)$", 16),
    "data": (r"X[NP]DATA[0-3]$", 8),
    "gating": (r"X[NP]GATE[0-3]_(CLOCK|DATA)$", 16),
    "drivers": (r"X[NP]DRIVER[0-3]$", 8),
    "coupling": (r"X(CC|RB)[0-3]$", 8),
    "pump": (r"X[NP]PUMP_[PN][12]$", 8),
}


@pytest.fixture(scope="module")
def kit():
    return pdk.Kit()


@pytest.fixture(scope="module")
def sized():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def netlist(sized, kit):
    return WRITERS[CELL](sized, kit)


def by_name(found):
    return {name: (nodes, model_name, parameters) for name, nodes, model_name, parameters in found}


def fet_size(width, length):
    """W, L and nf of a device of width um, in the fewest fingers of at most WIDEST_FINGER on the grid."""
    fingers = int(np.ceil(width / WIDEST_FINGER - 1e-9))
    finger = round(round(width / fingers / 0.005) * 0.005, 6)
    return {"l": number(length), "w": number(finger * fingers), "nf": str(fingers)}


# netlist text

def test_subckt_line(netlist):
    lines = pdk.logical_lines(netlist)
    headers = [line.split() for line in lines if line.lower().startswith(".subckt")]
    assert headers == [[".subckt", CELL, *PORTS]]
    assert lines[-1] == f".ends {CELL}"


def test_every_instance_is_a_kit_subcircuit(netlist, kit):
    found = instances(netlist)
    names = kit_subcircuits(kit)
    assert found
    for name, _, model_name, parameters in found:
        assert name.startswith("x"), f"{name} is not a subcircuit instance"
        assert model_name in names, f"{name} uses {model_name}, which the kit does not define"
        assert "m" not in parameters and "mult" not in parameters, name
    assert len({name for name, *_ in found}) == len(found)
    assert not [line for line in pdk.logical_lines(netlist) if line[0].lower() in "rclviegbs"]
    assert not re.search(r"\bm\s*=", netlist, re.I)


def test_device_counts_per_stage(netlist):
    found = instances(netlist)
    counted = 0
    for stage, (pattern, count) in STAGES.items():
        members = [name for name, *_ in found if re.match(pattern, name, re.I)]
        assert len(members) == count, stage
        counted += count
    assert counted == len(found)
    assert len(of_model(found, MIM)) == 4 and len(of_model(found, XHIGH)) == 4
    assert len(of_model(found, NFET)) == len(of_model(found, PFET)) == (len(found) - 8) // 2


def inverter_input(found, output):
    """The input net of the one inverter, an nfet to vss and a pfet to vdd, that drives output."""
    drivers = {model_name: nodes for nodes, model_name, _ in found.values()
               if nodes[0] == output and nodes[2] == nodes[3] and nodes[2] in ("vss", "vdd")}
    others = [nodes for nodes, _, _ in found.values() if nodes[0] == output and nodes not in drivers.values()]
    assert sorted(drivers) == sorted([NFET.lower(), PFET.lower()]) and not others, output
    assert drivers[NFET.lower()][1:] == [drivers[PFET.lower()][1], "vss", "vss"], output
    assert drivers[PFET.lower()][2:] == ["vdd", "vdd"], output
    return drivers[NFET.lower()][1]


def clocked_inverter(found, name, output):
    """Data input, nfet clock and pfet clock of the clocked inverter name, which drives output."""
    data_n, clock_n = found[f"xn{name}_data"][0], found[f"xn{name}_clock"][0]
    clock_p, data_p = found[f"xp{name}_clock"][0], found[f"xp{name}_data"][0]
    down, up = data_n[0], data_p[0]
    assert clock_n == [output, clock_n[1], down, "vss"] and data_n == [down, data_n[1], "vss", "vss"], name
    assert clock_p == [output, clock_p[1], up, "vdd"] and data_p == [up, data_p[1], "vdd", "vdd"], name
    assert data_n[1] == data_p[1], name
    return data_n[1], clock_n[1], clock_p[1]


def test_clock_input(netlist):
    found = by_name(instances(netlist))
    for name, pin, clock, phases in (("clock_i", "clk_n", "clock_i", (0, 2)), ("clock_q", "clk_p", "clock_q", (1, 3))):
        assert found[f"xn{name}"][:2] == ([clock, pin, "vss", "vss"], NFET.lower()), name
        assert found[f"xp{name}"][:2] == ([clock, pin, "vdd", "vdd"], PFET.lower()), name
        # each gating clock reaches the clock devices of its two NANDs and nothing else
        assert sorted(name for name, (nodes, _, _) in found.items() if clock in nodes[1:]) == \
            sorted(f"x{kind}gate{phase}_clock" for phase in phases for kind in "np")
    # the pins drive their clock inverters and one clocked device of each latch
    for pin in ("clk_p", "clk_n"):
        driven = sorted(name for name, (nodes, _, _) in found.items() if nodes[1] == pin)
        assert len(driven) == 6 and len([name for name in driven if name.endswith("_clock")]) == 4, driven


def test_divider_latches(netlist):
    found = by_name(instances(netlist))
    # the loop: a takes NOT b while clk_p is high, b takes NOT data1 while clk_n is high
    assert clocked_inverter(found, "latch_a", "a") == ("b", "clk_p", "clk_n")
    assert clocked_inverter(found, "latch_b", "b") == ("data1", "clk_n", "clk_p")
    assert inverter_input(found, "data1") == "a"
    # the followers read the loop, and nothing in the loop reads them, so the divider has one mode
    assert clocked_inverter(found, "follow_c", "c") == ("a", "clk_n", "clk_p")
    assert clocked_inverter(found, "follow_e", "e") == ("c", "clk_p", "clk_n")
    readers = {node: sorted(name for name, (nodes, _, _) in found.items() if nodes[1] == node) for node in ("c", "e")}
    assert readers == {"c": ["xndata0", "xnfollow_e_data", "xpdata0", "xpfollow_e_data"],
                       "e": ["xndata3", "xpdata3"]}


def test_each_phase_from_its_gate_back_to_the_divider(netlist):
    found = by_name(instances(netlist))
    for phase in PHASES:
        # Cc from lo_k to g_k and Rb from g_k to vb
        assert found[f"xcc{phase}"][:2] == ([f"g{phase}", f"lo{phase}"], MIM.lower())
        assert found[f"xrb{phase}"][:2] == (["vb", f"g{phase}", "vss"], XHIGH.lower())
        net = inverter_input(found, f"lo{phase}")
        assert net == f"nand{phase}"
        # retimed: both edges from the gating clock, the data from a latch through its inverter
        clock, data = GATING[phase], DATA[phase]
        stack = found[f"xngate{phase}_clock"][0][2]
        assert found[f"xngate{phase}_clock"][0] == [net, clock, stack, "vss"]
        assert found[f"xngate{phase}_data"][0] == [stack, data, "vss", "vss"]
        pullups = sorted(nodes for nodes, model_name, _ in found.values() if nodes[0] == net and model_name == PFET.lower())
        assert pullups == sorted([[net, clock, "vdd", "vdd"], [net, data, "vdd", "vdd"]])
        assert inverter_input(found, data) == LO_DATA[phase]
    # the pump phases, pump_p = NOT b and pump_n = b
    for side, source in (("p", "data2"), ("n", "data0")):
        assert inverter_input(found, inverter_input(found, f"pump_{side}")) == source


def test_sizes(netlist, sized, kit):
    sizes = sized["lo"]
    found = by_name(instances(netlist))
    side = number(mim_size(sizes["cc"] * 1000, kit))
    wanted = {}

    def both(name, stage):
        for kind, key in (("n", "nfet"), ("p", "pfet")):
            wanted[f"x{kind}{name}"] = fet_size(sizes[f"{stage}_{key}_width"], sizes[f"{key}_length"])

    for phase in PHASES:
        wanted[f"xcc{phase}"] = {"w": side, "l": side}
        wanted[f"xrb{phase}"] = {"w": number(sizes["rb_width"]), "l": number(sizes["rb_length"])}
        both(f"gate{phase}_clock", "nand_clock")
        both(f"gate{phase}_data", "nand_data")
        both(f"driver{phase}", "driver")
        both(f"data{phase}", "data_q" if phase % 2 else "data_i")
    for name, stage in (("latch_a", "latch"), ("latch_b", "latch"), ("follow_c", "follower"), ("follow_e", "follower")):
        for part in ("data", "clock"):
            both(f"{name}_{part}", stage)
    for name in ("clock_i", "clock_q"):
        both(name, "clock")
    for side in ("p", "n"):
        both(f"pump_{side}1", "pump_input")
        both(f"pump_{side}2", "pump")
    assert set(wanted) == set(found)
    for name, parameters in wanted.items():
        assert found[name][2] == parameters, name


# the writer's own checks

def changed(sized, **sizes):
    return altered(sized, "lo", **sizes)


@pytest.mark.parametrize("sizes, message", [
    ({"pfet_length": 0.34}, "under the 0.35 um"),
    ({"nfet_length": 0.14}, "under the 0.15 um"),
    ({"follower_nfet_width": 0.41}, "follower_nfet: a finger of 0.410 um"),
    ({"rb_width": 0.34}, "rb_width of 0.34 um"),
    ({"cc": 0.001}, "narrower than capm.1"),
])
def test_writer_refuses_sizes_past_the_kit(sized, kit, sizes, message):
    with pytest.raises(DesignError, match=message):
        WRITERS[CELL](changed(sized, **sizes), kit)


def test_writer_takes_sizes_at_the_kit_limits(sized, kit):
    limits = {"pfet_length": 0.35, "nfet_length": 0.15, "follower_nfet_width": 0.42, "rb_width": 0.35}
    assert f".ends {CELL}" in WRITERS[CELL](changed(sized, **limits), kit)


def test_wide_devices_split_into_whole_fingers(sized, kit):
    found = by_name(instances(WRITERS[CELL](changed(sized, driver_nfet_width=5.0, driver_pfet_width=10.89), kit)))
    assert found["xndriver0"][2] == {"l": "0.15", "w": "5", "nf": "1"}
    # 10.89 um is three fingers of 3.63 um
    assert found["xpdriver0"][2] == {"l": "0.35", "w": "10.89", "nf": "3"}


def test_design_without_lo(kit):
    sizes = design.load(CASES / "lo_netlist_no_lo.json")
    with pytest.raises(DesignError, match="has no \\[lo\\] table"):
        WRITERS[CELL](sizes, kit)


# bench

def gate_level(vdd, vb, high):
    """A switch gate's level in its steady swing while its lo net is high or low."""
    return vb + COUPLING * (int(high) - NOMINAL_DUTY) * vdd


def start_levels(vdd, vb, start=DIVIDER_START):
    """.ic of the divider and the switch gates.

    The divider starts in the state that it holds just before clk_p first rises. Rb (Cc + Cg) is
    several LO periods, so each gate starts where its steady swing would put it with lo_k at its
    starting level, rather than at Vb. Only lo3, whose data is a, may be high then.
    """
    levels = {f"xlo.{node}": level * vdd for node, level in start.items()}
    for phase in PHASES:
        high = phase == 3 and bool(start["a"])
        levels[f"g{phase}"] = gate_level(vdd, vb, high)
    return ".ic " + " ".join(f"v({node})={level:.6g}" for node, level in levels.items())


def deck(kit, corner, extra, sizes, start=DIVIDER_START, library=None, ramp=None,
         settling=SETTLING, recorded=RECORDED, steps=STEPS, levels=None):
    vdd = number(corner.vdd)
    clock = PERIOD / 2
    # 50% at VDD/2: the plateau is half a clock period less one edge
    plateau = clock / 2 - EDGE
    step = PERIOD / steps
    lines = [f"* {CELL} bench at {corner.name}", library or kit.corner_library(corner.process)]
    lines += [f".include {path}" for path in extra]
    lines += [
        f".temp {corner.temp:g}",
        f".include {CELL}.spice",
        ".include jerboa_mixer.spice",
        f"vdd vdd 0 pwl(0 0 {ramp:.9g} {vdd})" if ramp else f"vdd vdd 0 dc {vdd}",
        f"vclkp clk_p 0 pulse(0 {vdd} 0 {EDGE:.6g} {EDGE:.6g} {plateau:.9g} {clock:.9g})",
        f"vclkn clk_n 0 pulse({vdd} 0 0 {EDGE:.6g} {EDGE:.6g} {plateau:.9g} {clock:.9g})",
        f"vb vb 0 dc {number(sizes['vb'])}",
        f"vrf rf 0 dc {BASEBAND}",
        *(f"vbb{phase} bb{phase} 0 dc {BASEBAND}" for phase in PHASES),
        f"xlo clk_p clk_n vb g0 g1 g2 g3 lo0 lo1 lo2 lo3 pump_p pump_n vdd 0 {CELL}",
        "xmixer rf g0 g1 g2 g3 bb0 bb1 bb2 bb3 0 jerboa_mixer",
        levels or (start_levels(corner.vdd, sizes["vb"], start) if start else ""),
        f".tran {step:.9g} {(settling + recorded) * PERIOD:.9g} {settling * PERIOD:.9g} {step:.9g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        "linearize",
        f"wrdata {RECORD} time {' '.join(VECTORS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crossings(time, value, level):
    """Times of the rising and of the falling crossings of level, linear between samples."""
    above = value >= level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - value[edges]) / (value[edges + 1] - value[edges])
    times = time[edges] + share * (time[edges + 1] - time[edges])
    rising = above[edges + 1]
    return times[rising], times[~rising]


def toggles(rising, falling, start, stop):
    """Checks one rising and one falling crossing in each LO period, and returns the duty.

    The periods are centred on the first rising crossing, so that no crossing of a steady
    433 MHz wave lies near a period's bounds.
    """
    if rising.size == 0 or falling.size == 0:
        raise DesignError("the wave does not toggle")
    recorded = round((stop - start) / PERIOD)
    first = rising[0] - np.floor((rising[0] - start) / PERIOD) * PERIOD
    bounds = first - PERIOD / 2 + PERIOD * np.arange(recorded + 1)
    bounds = bounds[(bounds >= start) & (bounds <= stop)]
    if bounds.size < recorded:
        raise DesignError(f"the record holds {bounds.size - 1} whole periods, not {recorded - 1}")
    ups, _ = np.histogram(rising, bounds)
    downs, _ = np.histogram(falling, bounds)
    if np.any(ups != 1) or np.any(downs != 1):
        raise DesignError(f"the wave toggles {ups.tolist()} up and {downs.tolist()} down in its periods")
    spacing = np.diff(rising)
    if np.max(np.abs(spacing / PERIOD - 1)) > FREQUENCY_LIMIT:
        raise DesignError(f"rising edges lie {spacing.min() * 1e12:.1f} to {spacing.max() * 1e12:.1f} ps apart, "
                          f"not one LO period")
    # each rising crossing with the falling crossing that follows it
    ends = np.searchsorted(falling, rising)
    whole = ends < falling.size
    return float(np.mean(falling[ends[whole]] - rising[whole]) / PERIOD)


def nearest(times, at):
    """For each time of at, the nearest of times."""
    index = np.clip(np.searchsorted(times, at), 1, times.size - 1)
    earlier, later = times[index - 1], times[index]
    return np.where(at - earlier <= later - at, earlier, later)


def gaps(falling, rising_next, start, stop):
    """Each falling crossing of one phase to the nearest rising crossing of the next; negative is overlap.

    Falling crossings within half a period of the record's ends may have their partner outside it,
    so they are left out.
    """
    inside = falling[(falling >= start + PERIOD / 2) & (falling <= stop - PERIOD / 2)]
    if inside.size == 0 or rising_next.size < 2:
        raise DesignError("a phase has too few crossings for its gap")
    return nearest(rising_next, inside) - inside


def delays(rising, rising_before):
    """Each rising crossing after the last rising crossing of the phase before it."""
    index = np.searchsorted(rising_before, rising) - 1
    kept = index >= 0
    if not np.any(kept):
        raise DesignError("no rising crossing follows one of the phase before")
    return rising[kept] - rising_before[index[kept]]


def setup_and_hold(lo_rising, data, clock):
    """Setup and hold of one phase's data at each pulse: the data high and the clock rising start it."""
    return benches.setup_and_hold(lo_rising, data, clock, pulses=RECORDED)


def check_timing(found):
    """Fails if the least setup or hold of the phases, by phase in s, lies under TIMING_MARGIN."""
    for kind, index in (("setup", 0), ("hold", 1)):
        phase, margin = least({phase: values[index] for phase, values in found.items()})
        if margin < TIMING_MARGIN:
            raise DesignError(f"the {kind} of lo{phase}'s data is {margin * 1e12:.1f} ps, under "
                              f"{TIMING_MARGIN * 1e12:.0f} ps")


def timing_of(time, columns, vdd):
    """Least setup and hold of each phase, in s."""
    edges = {node: crossings(time, columns[f"v(xlo.{node})"], vdd / 2)
             for node in {*DATA.values(), *GATING.values()}}
    found = {}
    for phase in PHASES:
        lo_rising, _ = crossings(time, columns[f"v(lo{phase})"], vdd / 2)
        setups, holds = setup_and_hold(lo_rising, edges[DATA[phase]], edges[GATING[phase]])
        found[phase] = (float(np.min(setups)), float(np.min(holds)))
    return found


def average(time, value):
    """Mean of value over the record, trapezoidal."""
    if time.size < 2 or not time[-1] > time[0]:
        raise DesignError("a record of one time point has no average")
    return float(np.sum((value[1:] + value[:-1]) * np.diff(time)) / 2 / (time[-1] - time[0]))


def edges_of(time, columns, vdd):
    """Rising and falling crossings of VDD/2 of each lo and pump output."""
    names = [*(f"lo{phase}" for phase in PHASES), "pump_p", "pump_n"]
    return {name: crossings(time, columns[f"v({name})"], vdd / 2) for name in names}


def outside(values, low, high):
    """The values that lie outside low to high, by key."""
    return {key: value for key, value in values.items() if not low <= value <= high}


def least(values):
    """Key and value of the least value."""
    key = min(values, key=values.get)
    return key, values[key]


def check_quarter(spacing, phase):
    """Fails if a rising edge of a phase lies further than QUARTER_LIMIT from a quarter period after the last one's."""
    worst = float(np.max(np.abs(spacing / PERIOD - 0.25)))
    if worst > QUARTER_LIMIT:
        raise DesignError(f"lo{phase} rises {worst * 360:.2f} degrees off a quarter period after lo{(phase - 1) % 4}")


def check_gap(found):
    """Fails if the least gap of the phases, by phase in s, lies under GAP_LIMIT."""
    phase, gap = least(found)
    if gap < GAP_LIMIT:
        raise DesignError(f"lo{phase} falls {-gap * 1e12:.1f} ps after lo{(phase + 1) % 4} rises")


def least_gaps(edges, start, stop):
    """The least gap of each phase into the next over the record, by phase in s."""
    return {phase: float(np.min(gaps(edges[f"lo{phase}"][1], edges[f"lo{(phase + 1) % 4}"][0], start, stop)))
            for phase in PHASES}


def check_antiphase(skew):
    """Fails if pump_n rises further than ANTIPHASE_LIMIT from half a period after pump_p."""
    worst = float(np.max(np.abs(skew)))
    if worst > ANTIPHASE_LIMIT:
        raise DesignError(f"pump_n rises {worst * 360:.1f} degrees off antiphase")


def figures(time, columns, vdd):
    """The measured figures of one corner's record."""
    start, stop = time[0], time[-1]
    edges = edges_of(time, columns, vdd)
    found = {"duty": {}, "gap": least_gaps(edges, start, stop), "quarter": {}}
    for phase in PHASES:
        rising, falling = edges[f"lo{phase}"]
        found["duty"][phase] = toggles(rising, falling, start, stop)
        found["quarter"][phase] = delays(rising, edges[f"lo{(phase - 1) % 4}"][0]) / PERIOD
    found["pump_duty"] = {side: toggles(*edges[f"pump_{side}"], start, stop) for side in ("p", "n")}
    found["pump_skew"] = delays(edges["pump_n"][0], edges["pump_p"][0]) / PERIOD - 0.5
    found["timing"] = timing_of(time, columns, vdd)
    found["supply"] = -vdd * average(time, columns["i(vdd)"])
    # a clock source delivers charge on its rising edge and takes it back on its falling edge;
    # a driver on chip pays for the first and gets nothing back for the second
    found["clock"] = {side: vdd * average(time, np.maximum(-columns[f"i(vclk{side})"], 0)) for side in ("p", "n")}
    return found


def report(found):
    """A table of the figures of each corner."""
    header = ["corner", "least gap ps", "duty lo0 to lo3 %", "lo_k after lo_(k-1) deg", "setup ps", "hold ps",
              "supply uW", "clk_p uW", "clk_n uW"]
    rows = []
    for name, entry in found.items():
        phase, gap = least(entry["gap"])
        quarters = np.concatenate(list(entry["quarter"].values())) * 360
        rows.append([name, f"{gap * 1e12:.1f} (lo{phase} to lo{(phase + 1) % 4})",
                     " ".join(f"{entry['duty'][phase] * 100:.1f}" for phase in PHASES),
                     f"{quarters.min():.2f} to {quarters.max():.2f}",
                     *(f"{min(values[index] for values in entry['timing'].values()) * 1e12:.1f}" for index in (0, 1)),
                     f"{entry['supply'] * 1e6:.1f}",
                     *(f"{entry['clock'][side] * 1e6:.2f}" for side in ("p", "n"))])
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join([*lines, rule]) + "\n"


def record(kit, corner, folder, lo_netlist, mixer_netlist, sizes, extra, allowed=(), **options):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}.spice").write_text(lo_netlist)
    (folder / "jerboa_mixer.spice").write_text(mixer_netlist)
    where = f"the {CELL} bench at {corner.name}"
    spice.run(deck(kit, corner, extra, sizes, **options), folder, where, allowed=allowed)
    time, columns = benches.read_record(folder / RECORD, VECTORS, where)
    return {"corner": corner, "time": time, "columns": columns}


def run_corners(sized, kit, folder):
    """One record per corner, each corner's ngspice run in a thread of its own."""
    extras = corner_files(kit)
    lo_netlist = WRITERS[CELL](sized, kit)
    mixer_netlist = WRITERS["jerboa_mixer"](sized, kit)
    listed = devices.corners()
    with ThreadPoolExecutor(max_workers=len(listed)) as pool:
        found = list(pool.map(lambda corner: record(kit, corner, folder / corner.name, lo_netlist, mixer_netlist,
                                                    sized["lo"], extras[corner.name]), listed))
    return {entry["corner"].name: entry for entry in found}


@pytest.fixture(scope="module")
def simulated(sized, kit, tmp_path_factory):
    return run_corners(sized, kit, tmp_path_factory.mktemp("lo"))


def edges_at(simulated, corner):
    entry = simulated[corner]
    return entry["time"][0], entry["time"][-1], edges_of(entry["time"], entry["columns"], entry["corner"].vdd)


# measurements against made-up waves

def square(rises, width, stop, step=1e-12):
    """A wave from 0 to 1 V with 20 ps edges that starts rising at each of rises and stays high for width."""
    time = np.arange(0, stop + step / 2, step)
    value = np.zeros_like(time)
    for rise in rises:
        value = np.maximum(value, np.clip(np.minimum(time - rise, rise + width - time) / 20e-12 + 0.5, 0, 1))
    return time, value


def test_crossings_of_a_made_up_wave():
    time, value = square([100e-12, 1100e-12], 300e-12, 2e-9)
    rising, falling = crossings(time, value, 0.5)
    assert rising == pytest.approx([100e-12, 1100e-12], abs=1e-15)
    assert falling == pytest.approx([400e-12, 1400e-12], abs=1e-15)


def steady(shift=0.0, width=0.25, periods=RECORDED):
    rises = np.arange(-1, periods + 1) * PERIOD + shift * PERIOD
    return np.sort(rises), np.sort(rises + width * PERIOD)


def test_toggles_of_a_steady_wave():
    rising, falling = steady(0.3, 0.22)
    assert toggles(rising, falling, 0.0, RECORDED * PERIOD) == pytest.approx(0.22)


@pytest.mark.parametrize("change, message", [
    ("missed pulse", "toggles"),
    ("extra pulse", "toggles"),
    ("half rate", "toggles"),
    ("slow", "not one LO period"),
    ("flat", "does not toggle"),
])
def test_toggles_catch_a_wrong_wave(change, message):
    rising, falling = steady(0.3, 0.22)
    if change == "missed pulse":
        rising, falling = np.delete(rising, 7), np.delete(falling, 7)
    elif change == "extra pulse":
        rising, falling = np.sort(np.append(rising, rising[7] + 0.6 * PERIOD)), \
            np.sort(np.append(falling, falling[7] + 0.6 * PERIOD))
    elif change == "half rate":
        rising, falling = rising[::2], falling[::2]
    elif change == "slow":
        # one period 1.2% long, within its window but past FREQUENCY_LIMIT
        rising[10:] += 1.2 * FREQUENCY_LIMIT * PERIOD
        falling[10:] += 1.2 * FREQUENCY_LIMIT * PERIOD
    elif change == "flat":
        rising = rising[:0]
    with pytest.raises(DesignError, match=message):
        toggles(rising, falling, 0.0, RECORDED * PERIOD)


def test_gaps_overlap_and_ends():
    falling = np.array([0.1, 1.25, 2.25, 3.25]) * PERIOD
    rising = np.array([0.2, 1.24, 2.27, 3.3]) * PERIOD
    found = gaps(falling, rising, 0.0, 4 * PERIOD)
    # the first falling crossing lies within half a period of the start and is left out
    assert found == pytest.approx(np.array([-0.01, 0.02, 0.05]) * PERIOD)
    with pytest.raises(DesignError, match="too few crossings"):
        gaps(falling[:1], rising, 0.0, 4 * PERIOD)


def test_delays_after_the_phase_before():
    before = np.array([0.0, 1.0, 2.0]) * PERIOD
    found = delays(np.array([0.26, 1.24, 2.25]) * PERIOD, before)
    assert found / PERIOD == pytest.approx([0.26, 0.24, 0.25])
    with pytest.raises(DesignError, match="no rising crossing"):
        delays(np.array([-0.5]) * PERIOD, before)


@pytest.mark.parametrize("values", [{0: 21e-12, 1: 20e-12}, {0: 20e-12, 1: 21e-12}])
def test_least_gap_in_either_order(values):
    assert least(values) == min(values.items(), key=lambda item: item[1])


def test_limits_just_past():
    low, high = DUTY
    assert outside({0: low, 1: high, 2: 0.25}, low, high) == {}
    assert outside({0: low - 1e-4, 1: high + 1e-4, 2: 0.25}, low, high) == {0: low - 1e-4, 1: high + 1e-4}
    inside, past = 0.99, 1.01
    check_quarter(np.array([0.25, 0.25 + inside * QUARTER_LIMIT, 0.25 - inside * QUARTER_LIMIT]) * PERIOD, 1)
    with pytest.raises(DesignError, match="lo1 rises"):
        check_quarter(np.array([0.25, 0.25 - past * QUARTER_LIMIT]) * PERIOD, 1)
    check_gap({0: GAP_LIMIT + 1e-13, 1: 50e-12})
    with pytest.raises(DesignError, match="lo1 falls 0.1 ps after lo2 rises"):
        check_gap({0: 50e-12, 1: GAP_LIMIT - 1e-13})
    check_antiphase(np.array([inside, -inside]) * ANTIPHASE_LIMIT)
    with pytest.raises(DesignError, match="off antiphase"):
        check_antiphase(np.array([0.0, -past * ANTIPHASE_LIMIT]))


def pulse_edges(setup, hold, pulses=RECORDED):
    """Crossings of lo_k, its data and its gating clock, for a given setup and hold in s."""
    clock_rising = (np.arange(pulses) + 0.3) * PERIOD
    clock_falling = clock_rising + PERIOD / 4
    lo_rising = clock_rising + 60e-12
    data_rising = clock_rising - setup
    data_falling = clock_falling + hold
    return lo_rising, (data_rising, data_falling), (clock_rising, clock_falling)


@pytest.mark.parametrize("setup, hold", [(30e-12, 80e-12), (-10e-12, 5e-12)])
def test_setup_and_hold_of_made_up_edges(setup, hold):
    setups, holds = setup_and_hold(*pulse_edges(setup, hold))
    assert setups.size == RECORDED and setups == pytest.approx(setup) and holds == pytest.approx(hold)


def test_setup_and_hold_need_the_edges():
    lo_rising, data, clock = pulse_edges(30e-12, 80e-12)
    with pytest.raises(DesignError, match="only 0 pulses"):
        setup_and_hold(lo_rising, (data[0][:0], data[1]), clock)


@pytest.mark.parametrize("short", [0, 1])
def test_timing_margins_just_past(short):
    inside, past = TIMING_MARGIN + 1e-13, TIMING_MARGIN - 1e-13
    check_timing({0: (inside, inside), 1: (50e-12, 50e-12)})
    found = {phase: (past, 40e-12) if phase == short else (50e-12, 60e-12) for phase in (0, 1)}
    with pytest.raises(DesignError, match=f"the setup of lo{short}'s data is 24.9 ps"):
        check_timing(found)
    found = {phase: (60e-12, past) if phase == short else (50e-12, 40e-12) for phase in (0, 1)}
    with pytest.raises(DesignError, match=f"the hold of lo{short}'s data is 24.9 ps"):
        check_timing(found)


def test_rising_edges_just_inside_the_frequency_limit():
    rising, falling = steady(0.3, 0.22)
    rising[10:] += 0.8 * FREQUENCY_LIMIT * PERIOD
    falling[10:] += 0.8 * FREQUENCY_LIMIT * PERIOD
    assert toggles(rising, falling, 0.0, RECORDED * PERIOD) == pytest.approx(0.22)


def test_average_of_whole_periods():
    time = np.linspace(0, 2 * PERIOD, 2 * STEPS + 1)
    current = 1e-3 * np.sin(2 * np.pi * time / PERIOD) - 2e-4
    assert average(time, current) == pytest.approx(-2e-4, rel=1e-6)
    # only the half that flows out of a source counts: 1 mA / pi
    assert average(time, np.maximum(-current - 2e-4, 0)) == pytest.approx(1e-3 / np.pi, rel=1e-4)
    with pytest.raises(DesignError, match="one time point"):
        average(time[:1], current[:1])


def test_garbled_or_missing_record_fails(tmp_path):
    with pytest.raises(DesignError, match="cannot be read"):
        benches.read_record(CASES / "lo_netlist_record_garbled.txt", VECTORS, "a garbled record")
    with pytest.raises(DesignError, match="wrote no"):
        benches.read_record(tmp_path / RECORD, VECTORS, "a missing record")


def test_start_levels():
    text = start_levels(1.0, 0.86)
    assert text.startswith(".ic ")
    levels = dict(item.split("=") for item in text.split()[1:])
    assert {node: float(levels[f"v(xlo.{node})"]) for node in DIVIDER_START} == {"a": 1, "b": 1, "c": 0, "e": 0}
    # with clk_p low and a high, lo3 alone starts high
    assert float(levels["v(g3)"]) == pytest.approx(0.86 + COUPLING * 0.75)
    assert [float(levels[f"v(g{phase})"]) for phase in range(3)] == pytest.approx([0.86 - COUPLING * 0.25] * 3)


# the bench at every corner

@pytest.mark.parametrize("corner", CORNERS)
def test_every_phase_toggles_once_per_period(simulated, corner):
    start, stop, edges = edges_at(simulated, corner)
    duties = {phase: toggles(*edges[f"lo{phase}"], start, stop) for phase in PHASES}
    assert outside(duties, *DUTY) == {}


@pytest.mark.parametrize("corner", CORNERS)
def test_phases_follow_by_a_quarter_period(simulated, corner):
    _, _, edges = edges_at(simulated, corner)
    for phase in PHASES:
        spacing = delays(edges[f"lo{phase}"][0], edges[f"lo{(phase - 1) % 4}"][0])
        assert spacing.size >= RECORDED - 1, phase
        check_quarter(spacing, phase)


@pytest.mark.parametrize("corner", CORNERS)
def test_no_overlap(simulated, corner):
    start, stop, edges = edges_at(simulated, corner)
    check_gap(least_gaps(edges, start, stop))


@pytest.mark.parametrize("corner", CORNERS)
def test_gap_meets_our_target(simulated, corner):
    start, stop, edges = edges_at(simulated, corner)
    least = min(least_gaps(edges, start, stop).values())
    assert least >= GAP_TARGET, f"the least gap is {least * 1e12:.1f} ps, under {GAP_TARGET * 1e12:.0f} ps"


@pytest.mark.parametrize("corner", CORNERS)
def test_data_settles_within_its_clock(simulated, corner):
    entry = simulated[corner]
    check_timing(timing_of(entry["time"], entry["columns"], entry["corner"].vdd))


@pytest.mark.parametrize("corner", CORNERS)
def test_pump_phases_in_antiphase(simulated, corner):
    start, stop, edges = edges_at(simulated, corner)
    duties = {side: toggles(*edges[f"pump_{side}"], start, stop) for side in ("p", "n")}
    assert outside(duties, *PUMP_DUTY) == {}
    skew = delays(edges["pump_n"][0], edges["pump_p"][0]) / PERIOD - 0.5
    assert skew.size >= RECORDED - 1
    check_antiphase(skew)


def test_report(simulated, tmp_path_factory):
    found = {name: figures(entry["time"], entry["columns"], entry["corner"].vdd) for name, entry in simulated.items()}
    table = report(found)
    (tmp_path_factory.getbasetemp() / "lo_corners.txt").write_text(table)
    print(f"\n{table}")
    assert list(found) == CORNERS
    for entry in found.values():
        assert entry["supply"] > 0 and all(value > 0 for value in entry["clock"].values())


# the sizer's estimate of the LO's power, without wiring, as the bench has none, against the bench;
# it leaves out short-circuit current, which grows at the hot corners
ESTIMATE_TOLERANCE = 0.10


def test_sizer_estimate_within_ten_percent_of_the_bench(simulated, sized, kit):
    corners = sizer.load_corners(kit)
    big = sizer.Sizer(sizer.load_specification(), corners)
    for corner in corners:
        entry = simulated[corner.name]
        found = figures(entry["time"], entry["columns"], entry["corner"].vdd)
        bench = found["supply"] + sum(found["clock"].values())
        gate = sized["mixer"]["switch_width"] * big.per_um(corner, "gate", BASEBAND)
        estimate = sum(sizer.lo_estimate(corner.tables, corner.passives, sized["lo"], gate, 0.0, benches.LO,
                                         big.mim_ratio[corner.name]).values()) * 1e-6
        assert abs(estimate / bench - 1) <= ESTIMATE_TOLERANCE, \
            f"{corner.name}: estimate {estimate * 1e6:.1f} uW against the bench's {bench * 1e6:.1f} uW"


# start-up, and the known failing case of the design review (doc/design_review.rst)

def divides(entry):
    start, stop = entry["time"][0], entry["time"][-1]
    edges = edges_of(entry["time"], entry["columns"], entry["corner"].vdd)
    duties = {phase: toggles(*edges[f"lo{phase}"], start, stop) for phase in PHASES}
    assert outside(duties, *DUTY) == {}
    for phase in PHASES:
        check_mode(delays(edges[f"lo{phase}"][0], edges[f"lo{(phase - 1) % 4}"][0]), phase)


def check_mode(spacing, phase):
    """Fails unless each rise lies within MODE_LIMIT of a quarter period after the phase before's.

    A wrong mode puts two phases together or half a period apart.
    """
    worst = float(np.max(np.abs(spacing / PERIOD - 0.25)))
    if worst > MODE_LIMIT:
        raise DesignError(f"lo{phase} rises {worst * 360:.1f} degrees off a quarter period after lo{(phase - 1) % 4}")


def test_mode_limit_just_past():
    check_mode(np.array([0.25, 0.25 + 0.99 * MODE_LIMIT, 0.25 - 0.99 * MODE_LIMIT]) * PERIOD, 1)
    for past in (0.25 + 1.01 * MODE_LIMIT, 0.25 - 1.01 * MODE_LIMIT):
        with pytest.raises(DesignError, match="lo1 rises 30.3 degrees"):
            check_mode(np.array([0.25, past]) * PERIOD, 1)


def corner_named(name):
    return next(corner for corner in devices.corners() if corner.name == name)


def stored_states():
    """Every level of the four latch nodes."""
    return [dict(zip(DIVIDER_START, levels)) for levels in np.ndindex(*(2,) * len(DIVIDER_START))]


def short_record(kit, corner, folder, sized, **options):
    return record(kit, corner, folder, WRITERS[CELL](sized, kit), WRITERS["jerboa_mixer"](sized, kit), sized["lo"],
                  corner_files(kit)[corner.name], settling=START_SETTLING, recorded=START_RECORDED,
                  steps=START_STEPS, **options)


@pytest.mark.parametrize("corner", CORNERS)
def test_divider_leaves_its_wrong_mode(sized, kit, tmp_path, corner):
    # The first divider could hold d0 = d2 for ever. This one has a single loop, so every level
    # its four latch nodes can hold, those with a complement equal to its partner included, must
    # lead to the four phases in turn within a few periods.
    corner = corner_named(corner)
    states = stored_states()
    assert len(states) == 16

    # The gates start at the level they hold between their pulses, so that Rb (Cc + Cg) of ten
    # periods does not still move the edges at the end of the settling.
    low = gate_level(corner.vdd, sized["lo"]["vb"], False)
    gates = " ".join(f"v(g{phase})={low:.6g}" for phase in PHASES)

    def run(index):
        levels = " ".join(f"v(xlo.{node})={level * corner.vdd:g}" for node, level in states[index].items())
        return short_record(kit, corner, tmp_path / f"state{index}", sized, start=None,
                            levels=f".ic {levels} {gates}")

    with ThreadPoolExecutor(max_workers=8) as pool:
        found = list(pool.map(run, range(len(states))))
    for state, entry in zip(states, found):
        try:
            divides(entry)
        except (AssertionError, DesignError) as failure:
            raise AssertionError(f"from {state}: {failure}") from None


@pytest.mark.parametrize("corner", CORNERS)
def test_divider_starts_on_a_ramped_supply(sized, kit, tmp_path, corner):
    # the supply rises over 5 LO periods from 0 V, inside the settling, with no initial state forced on
    # the divider
    divides(short_record(kit, corner_named(corner), tmp_path, sized, start=None, ramp=5 * PERIOD))


# the ngspice library's device subcircuits carry m on their .subckt lines
OTHER_LIBRARY_WARNING = r"^Warning: m=xx on \.subckt line will override multiplier m hierarchy!$"


def test_lo_runs_at_ss_cold_on_the_other_model_library(sized, kit, tmp_path):
    # the kit's second library of the same devices, at its ss section with typical resistors and capacitors
    corner = corner_named("ss_cold")
    library = f".lib {kit.tech / 'ngspice' / 'sky130.lib.spice'} ss"
    divides(record(kit, corner, tmp_path, WRITERS[CELL](sized, kit), WRITERS["jerboa_mixer"](sized, kit), sized["lo"],
                   [], library=library, allowed=[OTHER_LIBRARY_WARNING]))
