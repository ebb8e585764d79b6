"""Capacitance to ground of the mixer's rf and bb0 nodes, measured in ngspice and worked out by hand."""

import argparse
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from jerboa import DesignError, design as designs, pdk, spice
from jerboa.cells import mixer_geometry
from jerboa.layout import mixer
from jerboa.layout.mosfet import INNER, OUTER
from jerboa.pdk import DEVICES, LAYERS, fet_parameters, logical_lines, tech_rules

NODES = ("rf", "bb0")
CORNER = "tt"
# far below the RC corners of the cell, so Im(Y) / (2 pi f) is the capacitance
FREQUENCY = 1e6
# rf and the baseband nodes sit here; gates and vss at 0 V keep every switch off
SIGNAL_BIAS = 0.5
BAND = 0.10
PHASE_LIMIT = 1.0    # degrees between the admittance and a pure capacitance
TIMEOUT = 120        # seconds, a guard against a hung ngspice

# one switch per baseband port
SWITCHES = sum(port.startswith("bb") for port in mixer.PORTS)
# the switch terminal that each node reaches, as drawn by jerboa.layout.mixer
TERMINALS = {"rf": "b", "bb0": "a"}

FEMTO = 1e-15
ATTO = 1e-18


# ngspice measurement

def subcircuit(text, path, cell=None):
    """Name and ports of the .subckt that is measured: cell, or the only one in the file."""
    found = {}
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise DesignError(f"{path}: a .subckt line has no name")
            found[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    if not found:
        raise DesignError(f"{path} defines no .subckt")
    if cell is None:
        if len(found) > 1:
            raise DesignError(f"{path} defines {len(found)} subcircuits ({', '.join(found)}); name the cell")
        cell = next(iter(found))
    cell = cell.lower()
    if cell not in found:
        raise DesignError(f"{path} has no .subckt {cell}")
    return cell, found[cell]


def mixer_bias(ports):
    """rf and the baseband nodes at SIGNAL_BIAS, every other port at 0 V."""
    return {port: SIGNAL_BIAS if port == "rf" or port.startswith("bb") else 0.0 for port in ports}


def deck(netlist, cell, ports, node, bias, library, frequency):
    lines = [f"* capacitance of {cell} {node}"]
    if library:
        lines.append(library)
    lines.append(f'.include "{netlist}"')
    lines.append(f"xdut {' '.join(f'p_{port}' for port in ports)} {cell}")
    for index, port in enumerate(ports):
        level = bias.get(port, 0.0)
        if port == node:
            lines.append(f"vprobe p_{port} 0 dc {level} ac 1")
        else:
            lines.append(f"vhold{index} p_{port} 0 dc {level}")
    lines += [
        ".control",
        "set num_threads=1",
        f"ac lin 1 {frequency} {frequency}",
        "let admittance = -vprobe#branch",
        "let conductance = real(admittance)",
        "let susceptance = imag(admittance)",
        'echo "admittance $&conductance $&susceptance" > result.txt',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_admittance(run, where):
    """Conductance and susceptance in S from the run's result file."""
    result = run / "result.txt"
    if not result.is_file():
        raise DesignError(f"ngspice wrote no result for {where}")
    lines = result.read_text().splitlines()
    if len(lines) != 1:
        raise DesignError(f"ngspice result for {where} has {len(lines)} lines, expected one")
    words = lines[0].split()
    try:
        if len(words) != 3 or words[0] != "admittance":
            raise ValueError
        conductance, susceptance = float(words[1]), float(words[2])
    except ValueError:
        raise DesignError(f"ngspice result for {where} cannot be read: {lines[0]!r}") from None
    if not (math.isfinite(conductance) and math.isfinite(susceptance)):
        raise DesignError(f"ngspice result for {where} is not finite: {lines[0]!r}")
    return conductance, susceptance


def measure(netlist, node, bias=None, cell=None, kit=None, frequency=FREQUENCY, timeout=TIMEOUT):
    """Capacitance in F from node to ground, every other port of the cell held at its DC bias."""
    path = Path(netlist)
    if not path.is_file():
        raise DesignError(f"netlist {path} does not exist")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise DesignError(f"netlist {path} is not text: {error}") from None
    cell, ports = subcircuit(text, path, cell)
    node = node.lower()
    if node not in ports:
        raise DesignError(f"node {node!r} is not a port of {cell} in {path}; its ports are {' '.join(ports)}")
    bias = mixer_bias(ports) if bias is None else {port.lower(): level for port, level in bias.items()}
    strangers = sorted(set(bias) - set(ports))
    if strangers:
        raise DesignError(f"bias names {', '.join(strangers)}, which are not ports of {cell}")
    where = f"{cell} {node} in {path}"

    # The kit's library takes seconds to read, so a netlist of ideal elements runs without it.
    library = None
    if re.search(r"\bsky130_fd_pr__", text, re.I):
        library = (kit or pdk.Kit()).corner_library(CORNER)

    with tempfile.TemporaryDirectory(prefix="jerboa-capacitance-") as scratch:
        run = Path(scratch)
        # spice.run fails on any error that ngspice reports
        spice.run(deck(path.resolve(), cell, ports, node, bias, library, frequency), run, where, timeout)
        conductance, susceptance = read_admittance(run, where)

    phase = math.degrees(math.atan2(susceptance, conductance))
    if abs(phase - 90.0) > PHASE_LIMIT:
        raise DesignError(
            f"admittance of {where} has a phase of {phase:.2f} degrees at {frequency:g} Hz, more than "
            f"{PHASE_LIMIT} degrees from a pure capacitance; a series resistance or a leak spoils the reading"
        )
    return susceptance / (2 * math.pi * frequency)


def compare(first, second, band=BAND):
    """Whether the larger of two positive values lies within band above the smaller."""
    for value in (first, second):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DesignError(f"cannot compare {value!r}: capacitances must be positive and finite")
    return max(first, second) <= (1 + band) * min(first, second)


# Magic's rules for the wiring term

def wiring_rules(kit):
    """Magic's nominal rules, with every one that the wiring term reads."""
    rules = tech_rules(kit)
    # every rule the wiring term reads
    needed = []
    for level, layer in enumerate(CONDUCTORS):
        if layer in WIRES:
            needed += [("areacap", layer), ("perimeter", layer), ("sidewall", layer)]
            needed += [(kind, (layer, lower)) for lower in CONDUCTORS[:level] for kind in ("overlap", "sideoverlap")]
    missing = [f"default{kind} {key}" for kind, key in needed if key not in getattr(rules, kind)]
    if missing or rules.halo <= 0:
        path = kit.tech / "magic" / f"{kit.name}.tech"
        raise DesignError(f"{path} lacks {', '.join(missing) or 'sidehalo'} in its nominal style")
    return rules


# drawn layout

CONDUCTORS = ("diff", "poly", "li", "met1", "met2", "met3", "met4")
WIRES = ("li", "met1", "met2", "met3", "met4")
CUTS = (
    ("licon", ("diff", "poly"), "li"),
    ("mcon", ("li",), "met1"),
    ("via", ("met1",), "met2"),
    ("via2", ("met2",), "met3"),
    ("via3", ("met3",), "met4"),
)


def um2(region):
    return region.area() * 1e-6


def um(edges):
    return edges.length() * 1e-3


class Drawing:
    """Merged conductors and cuts of one flat cell, with its port labels."""

    def __init__(self, layout):
        cell = layout.top_cell()
        if layout.dbu != 0.001:
            raise DesignError(f"layout database unit is {layout.dbu} um, expected 0.001")

        def shapes(name):
            index = layout.find_layer(db.LayerInfo(*LAYERS[name]))
            return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

        drawn = {name: shapes(name) for name in ("diff", "tap", "poly", "li", "met1", "met2", "met3", "met4",
                                                 "licon", "mcon", "via", "via2", "via3", "capm")}
        self.capm = drawn["capm"]
        self.conductors = {name: drawn[name] for name in CONDUCTORS}
        # source and drain regions and taps, apart from the gates
        self.conductors["diff"] = ((drawn["diff"] - drawn["poly"]) + drawn["tap"]).merged()
        self.cuts = {name: drawn[name] for name, _, _ in CUTS}
        # a via3 on capm lands on the MIM's top plate, not on the met3 below
        self.cuts["via3"] = drawn["via3"] - drawn["capm"]
        self.labels = {}
        for metal in ("met1", "met2", "met3", "met4"):
            index = layout.find_layer(db.LayerInfo(*LAYERS[f"{metal}.label"]))
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    self.labels.setdefault(shape.text.string.lower(), []).append((metal, shape.text.trans.disp))

    def node(self, name):
        """The conductors of one labelled net, traced through every cut, by layer."""
        if len(self.labels.get(name, [])) != 1:
            raise DesignError(f"the drawn cell has {len(self.labels.get(name, []))} labels {name!r}, expected one")
        metal, point = self.labels[name][0]
        seed = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        traced = {layer: db.Region() for layer in CONDUCTORS}
        traced[metal] = self.conductors[metal].interacting(seed)
        if traced[metal].is_empty():
            raise DesignError(f"label {name!r} does not sit on {metal}")
        count = -1
        while count != sum(region.count() for region in traced.values()):
            count = sum(region.count() for region in traced.values())
            for cut, lowers, upper in CUTS:
                for lower in lowers:
                    joined = self.cuts[cut].interacting(traced[lower]) + self.cuts[cut].interacting(traced[upper])
                    traced[lower] = (traced[lower] + self.conductors[lower].interacting(joined)).merged()
                    traced[upper] = (traced[upper] + self.conductors[upper].interacting(joined)).merged()
        return traced


def wiring(drawing, node, rules):
    """Wiring capacitance in F of one traced node, by the plain rules of Magic's extraction.

    Area over another net's conductor takes that pair's overlap density, and area over
    nothing the density to substrate; the nearest conductor below shields the rest.
    Edges fringe onto the conductor beneath them or onto the substrate, and face other
    nets on their own layer with the sidewall rule C = k L / (d + offset) within the halo.
    """
    terms = {"plate": 0.0, "wiring_area": 0.0, "wiring_fringe": 0.0, "wiring_sidewall": 0.0}
    halo = round(rules.halo * 1000)
    for level, layer in enumerate(CONDUCTORS):
        own = node[layer]
        if layer not in WIRES or own.is_empty():
            continue
        exposed, edges = own, own.edges()

        # Magic counts met4 over met3 across the capm area, though capm lies between and the
        # kit's MIM model holds that capacitance already. We keep the over-count, as Magic does.
        if layer == "met4":
            terms["plate"] += um2(own & drawing.capm) * rules.overlap[("met4", "met3")] * ATTO
            exposed = own - drawing.capm

        # area and edges, down to the nearest conductor
        for lower in reversed(CONDUCTORS[:level]):
            beneath = drawing.conductors[lower]
            foreign = beneath - node[lower]
            terms["wiring_area"] += um2(exposed & foreign) * rules.overlap[(layer, lower)] * ATTO
            exposed = exposed - beneath
            over = edges.inside_part(beneath)
            terms["wiring_fringe"] += um(over.inside_part(foreign)) * rules.sideoverlap[(layer, lower)] * ATTO
            edges = edges - over
        terms["wiring_area"] += um2(exposed) * rules.areacap[layer] * ATTO
        terms["wiring_fringe"] += um(edges) * rules.perimeter[layer] * ATTO

        # facing edges of other nets on the same layer
        scale, offset = rules.sidewall[layer]
        others = drawing.conductors[layer] - own
        pairs = own.separation_check(others, halo, metrics=db.Metrics.Projection, shielded=True)
        for pair in pairs.each():
            terms["wiring_sidewall"] += scale * pair.first.length() * 1e-3 / (pair.distance() * 1e-3 + offset) * ATTO
    return terms


# hand calculation

JUNCTION = ("cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs", "cgdo")


def diffusion(terminal, width, fingers):
    """Drawn area in um2, outer perimeter and gate edge in um of one switch terminal.

    Regions are numbered from the left as jerboa.layout.mosfet draws them; even ones
    form terminal 'a' and odd ones 'b'. An end region is OUTER wide and an inner one
    INNER, each a finger tall.
    """
    finger = width / fingers
    area = perimeter = gate_edge = 0.0
    for region in range(fingers + 1):
        if (region % 2 == 0) != (terminal == "a"):
            continue
        end = region in (0, fingers)
        span = OUTER if end else INNER
        area += span * finger
        perimeter += 2 * span + (finger if end else 0.0)
        gate_edge += finger * ((region > 0) + (region < fingers))
    return area, perimeter, gate_edge


def reverse_biased(capacitance, built_in, grading, bias=SIGNAL_BIAS):
    """A junction at reverse bias, C0 (1 + V / pb) ^ -mj as BSIM4 takes it."""
    return capacitance * (1 + bias / built_in) ** -grading


@dataclass
class Estimate:
    node: str
    terms: dict

    @property
    def total(self):
        return sum(self.terms.values())


def hand_calculation(design, kit):
    """Expected capacitance to ground of rf and bb0, in F, by named terms."""
    sizes = design["mixer"]
    geometry = mixer_geometry(design, kit)
    width, length, fingers = sizes["switch_width"], sizes["switch_length"], sizes["switch_fingers"]
    model = fet_parameters(kit, DEVICES["nfet_lvt"], length, geometry["finger"], JUNCTION)
    rules = wiring_rules(kit)
    drawing = Drawing(mixer.draw(design, kit))

    plates = {"rf": (geometry["cin_side"], sizes["cin_units"]), "bb0": (geometry["cbb_side"], 1)}
    switches = {"rf": SWITCHES, "bb0": 1}
    estimates = {}
    for node in NODES:
        side, count = plates[node]
        area, perimeter, gate_edge = (switches[node] * value for value in diffusion(TERMINALS[node], width, fingers))
        # BSIM4 takes the drain's junction parameters from the source's when the model
        # gives only those, as the kit's do. Its densities are per m2 and per m.
        terms = {
            "mim": count * kit.mim_capacitance(side, side) * FEMTO,
            "junction_area": reverse_biased(model["cjs"] * area * 1e-12, model["pbs"], model["mjs"]),
            "junction_sidewall": reverse_biased(model["cjsws"] * perimeter * 1e-6, model["pbsws"], model["mjsws"]),
            "junction_gate_edge": reverse_biased(model["cjswgs"] * gate_edge * 1e-6, model["pbswgs"], model["mjswgs"]),
            # the bias-dependent cgdl part would add about 5% to this term; we leave it out
            "gate_overlap": model["cgdo"] * gate_edge * 1e-6,
        }
        terms.update(wiring(drawing, drawing.node(node), rules))
        estimates[node] = Estimate(node=node, terms=terms)
    return estimates


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jerboa.capacitance",
                                     description="rf and bb0 capacitance: hand calculation against extraction")
    parser.add_argument("--design", default="build/design/jerboa_rx.json")
    parser.add_argument("--extracted", default="build/extracted/jerboa_mixer.spice")
    parser.add_argument("--kit", default=None, help="process kit under $PDK_ROOT (default: $PDK or sky130A)")
    options = parser.parse_args(argv)
    try:
        kit = pdk.Kit(options.kit)
        sizes = designs.load(options.design)
        measured = {node: measure(options.extracted, node, kit=kit) for node in NODES}
        estimates = hand_calculation(sizes, kit)
        verdicts = {node: compare(estimates[node].total, measured[node]) for node in NODES}
    except DesignError as error:
        print(f"capacitance: FAIL ({error})")
        return 2

    names = list(estimates[NODES[0]].terms)
    print(f"{'term (fF)':<20}" + "".join(f"{node:>12}" for node in NODES))
    for name in names:
        print(f"{name:<20}" + "".join(f"{estimates[node].terms[name] / FEMTO:>12.2f}" for node in NODES))
    print()
    print(f"{'node':<8}{'hand (fF)':>12}{'extracted (fF)':>16}{'ratio':>8}")
    for node in NODES:
        hand = estimates[node].total
        print(f"{node:<8}{hand / FEMTO:>12.1f}{measured[node] / FEMTO:>16.1f}{measured[node] / hand:>8.3f}")
    failed = [node for node in NODES if not verdicts[node]]
    if failed:
        print(f"capacitance: FAIL ({', '.join(failed)} outside {BAND:.0%} of the hand calculation)")
        return 1
    print("capacitance: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
