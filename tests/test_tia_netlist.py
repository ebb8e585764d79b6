import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conftest import altered
from jerboa import DesignError, design, devices, model, pdk, read_toml, spice
from jerboa.layout.capacitor import mim_size
from jerboa.netlist import RESISTORS, SEGMENTS, WRITERS, number

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SIZED = CASES / "design_sized.json"
CELL = "jerboa_tia"
PORTS = ["inp", "inn", "outp", "outn", "vbp", "vboost", "code0", "code1", "code2", "vdd", "vss"]
HALVES = ("p", "n")
CORNERS = [corner.name for corner in devices.corners()]
CODES = range(design.CODES)

# VBOOST at the bottom of its range everywhere, and once at the top at tt
LOWEST_BOOST = 1.4
BOOSTS = {"tt": (LOWEST_BOOST, 1.7)}
FREQUENCY = 1e6
# volts across the lone resistors of the unit check
PROBE = 0.1

UNIT_LIMIT = 0.01
MODEL_LIMIT = 0.10
# the units agree to 0.01% and the switches' table resistance to about 8% at ss_cold, where the
# bypassed segments carry a third of RF
RF_LIMIT = 0.03
LEVEL_LIMIT = 0.010
STRESS_LIMIT = 1.8
# the specification's largest bypass switch at ss_cold over one R_step
SWITCH_SHARE = read_toml(ROOT / "specs" / "jerboa_rx.toml", "specification")["tia"]["switch_share"]

# res_high_po of the kit's continuous models: two heads of 345.8312 ohm um over
# (weff + 0.1558 um) without temperature coefficient, and a body of rs (l + 0.247 um) / weff
# whose coefficients are taken from 30 C
HEAD = 345.8312
HEAD_WIDENING = 0.1558
BODY_LENGTHENING = 0.247
BODY_TNOM = 30.0
CROWDING = 0.0672
CROWDING_WIDTH = 0.69

# res_xhigh_po: two heads of 188.2 ohm um over (weff + 1.41 um), a body of rs (l - 0.0592 um) / weff
XHIGH_HEAD = 188.2
XHIGH_HEAD_WIDENING = 1.41
XHIGH_SHORTENING = 0.0592
XHIGH_NARROWING = 0.056
XHIGH_HEAD_TC = (-4.3e-4, -1.3e-5)
XHIGH_TNOM = 25.0
# Some operating points need gmin stepping, which ngspice notes on its error stream. Since the
# shifters' cross-coupled pfets have the standard threshold, the TIA bench at tt is one of them.
GMIN_STEPPING = [r"^Note: Starting dynamic gmin stepping$", r"^Note: Dynamic gmin stepping completed$"]


@pytest.fixture(scope="module")
def kit():
    return pdk.Kit()


@pytest.fixture(scope="module")
def sized():
    return design.load(SIZED)


@pytest.fixture(scope="module")
def netlist(sized, kit):
    return WRITERS[CELL](sized, kit)


# reading the netlist

def instances(text):
    """Every instance of the cell as (name, nodes, model, parameters), names and nodes in lower case."""
    found = []
    for line in pdk.logical_lines(text):
        if line.startswith("."):
            continue
        tokens = line.lower().split()
        parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
        positional = [token for token in tokens if "=" not in token]
        found.append((positional[0], positional[1:-1], positional[-1], parameters))
    return found


def of_model(found, name):
    return [item for item in found if item[2] == name.lower()]


def internal_nodes(found):
    return sorted({node for _, nodes, _, _ in found for node in nodes} - set(PORTS))


def feedback_strings(found, sizes):
    """Each half's feedback string: its nodes from output to input and its bypass switches by code bit."""
    step = sizes["rf_step_units"]
    neighbours = {}
    for name, nodes, _, _ in of_model(found, RESISTORS["high"]):
        assert nodes[2] == "vss", name
        for one, other in ((nodes[0], nodes[1]), (nodes[1], nodes[0])):
            neighbours.setdefault(one, []).append(other)
    strings = {}
    for half in HALVES:
        chain = [f"out{half}"]
        while chain[-1] != f"in{half}":
            onward = [node for node in neighbours.get(chain[-1], []) if node not in chain[-2:-1]]
            if len(onward) != 1:
                raise DesignError(f"the feedback string of half {half} branches or ends at {chain[-1]}")
            chain.append(onward[0])
        switches = {}
        for name, nodes, _, parameters in of_model(found, pdk.DEVICES["nfet_lvt"]):
            if nodes[0] in chain and nodes[2] in chain:
                ends = sorted((chain.index(nodes[0]), chain.index(nodes[2])))
                bit = round(math.log2((ends[1] - ends[0]) / step))
                switches[bit] = {"name": name, "ends": ends, "gate": nodes[1], "nodes": nodes,
                                 "parameters": parameters}
        strings[half] = {"chain": chain, "switches": switches}
    return strings


def shifters(found):
    """The level shifter of each code bit: its inverter, pull-downs and cross-coupled pfets on vboost."""
    nfets = of_model(found, pdk.DEVICES["nfet_lvt"])
    pfets = of_model(found, pdk.DEVICES["pfet_lvt"])
    found_shifters = {}
    for bit in range(len(SEGMENTS)):
        code = f"code{bit}"
        gated = [item[1][0] for item in nfets if item[1][1:] == [code, "vss", "vss"]]
        inverter = [item[1][0] for item in pfets if item[1][1:] == [code, "vdd", "vdd"]]
        assert len(inverter) == 1, code
        complement = inverter[0]
        # of the two nfets gated by the bit, one makes its complement and one pulls the bypass side down
        assert len(gated) == 2 and gated.count(complement) == 1, code
        bypass = next(net for net in gated if net != complement)
        keep = [item[1][0] for item in nfets if item[1][1:] == [complement, "vss", "vss"]]
        assert len(keep) == 1, code
        keep = keep[0]
        # the cross-coupled pfets are standard-threshold devices, which leak little with VBOOST across them
        holds = [item for item in of_model(found, pdk.DEVICES["pfet"]) if item[1][2:] == ["vboost", "vboost"]
                 and {item[1][0], item[1][1]} == {bypass, keep}]
        assert sorted(item[1][0] for item in holds) == sorted([bypass, keep]), code
        found_shifters[bit] = {"bypass": bypass, "keep": keep, "complement": complement}
    return found_shifters


# netlist text

def test_subckt_line(netlist):
    lines = pdk.logical_lines(netlist)
    headers = [line.split() for line in lines if line.lower().startswith(".subckt")]
    assert headers == [[".subckt", CELL, *PORTS]]
    assert lines[-1] == f".ends {CELL}"


def kit_subcircuits(kit):
    _, files = pdk.corner_files(kit, "tt")
    names = set()
    for path in files:
        names.update(name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I))
    return names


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


def test_device_counts(netlist, sized):
    sizes = sized["tia"]
    found = instances(netlist)
    units = sizes["rf_min_units"] + sum(SEGMENTS) * sizes["rf_step_units"]
    assert len(of_model(found, RESISTORS["high"])) == 2 * units
    assert len(of_model(found, RESISTORS["xhigh"])) == 2
    assert len(of_model(found, pdk.DEVICES["mim"])) == 2
    shifter_count = len(shifters(found))
    assert shifter_count == 3
    # 2 input devices, 6 bypass switches, and an inverter nfet and two pull-downs per shifter
    assert len(of_model(found, pdk.DEVICES["nfet_lvt"])) == 2 + 6 + 3 * shifter_count
    # 2 load devices and an inverter pfet per shifter, and two cross-coupled pfets per shifter
    assert len(of_model(found, pdk.DEVICES["pfet_lvt"])) == 2 + shifter_count
    assert len(of_model(found, pdk.DEVICES["pfet"])) == 2 * shifter_count


def test_halves(netlist, sized, kit):
    sizes = sized["tia"]
    found = instances(netlist)
    side = number(mim_size(sizes["cp"] * 1000, kit))
    for half in HALVES:
        inputs = [item for item in of_model(found, pdk.DEVICES["nfet_lvt"]) if item[1][1] == f"in{half}"]
        assert [item[1] for item in inputs] == [[f"out{half}", f"in{half}", "vss", "vss"]]
        assert inputs[0][3] == {"l": number(sizes["nfet_length"]), "w": number(sizes["nfet_width"]),
                                "nf": str(sizes["nfet_fingers"])}
        loads = [item for item in of_model(found, pdk.DEVICES["pfet_lvt"]) if item[1][0] == f"out{half}"]
        assert len(loads) == 1
        gate = loads[0][1][1]
        assert loads[0][1] == [f"out{half}", gate, "vdd", "vdd"]
        assert loads[0][3] == {"l": number(sizes["pfet_length"]), "w": number(sizes["pfet_width"]),
                               "nf": str(sizes["pfet_fingers"])}
        biases = [item for item in of_model(found, RESISTORS["xhigh"]) if item[1][1] == gate]
        assert [item[1] for item in biases] == [["vbp", gate, "vss"]]
        assert biases[0][3] == {"w": number(sizes["rbias_width"]), "l": number(sizes["rbias_length"])}
        couplings = [item for item in of_model(found, pdk.DEVICES["mim"]) if gate in item[1]]
        assert [item[1] for item in couplings] == [[gate, f"in{half}"]]
        assert couplings[0][3] == {"w": side, "l": side}


def test_feedback_strings(netlist, sized):
    sizes = sized["tia"]
    found = instances(netlist)
    gates = shifters(found)
    strings = feedback_strings(found, sizes)
    for name, _, _, parameters in of_model(found, RESISTORS["high"]):
        assert parameters == {"w": number(sizes["rf_width"]), "l": number(sizes["rf_unit_length"])}, name
    for half, string in strings.items():
        assert len(string["chain"]) - 1 == sizes["rf_min_units"] + sum(SEGMENTS) * sizes["rf_step_units"]
        assert sorted(string["switches"]) == list(range(len(SEGMENTS)))
        start = sizes["rf_min_units"]
        for bit, steps in enumerate(SEGMENTS):
            switch = string["switches"][bit]
            assert switch["ends"] == [start, start + steps * sizes["rf_step_units"]], switch["name"]
            assert switch["gate"] == gates[bit]["bypass"], switch["name"]
            assert switch["nodes"][3] == "vss"
            assert switch["parameters"] == {"l": number(sizes["switch_length"]), "w": number(sizes["switch_width"]),
                                            "nf": str(sizes["switch_fingers"])}
            start += steps * sizes["rf_step_units"]


def test_shifter_sizes(netlist, sized):
    sizes = sized["tia"]
    found = instances(netlist)
    nets = {net for entry in shifters(found).values() for net in entry.values()}
    for name, nodes, model_name, parameters in found:
        if nodes[0] not in nets:
            continue
        kind = "nfet" if model_name == pdk.DEVICES["nfet_lvt"] else "pfet"
        assert parameters == {"l": number(sizes[f"shifter_{kind}_length"]),
                              "w": number(sizes[f"shifter_{kind}_width"]), "nf": "1"}, name


# the writer's own checks

def changed(sized, **sizes):
    return altered(sized, "tia", **sizes)


@pytest.mark.parametrize("sizes, message", [
    ({"pfet_length": 0.34}, "under the 0.35 um"),
    ({"shifter_pfet_length": 0.34}, "under the 0.35 um"),
    ({"switch_length": 0.14}, "under the 0.15 um"),
    ({"nfet_width": 1.64}, "finger of 0.410 um"),
    ({"rf_width": 0.34}, "rf_width of 0.34 um"),
    ({"rbias_width": 0.34}, "rbias_width of 0.34 um"),
    ({"cp": 0.001}, "narrower than capm.1"),
])
def test_writer_refuses_sizes_past_the_kit(sized, kit, sizes, message):
    with pytest.raises(DesignError, match=message):
        WRITERS[CELL](changed(sized, **sizes), kit)


def test_writer_takes_sizes_at_the_kit_limits(sized, kit):
    limits = {"pfet_length": 0.35, "shifter_pfet_length": 0.35, "switch_length": 0.15, "nfet_width": 1.68,
              "rf_width": 0.35, "rbias_width": 0.35}
    assert ".ends jerboa_tia" in WRITERS[CELL](changed(sized, **limits), kit)


def test_design_without_tia(kit):
    sizes = design.load(CASES / "tia_design_missing.json")
    with pytest.raises(DesignError, match="has no \\[tia\\] table"):
        WRITERS[CELL](sizes, kit)


def test_default_code_8():
    with pytest.raises(DesignError, match="default_code must lie from 0 to 7"):
        design.load(CASES / "tia_design_code_8.json")


# kit values of a corner

def corner_files(kit):
    """Parameter files that replace the nominal resistor and capacitor values, by corner.

    The kit's .lib sections load parameters_res_nom and parameters_cap_nom whatever the process, so
    a corner whose specification asks for high or low resistors and capacitors includes the kit's
    parameters_res_high (or _low) and parameters_cap_high (or _low) after its .lib line; their .param
    lines then replace the nominal ones.
    """
    entries = read_toml(devices.LIMITS, "limits")["corner"]
    files = {}
    for entry in entries:
        chosen = []
        for kind in ("res", "cap"):
            value = entry.get(kind, "nom")
            if value not in ("nom", "high", "low"):
                raise DesignError(f"corner {entry['name']}: {kind} = {value!r} is not nom, high or low")
            if value != "nom":
                path = kit.models.parent / "continuous" / f"parameters_{kind}_{value}.spice"
                if not path.is_file():
                    raise DesignError(f"the kit has no {path}")
                chosen.append(path)
        files[entry["name"]] = chosen
    return files


def corner_values(kit, corner, extra):
    body, files = pdk.corner_files(kit, corner.process)
    return pdk.Parameters([body] + [path.read_text() for path in [*files, *extra]])


def unit_resistance(values, width, length, temp):
    """One res_high_po of width by length um at temp C by the kit's equations."""
    polycd = values["sw_polycd"]
    # the kit adds sw_polycd once in um and twice in metres; we keep its expression
    weff = width + (-0.001 + polycd * 2e6) - CROWDING * max(CROWDING_WIDTH - width, 0) + 2 * polycd
    head = HEAD * values["sw_poly_head_res"] / (weff + HEAD_WIDENING)
    rise = temp - BODY_TNOM
    drift = (1 + values["tc1sky130_fd_pr__res_generic_pobody"] * rise
             + values["tc2sky130_fd_pr__res_generic_pobody"] * rise ** 2)
    return head + values["sw_sky130_fd_pr__res_high_po_rs"] * (length + BODY_LENGTHENING) / weff * drift


def bias_resistance(values, width, length, temp):
    """One res_xhigh_po at zero bias by the kit's equations.

    ngspice drops the temperature coefficients of the body, whose value is an expression of its
    own voltage, and keeps those of the two heads.
    """
    weff = width - XHIGH_NARROWING + 2 * values["sw_polycd"] - CROWDING * max(CROWDING_WIDTH - width, 0)
    rise = temp - XHIGH_TNOM
    head = (XHIGH_HEAD / (weff + XHIGH_HEAD_WIDENING) * values["sw_poly_head_res"]
            * (1 + XHIGH_HEAD_TC[0] * rise + XHIGH_HEAD_TC[1] * rise ** 2))
    return 2 * head + values["sw_sky130_fd_pr__res_xhigh_po_rs"] * (length - XHIGH_SHORTENING) / weff


def parallel(first, second):
    return first * second / (first + second)


def bits(code):
    return [(code >> bit) & 1 for bit in range(len(SEGMENTS))]


def feedback(sizes, unit, bypass, code):
    """RF of a code: the units in the string, each bypassed segment in parallel with its switch."""
    total = sizes["rf_min_units"] * unit
    for bit, (steps, inside) in enumerate(zip(SEGMENTS, bits(code))):
        segment = steps * sizes["rf_step_units"] * unit
        total += segment if inside else parallel(segment, bypass[bit])
    return total


def expected(sizes, corner, values):
    """Model figures of the corner: the unit and bias resistors, and each VBOOST's switches and codes."""
    table = devices.load(corner.name)
    unit = unit_resistance(values, sizes["rf_width"], sizes["rf_unit_length"], corner.temp)
    rb = bias_resistance(values, sizes["rbias_width"], sizes["rbias_length"], corner.temp)
    arguments = (table, sizes["current"] * 1e-6, (sizes["nfet_width"], sizes["nfet_length"]),
                 (sizes["pfet_width"], sizes["pfet_length"]), sizes["cp"] * 1e-12)
    _, point = model.tia_half(*arguments, unit, rb)
    rows = {}
    for boost in BOOSTS.get(corner.name, (LOWEST_BOOST,)):
        # the three switches are alike and sit at the input's level
        bypass = table.switch_resistance(boost, point["vin"], sizes["switch_length"], sizes["switch_width"])
        for code in CODES:
            rf = feedback(sizes, unit, [bypass] * len(SEGMENTS), code)
            half, _ = model.tia_half(*arguments, rf, rb)
            rows[boost, code] = {"rf": rf, "half": half, "bypass": bypass}
    return {"unit": unit, "rb": rb, "point": point, "rows": rows}


# bench

def bench_nets(index, code, boost_net):
    """The bench's net on each port of one instance."""
    nets = {port: f"{port}{index}" for port in ("inp", "inn", "outp", "outn")}
    nets.update({"vbp": "vbp", "vboost": boost_net, "vdd": "vdd", "vss": "0"})
    nets.update({f"code{bit}": "vdd" if inside else "0" for bit, inside in enumerate(bits(code))})
    return nets


def placements(corner):
    """(index, code, VBOOST) of each instance of the cell in a corner's bench."""
    boosts = BOOSTS.get(corner.name, (LOWEST_BOOST,))
    return [(slot * len(CODES) + code, code, boost) for slot, boost in enumerate(boosts) for code in CODES]


def probe_nodes(strings):
    """Nodes whose AC voltage the bench writes: the inputs, outputs and the ends of every bypass switch."""
    nodes = []
    for string in strings.values():
        for switch in string["switches"].values():
            nodes += [switch["nodes"][0], switch["nodes"][2]]
    return ["inp", "outp", "inn", "outn"] + sorted(set(nodes) - set(PORTS))


def node_name(node, index, nets):
    return nets[node] if node in nets else f"x{index}.{node}"


def ac_vectors(index, nets, probes):
    return [f"{part}(v({node_name(node, index, nets)}))" for node in probes for part in ("real", "imag")]


def deck(kit, corner, cell_path, extra, sizes, vbp, found, probes):
    lines = [f"* {CELL} bench at {corner.name}", kit.corner_library(corner.process)]
    lines += [f".include {path}" for path in extra]
    lines += [f".temp {corner.temp:g}", f".include {cell_path}", f"vdd vdd 0 dc {number(corner.vdd)}",
              f"vbp vbp 0 dc {vbp:.9g}"]
    boosts = BOOSTS.get(corner.name, (LOWEST_BOOST,))
    lines += [f"vboost{slot} boost{slot} 0 dc {number(boost)}" for slot, boost in enumerate(boosts)]
    printed = ["v(vdd)", "v(vbp)"] + [f"v(boost{slot})" for slot in range(len(boosts))]
    nodes = internal_nodes(found)
    written = []
    for index, code, boost in placements(corner):
        nets = bench_nets(index, code, f"boost{boosts.index(boost)}")
        lines.append(f"x{index} {' '.join(nets[port] for port in PORTS)} {CELL}")
        lines += [f"iinp{index} 0 inp{index} dc 0 ac 1", f"iinn{index} 0 inn{index} dc 0 ac 1"]
        printed += [f"v({nets[port]})" for port in ("inp", "inn", "outp", "outn")]
        printed += [f"v(x{index}.{node})" for node in nodes]
        written.append(f"wrdata ac{index}.txt {' '.join(ac_vectors(index, nets, probes))}")
    lines += [f"vunit unit 0 dc {PROBE}",
              f"xunit unit 0 0 {RESISTORS['high']} w={number(sizes['rf_width'])} l={number(sizes['rf_unit_length'])}",
              f"vbias bias 0 dc {PROBE}",
              f"xbias bias 0 0 {RESISTORS['xhigh']} w={number(sizes['rbias_width'])} "
              f"l={number(sizes['rbias_length'])}"]
    printed += ["i(vunit)", "i(vbias)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "op"]
    lines += [f"print {' '.join(printed[start:start + 20])} >> op.txt" for start in range(0, len(printed), 20)]
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", *written, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def voltages_of(printed, index, nets, nodes, where):
    """Voltage of every node of one instance, by the cell's node names."""
    voltages = {}
    for node in [*PORTS, *nodes]:
        name = node_name(node, index, nets)
        if name == "0":
            voltages[node] = 0.0
            continue
        key = f"v({name})"
        if key not in printed:
            raise DesignError(f"{where} printed no {key}")
        voltages[node] = printed[key]
    return voltages


def read_ac(path, index, nets, probes, where):
    vectors = ac_vectors(index, nets, probes)
    columns = devices.read_columns(path, vectors, where)
    if columns[vectors[0]].shape != (1,):
        raise DesignError(f"{path} for {where} holds more than the one frequency")
    return {node: complex(columns[vectors[2 * slot]][0], columns[vectors[2 * slot + 1]][0])
            for slot, node in enumerate(probes)}


def simulate(kit, corner, folder, netlist, sizes, extra):
    found = instances(netlist)
    strings = feedback_strings(found, sizes)
    probes = probe_nodes(strings)
    values = corner_values(kit, corner, extra)
    figures = expected(sizes, corner, values)
    folder.mkdir(parents=True, exist_ok=True)
    cell_path = folder / f"{CELL}.spice"
    cell_path.write_text(netlist)
    where = f"the {CELL} bench at {corner.name}"
    spice.run(deck(kit, corner, cell_path, extra, sizes, figures["point"]["vbp"], found, probes), folder, where,
              allowed=GMIN_STEPPING)
    printed = devices.read_printed(folder / "op.txt", where)
    boosts = BOOSTS.get(corner.name, (LOWEST_BOOST,))
    placed = []
    for index, code, boost in placements(corner):
        nets = bench_nets(index, code, f"boost{boosts.index(boost)}")
        placed.append({
            "index": index, "code": code, "boost": boost,
            "voltages": voltages_of(printed, index, nets, internal_nodes(found), where),
            "ac": read_ac(folder / f"ac{index}.txt", index, nets, probes, where),
        })
    currents = {}
    for name in ("vunit", "vbias"):
        if f"i({name})" not in printed:
            raise DesignError(f"{where} printed no i({name})")
        currents[name] = -printed[f"i({name})"]
    return {"corner": corner, "found": found, "strings": strings, "expected": figures, "placed": placed,
            "unit": PROBE / currents["vunit"], "rb": PROBE / currents["vbias"]}


@pytest.fixture(scope="module")
def simulated(netlist, sized, kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("tia")
    extras = corner_files(kit)
    listed = devices.corners()
    with ThreadPoolExecutor(max_workers=len(listed)) as pool:
        found = list(pool.map(lambda corner: simulate(kit, corner, folder / corner.name, netlist, sized["tia"],
                                                      extras[corner.name]), listed))
    return {entry["corner"].name: entry for entry in found}


# figures of the simulation

def stresses(found, voltages):
    """The largest voltage between two terminals of each device."""
    spans = {}
    for name, nodes, _, _ in found:
        missing = [node for node in nodes if node not in voltages]
        if missing:
            raise DesignError(f"no voltage of {', '.join(missing)} at {name}")
        levels = [voltages[node] for node in nodes]
        spans[name] = max(levels) - min(levels)
    return spans


def overstressed(spans, limit=STRESS_LIMIT):
    return {name: span for name, span in spans.items() if span > limit}


def worst(spans):
    name = max(spans, key=spans.get)
    return name, spans[name]


def shifter_errors(shifter_nets, voltages, code, boost):
    """Shifter outputs further than LEVEL_LIMIT from the rail they should sit on."""
    errors = []
    for bit, inside in enumerate(bits(code)):
        nets = shifter_nets[bit]
        for net, level in ((nets["bypass"], 0.0 if inside else boost), (nets["keep"], boost if inside else 0.0)):
            if net not in voltages:
                raise DesignError(f"no voltage of shifter output {net}")
            if abs(voltages[net] - level) > LEVEL_LIMIT:
                errors.append((net, voltages[net], level))
    return errors


def half_figures(placed, half):
    """Input resistance, gain and RF of a half driven by 1 A of AC current."""
    vin, vout = placed["ac"][f"in{half}"], placed["ac"][f"out{half}"]
    return {"r_bb": abs(vin), "gain": abs(vout / vin), "rf": (vin - vout).real}


def switch_resistance(entry, placed, half, bit, sizes):
    """On-resistance of a conducting bypass switch, its segment's own units taken out of the measured drop."""
    switch = entry["strings"][half]["switches"][bit]
    ac = placed["ac"]
    drop = abs((ac[switch["nodes"][0]] - ac[switch["nodes"][2]]).real)
    segment = SEGMENTS[bit] * sizes["rf_step_units"] * entry["unit"]
    return 1 / (1 / drop - 1 / segment)


def relative(found, wanted):
    return found / wanted - 1


# helpers against made-up inputs

PAIR = [("xa", ["a", "b"], "r", {}), ("xb", ["c", "d"], "r", {})]


@pytest.mark.parametrize("first, second", [(1.79, 1.81), (1.81, 1.79)])
def test_worst_stress_in_either_order(first, second):
    spans = stresses(PAIR, {"a": first, "b": 0.0, "c": 0.0, "d": second})
    assert worst(spans) == (("xb", second) if second > first else ("xa", first))
    assert set(overstressed(spans)) == {"xb" if second > first else "xa"}


def test_stress_at_the_limit_passes():
    assert overstressed(stresses(PAIR, {"a": STRESS_LIMIT, "b": 0.0, "c": 0.2, "d": 0.0})) == {}
    assert set(overstressed(stresses(PAIR, {"a": STRESS_LIMIT + 1e-3, "b": 0.0, "c": 0.2, "d": 0.0}))) == {"xa"}


def test_stress_without_a_node_voltage_fails():
    with pytest.raises(DesignError, match="no voltage of d at xb"):
        stresses(PAIR, {"a": 1.0, "b": 0.0, "c": 0.0})


def test_shifter_levels_just_past_the_limit():
    nets = {bit: {"bypass": f"bypass{bit}", "keep": f"keep{bit}"} for bit in range(3)}
    # code 5: bits 0 and 2 in, bit 1 bypassed
    levels = {"bypass0": 0.0, "keep0": 1.4, "bypass1": 1.4, "keep1": 0.0, "bypass2": 0.0, "keep2": 1.4}
    assert shifter_errors(nets, levels, 5, 1.4) == []
    assert shifter_errors(nets, {**levels, "bypass1": 1.4 - 0.0099}, 5, 1.4) == []
    assert [error[0] for error in shifter_errors(nets, {**levels, "bypass1": 1.4 - 0.0101}, 5, 1.4)] == ["bypass1"]
    assert [error[0] for error in shifter_errors(nets, {**levels, "keep2": 1.4 - 0.0101}, 5, 1.4)] == ["keep2"]
    with pytest.raises(DesignError, match="no voltage of shifter output keep1"):
        shifter_errors(nets, {name: value for name, value in levels.items() if name != "keep1"}, 5, 1.4)


def test_garbled_operating_point_fails(tmp_path):
    with pytest.raises(DesignError, match="cannot be read"):
        devices.read_printed(CASES / "tia_op_garbled.txt", "a garbled print")
    with pytest.raises(DesignError, match="printed no v\\(x0.gatep\\)"):
        voltages_of(devices.read_printed(CASES / "tia_op_short.txt", "a short print"), 0,
                    bench_nets(0, 0, "boost0"), ["gatep"], "a short print")


def test_corner_files_name_the_kit_files(kit):
    files = corner_files(kit)
    assert [path.name for path in files["ss_cold"]] == ["parameters_res_high.spice", "parameters_cap_high.spice"]
    assert [path.name for path in files["ff_hot"]] == ["parameters_res_low.spice", "parameters_cap_low.spice"]
    assert files["tt"] == files["sf_cold"] == files["fs_hot"] == []


def test_feedback_of_the_codes():
    sizes = {"rf_min_units": 5, "rf_step_units": 1}
    assert feedback(sizes, 1000.0, [math.inf] * 3, 7) == 12000.0
    assert feedback(sizes, 1000.0, [1e-9] * 3, 0) == pytest.approx(5000.0)
    # a switch as large as its segment halves it
    assert feedback(sizes, 1000.0, [1000.0, 2000.0, 4000.0], 0) == pytest.approx(8500.0)


# the bench at every corner

@pytest.mark.parametrize("corner", CORNERS)
def test_unit_resistors_against_the_kit_equations(simulated, corner):
    entry = simulated[corner]
    assert entry["unit"] == pytest.approx(entry["expected"]["unit"], rel=UNIT_LIMIT, abs=0)
    assert entry["rb"] == pytest.approx(entry["expected"]["rb"], rel=UNIT_LIMIT, abs=0)


@pytest.mark.parametrize("corner", CORNERS)
def test_shifter_outputs_sit_on_the_rails(simulated, corner):
    entry = simulated[corner]
    nets = shifters(entry["found"])
    for placed in entry["placed"]:
        assert shifter_errors(nets, placed["voltages"], placed["code"], placed["boost"]) == [], placed["code"]


@pytest.mark.parametrize("corner", CORNERS)
def test_no_device_sees_more_than_1v8(simulated, corner):
    entry = simulated[corner]
    for placed in entry["placed"]:
        spans = stresses(entry["found"], placed["voltages"])
        assert len(spans) == len(entry["found"])
        assert overstressed(spans) == {}, (placed["code"], placed["boost"])


@pytest.mark.parametrize("corner", CORNERS)
def test_feedback_against_the_model(simulated, corner):
    entry = simulated[corner]
    for placed in entry["placed"]:
        row = entry["expected"]["rows"][placed["boost"], placed["code"]]
        for half in HALVES:
            found = half_figures(placed, half)
            where = f"half {half}, code {placed['code']}, VBOOST {placed['boost']}"
            assert found["rf"] == pytest.approx(row["rf"], rel=RF_LIMIT, abs=0), where
            assert found["r_bb"] == pytest.approx(row["half"].r_bb, rel=MODEL_LIMIT, abs=0), where
            assert found["gain"] == pytest.approx(abs(row["half"].gain), rel=MODEL_LIMIT, abs=0), where


@pytest.mark.parametrize("corner", CORNERS)
def test_gain_rises_with_the_code(simulated, corner):
    entry = simulated[corner]
    for boost in BOOSTS.get(corner, (LOWEST_BOOST,)):
        modelled = [abs(entry["expected"]["rows"][boost, code]["half"].gain) for code in CODES]
        assert all(np.diff(modelled) > 0), modelled
        for half in HALVES:
            placed = sorted((item for item in entry["placed"] if item["boost"] == boost), key=lambda item: item["code"])
            gains = [half_figures(item, half)["gain"] for item in placed]
            assert all(np.diff(gains) > 0), (half, gains)


def bypass_shares(entry, sizes, boost):
    """Each conducting bypass switch's resistance over one R_step, the worst of its codes, by half and bit."""
    step = sizes["rf_step_units"] * entry["unit"]
    shares = {}
    for placed in entry["placed"]:
        if placed["boost"] != boost:
            continue
        for half in HALVES:
            for bit, inside in enumerate(bits(placed["code"])):
                if not inside:
                    share = switch_resistance(entry, placed, half, bit, sizes) / step
                    shares[half, bit] = max(shares.get((half, bit), 0.0), share)
    return shares


def test_bypass_switch_check_catches_an_undersized_switch(simulated, sized):
    # the hand-made design's 10/0.15 um switch is 1.54 kohm at ss_cold with VBOOST at 1.4 V,
    # past a quarter of its one-unit R_step
    shares = bypass_shares(simulated["ss_cold"], sized["tia"], LOWEST_BOOST)
    assert len(shares) == len(HALVES) * len(SEGMENTS)
    assert max(shares.values()) > SWITCH_SHARE, shares


def test_bypass_switches_of_the_sized_design_at_ss_cold(sized_design, kit, tmp_path):
    sizes = design.load(sized_design)
    corner = next(corner for corner in devices.corners() if corner.name == "ss_cold")
    entry = simulate(kit, corner, tmp_path, WRITERS[CELL](sizes, kit), sizes["tia"], corner_files(kit)["ss_cold"])
    shares = bypass_shares(entry, sizes["tia"], LOWEST_BOOST)
    assert len(shares) == len(HALVES) * len(SEGMENTS)
    assert max(shares.values()) <= SWITCH_SHARE, shares


# the load on VBOOST

# the shifters' off pfets hold VBOOST across them; as lvt devices two TIAs drew about 4 uA at fs_hot
VBOOST_LOAD = 100e-9


def vboost_load(kit, corner, folder, netlist, extra, code):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}.spice").write_text(netlist)
    lines = [f"* {CELL} load on vboost at {corner.name}", kit.corner_library(corner.process)]
    lines += [f".include {path}" for path in extra]
    lines += [f".temp {corner.temp:g}", f".include {CELL}.spice", f"vdd vdd 0 dc {corner.vdd:g}",
              "vboost vboost 0 dc 1.7", "vbp vbp 0 dc 0.6",
              *(f"vcode{bit} code{bit} 0 dc {corner.vdd * inside:g}" for bit, inside in enumerate(bits(code))),
              f"x0 inp inn outp outn vbp vboost code0 code1 code2 vdd 0 {CELL}",
              ".control", "op", "print i(vboost)", ".endc", ".end"]
    printed = spice.run("\n".join(lines) + "\n", folder, f"the {CELL} load on vboost at {corner.name}")
    found = re.search(r"(?m)^i\(vboost\)\s*=\s*(\S+)$", printed)
    if not found:
        raise DesignError(f"the {CELL} load on vboost at {corner.name} printed no i(vboost)")
    return -float(found.group(1))


@pytest.mark.parametrize("corner", [corner.name for corner in devices.corners()])
def test_vboost_load_at_the_window_top(netlist, sized, kit, tmp_path, corner):
    found = vboost_load(kit, next(item for item in devices.corners() if item.name == corner), tmp_path, netlist,
                        corner_files(kit)[corner], sized["tia"]["default_code"])
    assert abs(found) < VBOOST_LOAD
