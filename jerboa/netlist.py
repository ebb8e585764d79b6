"""SPICE netlists from jinja2 templates, one .subckt per cell."""

import math
from pathlib import Path

import jinja2

from jerboa import DesignError
from jerboa.cells import mixer_geometry
from jerboa.design import LO_STAGES
from jerboa.layout.capacitor import mim_size
from jerboa.layout.draw import snap
from jerboa.pdk import DEVICES, NARROWEST_FINGER, NARROWEST_RESISTOR, SHORTEST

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
RESISTORS = {"high": DEVICES["res_high"], "xhigh": DEVICES["res_xhigh"]}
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
        pfet_standard=DEVICES["pfet"],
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


# Each LO device is split into the fewest fingers of at most this width, as the device tables
# are, and its finger width rounds to the 5 nm grid.
WIDEST_FINGER = 5.0


def lo_fet(name, kind, width, length):
    fingers = max(1, math.ceil(width / WIDEST_FINGER - 1e-9))
    finger = snap(width / fingers)
    if finger < NARROWEST_FINGER - 1e-9:
        raise DesignError(f"[lo] {name}: a finger of {width / fingers:.3f} um is under the kit's {NARROWEST_FINGER} um")
    if length < SHORTEST[kind] - 1e-9:
        raise DesignError(f"[lo] {name}: L = {length} um is under the {SHORTEST[kind]} um of the kit's lvt {kind}")
    if abs(snap(length) - length) > 1e-9:
        raise DesignError(f"[lo] {name}: length {length} um must lie on the 5 nm grid")
    return {"width": number(finger * fingers), "length": number(length), "fingers": fingers}


def lo_inverter(sizes, name):
    """Both devices of a stage of [lo], its widths name_nfet_width and name_pfet_width."""
    return {kind[0]: lo_fet(f"{name}_{kind}", kind, sizes[f"{name}_{kind}_width"], sizes[f"{kind}_length"])
            for kind in ("nfet", "pfet")}


# the latch node that each phase's data inverter reads, so that data_k is high while lo_k may pulse
LO_DATA = {0: "c", 1: "a", 2: "b", 3: "e"}


def lo(design, kit):
    if "lo" not in design:
        raise DesignError(f"design {Path(design['source']).name} has no [lo] table, so jerboa_lo cannot be written")
    sizes = design["lo"]
    if sizes["rb_width"] < NARROWEST_RESISTOR - 1e-9:
        raise DesignError(f"[lo] rb_width of {sizes['rb_width']} um is under the kit's {NARROWEST_RESISTOR} um")
    return environment().get_template("jerboa_lo.spice").render(
        source=Path(design["source"]).name,
        nfet=DEVICES["nfet_lvt"],
        pfet=DEVICES["pfet_lvt"],
        mim=DEVICES["mim"],
        xhigh=RESISTORS["xhigh"],
        **{stage: lo_inverter(sizes, stage) for stage in LO_STAGES},
        phases=[{"index": index, "latch": LO_DATA[index], "clock": "iq"[index % 2]} for index in range(4)],
        cc_side=number(mim_size(sizes["cc"] * 1000, kit)),
        rb={"width": number(sizes["rb_width"]), "length": number(sizes["rb_length"])},
    )


def chain(start, first, first_units, tap, second, second_units, end):
    """The (left, right) nodes of each unit of a resistor string from start through tap to end."""
    nodes = [start, *(f"{first}{index}" for index in range(1, first_units)), tap,
             *(f"{second}{index}" for index in range(1, second_units)), end]
    return list(zip(nodes[:-1], nodes[1:]))


def bias(design, kit):
    for table in ("bias", "tia"):
        if table not in design:
            raise DesignError(f"design {Path(design['source']).name} has no [{table}] table, so jerboa_bias "
                              f"cannot be written")
    sizes, tia = design["bias"], design["tia"]
    share = sizes["core_share"]

    def copy(kind):
        width = snap(tia[f"{kind}_width"] * share)
        fingers = max(1, round(tia[f"{kind}_fingers"] * share))
        fet_size(f"core {kind}", kind, width, tia[f"{kind}_length"], fingers)
        return {"width": number(width), "length": number(tia[f"{kind}_length"]), "fingers": fingers}

    core = {"pfet": copy("pfet"), "nfet": copy("nfet")}
    unit = float(core["nfet"]["width"])
    core["wide"] = {"width": number(unit * sizes["core_ratio"]), "fingers": core["nfet"]["fingers"] * sizes["core_ratio"]}
    fet_size("replica pfet", "pfet", sizes["replica_pfet_width"], tia["pfet_length"], sizes["replica_pfet_fingers"])
    fet_size("replica nfet", "nfet", sizes["replica_nfet_width"], tia["nfet_length"], 1)
    if sizes["reference_width"] < NARROWEST_RESISTOR - 1e-9:
        raise DesignError(f"[bias] reference_width of {sizes['reference_width']} um is under the kit's "
                          f"{NARROWEST_RESISTOR} um")
    above = sizes["divider_above"]
    divider = chain("level", "below", sizes["divider_below"], "vb", "above", above, "vdd")
    sense_above = sizes["sense_above"]
    sense = chain("vboost", "sense_above", sense_above, "sense", "sense_below", sizes["sense_below"], "vss")
    fet_size("regulator pair", "nfet", sizes["pair_width"], tia["nfet_length"], 1)
    fet_size("regulator tail", "nfet", sizes["tail_width"], tia["nfet_length"], 1)
    fet_size("regulator mirror", "pfet", sizes["mirror_width"], tia["pfet_length"], 1)
    shunt_width = snap(sizes["mirror_width"] * sizes["shunt_fingers"])
    fet_size("regulator shunt", "pfet", shunt_width, tia["pfet_length"], sizes["shunt_fingers"])
    return environment().get_template("jerboa_bias.spice").render(
        source=Path(design["source"]).name,
        nfet=DEVICES["nfet_lvt"],
        pfet=DEVICES["pfet_lvt"],
        pfet_standard=DEVICES["pfet"],
        mim=DEVICES["mim"],
        xhigh=RESISTORS["xhigh"],
        share=number(share),
        ratio=sizes["core_ratio"],
        core=core,
        reference={"width": number(sizes["reference_width"]), "length": number(sizes["reference_length"])},
        replica={"pfet_width": number(sizes["replica_pfet_width"]), "pfet_fingers": sizes["replica_pfet_fingers"],
                 "nfet_width": number(sizes["replica_nfet_width"])},
        divider=divider,
        above=above,
        sense=sense,
        sense_above=sense_above,
        narrowest=number(NARROWEST_RESISTOR),
        unit_length=number(sizes["divider_unit_length"]),
        shunt_width=number(shunt_width),
        shunt_fingers=sizes["shunt_fingers"],
        **{key: number(sizes[key]) for key in ("decoupling_side", "flying_side", "charge_width", "output_width",
                                               "reservoir_side", "sense_unit_length", "pair_width", "tail_width",
                                               "mirror_width")},
    )


def rx(design, kit):
    missing = [table for table in ("lo", "tia", "bias") if table not in design]
    if missing:
        raise DesignError(f"design {Path(design['source']).name} has no [{'], ['.join(missing)}] table, "
                          f"so jerboa_rx cannot be composed")
    return environment().get_template("jerboa_rx.spice").render(source=Path(design["source"]).name)


WRITERS = {"jerboa_mixer": mixer, "jerboa_tia": tia, "jerboa_lo": lo, "jerboa_bias": bias, "jerboa_rx": rx}
