"""Kit facts: paths under $PDK_ROOT, layers, device names, corners and rules."""

import os
import re
from pathlib import Path

from jerboa import DesignError

KITS = ("sky130A",)

# layer name: (GDS layer, datatype)
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "li.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "nwell": (64, 20),
    "areaid.sub": (81, 53),
}

DEVICES = {
    "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}

# Design rules the generators draw to, in um, named as in the kit's rule deck.
RULES = {
    "difftap.1": 0.15,   # diff and tap width
    "difftap.3": 0.27,   # diff and tap spacing
    "poly.1a": 0.15,     # poly width
    "poly.2": 0.21,      # poly spacing
    "poly.7": 0.25,      # diff extension past gate
    "poly.8": 0.13,      # poly endcap past diff
    "licon.1": 0.17,     # licon size
    "licon.2": 0.17,     # licon spacing
    "licon.5a": 0.04,    # diff enclosure of licon
    "licon.5c": 0.06,    # diff enclosure of licon, one direction
    "licon.7": 0.12,     # tap enclosure of licon, one direction
    "licon.8": 0.05,     # poly enclosure of licon
    "licon.8a": 0.08,    # poly enclosure of licon, one direction
    "licon.11": 0.055,   # licon on diff to gate
    "licon.14": 0.19,    # poly licon to diff
    "npc.enc": 0.1,      # npc enclosure of poly licon
    "li.1": 0.17,        # li width
    "li.3": 0.17,        # li spacing
    "li.5": 0.08,        # li enclosure of licon, one direction
    "ct.1": 0.17,        # mcon size
    "ct.2": 0.19,        # mcon spacing
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,        # met1 enclosure of mcon
    "m1.5": 0.06,        # met1 enclosure of mcon, one direction
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,     # met1 enclosure of via
    "via.5a": 0.085,     # met1 enclosure of via, one direction
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.3b": 0.28,       # spacing of met2 wider than m2.wide
    "m2.wide": 3.0,
    "m2.4": 0.055,       # met2 enclosure of via
    "m2.5": 0.085,
    "via2.1a": 0.2,
    "via2.2": 0.2,
    "via2.4": 0.04,      # met2 enclosure of via2
    "via2.5": 0.085,
    "m3.1": 0.3,
    "m3.2": 0.3,
    "m3.3cd": 0.4,       # spacing to wide met3
    "m3.4": 0.065,       # met3 enclosure of via2
    "via3.1": 0.2,
    "via3.2": 0.2,
    "via3.4": 0.06,      # met3 enclosure of via3
    "via3.5": 0.09,
    "m4.1": 0.3,
    "m4.2": 0.3,
    "m4.3": 0.065,       # met4 enclosure of via3
    "m4.5ab": 0.4,       # spacing to wide met4
    "capm.1": 1.0,
    "capm.2a": 0.84,
    "capm.2b": 1.2,      # bottom plate to bottom plate
    "capm.3": 0.14,      # met3 enclosure of capm
    "capm.4": 0.14,      # capm enclosure of via3
    "capm.5": 0.14,      # capm spacing to via3
    "capm.8": 0.1,       # capm spacing to via2
    "capm.11": 1.34,     # capm to unrelated met3, Magic's figure
    "nsdm.enc": 0.125,   # implant enclosure of diff and tap
    "nsdm.2": 0.38,
    "lvtn.1a": 0.38,
    "lvtn.enc": 0.18,    # lvtn enclosure of gate
    "tap.width": 0.41,   # tap width that fits a licon with tap enclosure
}

CORNER_SECTIONS = ("tt", "ss", "ff", "sf", "fs")


class Kit:
    """One process kit under $PDK_ROOT."""

    def __init__(self, name=None, root=None):
        name = name or os.environ.get("PDK", "sky130A")
        root = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk"))
        if name not in KITS:
            raise DesignError(f"kit {name!r} is not supported; jerboa draws for {', '.join(KITS)}")
        path = root / name
        if not path.is_dir():
            raise DesignError(f"kit {name!r} is not installed: {path} does not exist (check PDK_ROOT)")
        self.name = name
        self.path = path
        self.tech = path / "libs.tech"
        self.models = self.tech / "combined" / "sky130.lib.spice"
        if not self.models.is_file():
            raise DesignError(f"kit {name!r} has no model library at {self.models}")

    def corner_library(self, process):
        if process not in CORNER_SECTIONS:
            raise DesignError(f"process corner {process!r} is not one of {', '.join(CORNER_SECTIONS)}")
        return f".lib {self.models} {process}"

    def parameter(self, name, corner="nom"):
        """Nominal value of a .param in the kit's capacitor parameter file."""
        path = self.tech / "combined" / "continuous" / f"parameters_cap_{corner}.spice"
        text = path.read_text()
        match = re.search(rf"^\.param\s+{re.escape(name)}\s*=\s*\{{\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text, re.M)
        if not match:
            raise DesignError(f"parameter {name} not found in {path}")
        return float(match.group(1))

    def mim_density(self):
        """Area density in fF/um2 and the dimension growth dw in um of cap_mim_m3_1.

        The kit's model is C = ca (w + dw) (l + dw).
        """
        # the model takes w and l in um, so sw_cap_mim_ca is in F/um2
        ca = self.parameter("sw_cap_mim_ca") * 1e15
        dw = self.parameter("sw_cap_mim_dw") * 1e6
        return ca, dw

    def mim_capacitance(self, w, l):
        """Capacitance in fF of one cap_mim_m3_1 of w by l um, from the kit's densities."""
        ca, dw = self.mim_density()
        return ca * (w + dw) * (l + dw)
