"""Sizes derived from a design that the netlist and the layout must agree on."""

from jerboa.layout.capacitor import mim_size
from jerboa.layout.mosfet import check_size


def mixer_geometry(design, kit):
    sizes = design["mixer"]
    check_size(sizes["switch_width"], sizes["switch_length"], sizes["switch_fingers"])
    cin_mim = (sizes["cin"] - sizes["cin_parasitic"]) / sizes["cin_units"]
    return {
        "finger": sizes["switch_width"] / sizes["switch_fingers"],
        "cbb_side": mim_size(sizes["cbb"] * 1000, kit),
        "cin_side": mim_size(cin_mim * 1000, kit),
    }
