"""SPICE netlists from jinja2 templates, one .subckt per cell."""

from pathlib import Path

import jinja2

from jerboa import DesignError
from jerboa.cells import mixer_geometry
from jerboa.layout.capacitor import mim_size
from jerboa.layout.draw import snap
from jerboa.pdk import DEVICES

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )


def number(value):
    # every drawn size lies on the 5 nm grid, so six decimals hold it exactly
    return f"{round(value, 6):.12g}"


def mixer(design, kit):
    geometry = mixer_geometry(design, kit)
    sizes = design["mixer"]
    return environment().get_template("jerboa_mixer.spice").render(
        source=Path(design["source"]).name,
        nfet=DEVICES["nfet_lvt"],
        mim=DEVICES["mim"],
        length=number(sizes["switch_length"]),
        width=number(sizes["switch_width"]),
        fingers=sizes["switch_fingers"],
        cbb_side=number(geometry["cbb_side"]),
        cin_side=number(geometry["cin_side"]),
        cin_units=sizes["cin_units"],
    )


# poly resistors of the kit, not drawn by the mixer
RESISTORS = {
    "high": "sky130_fd_pr__res_high_po",
    "xhigh": "sky130_fd_pr__res_xhigh_po",
}
# the kit models no narrower finger, and no lvt pfet shorter than 0.35 um
SHORTEST = {"nfet": 0.15, "pfet": 0.35}
NARROWEST_FINGER = 0.42
NARROWEST_RESISTOR = 0.35
# units of RF_step in each switched segment, code bit k for segment k
SEGMENTS = (1, 2, 4)


def fet_size(name, kind, width, length, fingers):
    finger = width / fingers
    if finger < NARROWEST_FINGER - 1e-9:
        raise DesignError(f"[tia] {name}: a finger of {finger:.3f} um is under the kit's {NARROWEST_FINGER} um")
    if length < SHORTEST[kind] - 1e-9:
        raise DesignError(f"[tia] {name}: L = {length} um is under the {SHORTEST[kind]} um of the kit's lvt {kind}")
    if abs(snap(finger) - finger) > 1e-9 or abs(snap(length) - length) > 1e-9:
        raise DesignError(f"[tia] {name}: finger width {finger} um and length {length} um must lie on the 5 nm grid")


def feedback_string(half, sizes):
    """Resistor units and bypass switches of one half, from its output to its input.

    Nodes along the string are numbered from the output. The first rf_min_units units are
    always in, and segment k of SEGMENTS[k] times rf_step_units units sits across bypass switch k.
    """
    output_node, input_node = f"out{half}", f"in{half}"
    count = sizes["rf_min_units"] + sum(SEGMENTS) * sizes["rf_step_units"]
    nodes = [output_node] + [f"fb{half}{index}" for index in range(1, count)] + [input_node]
    units = list(zip(nodes[:-1], nodes[1:]))
    switches = []
    start = sizes["rf_min_units"]
    for bit, steps in enumerate(SEGMENTS):
        end = start + steps * sizes["rf_step_units"]
        switches.append((nodes[end], nodes[start], bit))
        start = end
    return {"name": half, "input": input_node, "output": output_node, "units": units, "switches": switches}


def tia(design, kit):
    if "tia" not in design:
        raise DesignError(f"design {Path(design['source']).name} has no [tia] table, so jerboa_tia cannot be written")
    sizes = design["tia"]
    for name, kind in (("nfet", "nfet"), ("pfet", "pfet"), ("switch", "nfet")):
        fet_size(name, kind, sizes[f"{name}_width"], sizes[f"{name}_length"], sizes[f"{name}_fingers"])
    for kind in ("nfet", "pfet"):
        fet_size(f"shifter_{kind}", kind, sizes[f"shifter_{kind}_width"], sizes[f"shifter_{kind}_length"], 1)
    for key in ("rf_width", "rbias_width"):
        if sizes[key] < NARROWEST_RESISTOR - 1e-9:
            raise DesignError(f"[tia] {key} of {sizes[key]} um is under the kit's {NARROWEST_RESISTOR} um")
    fet = {kind: {key: number(sizes[f"{kind}_{key}"]) for key in ("width", "length")}
           for kind in ("nfet", "pfet", "switch", "shifter_nfet", "shifter_pfet")}
    return environment().get_template("jerboa_tia.spice").render(
        source=Path(design["source"]).name,
        nfet=DEVICES["nfet_lvt"],
        pfet=DEVICES["pfet_lvt"],
        mim=DEVICES["mim"],
        high=RESISTORS["high"],
        xhigh=RESISTORS["xhigh"],
        fet=fet,
        fingers={kind: sizes[f"{kind}_fingers"] for kind in ("nfet", "pfet", "switch")},
        cp_side=number(mim_size(sizes["cp"] * 1000, kit)),
        rbias={"width": number(sizes["rbias_width"]), "length": number(sizes["rbias_length"])},
        rf={"width": number(sizes["rf_width"]), "length": number(sizes["rf_unit_length"])},
        halves=[feedback_string(half, sizes) for half in ("p", "n")],
        bits=range(len(SEGMENTS)),
    )


WRITERS = {"jerboa_mixer": mixer, "jerboa_tia": tia}
