"""SPICE netlists from jinja2 templates, one .subckt per cell."""

from pathlib import Path

import jinja2

from jerboa.cells import mixer_geometry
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


WRITERS = {"jerboa_mixer": mixer}
