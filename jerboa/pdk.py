"""Kit facts: paths under $PDK_ROOT, layers, device names, corners and rules, and readers of its models and Magic tech file."""

import ast
import math
import os
import re
from dataclasses import dataclass, field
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
    "pfet": "sky130_fd_pr__pfet_01v8",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
    "res_high": "sky130_fd_pr__res_high_po",
    "res_xhigh": "sky130_fd_pr__res_xhigh_po",
}

# the kit models no narrower finger, no lvt pfet shorter than 0.35 um and no narrower poly resistor
NARROWEST_FINGER = 0.42
SHORTEST = {"nfet": 0.15, "pfet": 0.35}
NARROWEST_RESISTOR = 0.35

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

    def corner_library(self, process, mismatch=False):
        if process not in CORNER_SECTIONS:
            raise DesignError(f"process corner {process!r} is not one of {', '.join(CORNER_SECTIONS)}")
        # the _mm sections add each device's own threshold offset
        return f".lib {self.models} {process}{'_mm' if mismatch else ''}"

    def nominal(self, name):
        """A .param of the kit's typical library, read once per kit."""
        if not hasattr(self, "typical"):
            self.typical = model_parameters(self)
        return self.typical[name]

    def mim_density(self):
        """Area density in fF/um2 and the dimension growth dw in um of cap_mim_m3_1.

        The kit's model is C = ca (w + dw) (l + dw).
        """
        # the model takes w and l in um, so sw_cap_mim_ca is in F/um2
        ca = self.nominal("sw_cap_mim_ca") * 1e15
        dw = self.nominal("sw_cap_mim_dw") * 1e6
        return ca, dw

    def mim_capacitance(self, w, l):
        """Capacitance in fF of one cap_mim_m3_1 of w by l um, from the kit's densities."""
        ca, dw = self.mim_density()
        return ca * (w + dw) * (l + dw)


# SPICE text

def logical_lines(text):
    """Lines with comments dropped and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def assignments(text):
    """name = value pairs of a .param or .model statement, values kept as text."""
    depth, starts = 0, []
    matches = {match.start(): match for match in re.finditer(r"([A-Za-z_]\w*)\s*=(?!=)", text)}
    for position, character in enumerate(text):
        if position in matches and depth == 0:
            starts.append(matches[position])
        depth += character in "{("
        depth -= character in "})"
    pairs = {}
    for index, match in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        pairs[match.group(1).lower()] = text[match.end():end].strip()
    return pairs


OPERATORS = {
    ast.Add: lambda a, b: a + b,
    ast.Sub: lambda a, b: a - b,
    ast.Mult: lambda a, b: a * b,
    ast.Div: lambda a, b: a / b,
    ast.Pow: lambda a, b: a ** b,
}

FUNCTIONS = {
    "sqrt": math.sqrt,
    "abs": abs,
    "exp": math.exp,
    "log": math.log,
    "min": min,
    "max": max,
    # the nominal value of a Monte Carlo draw
    "gauss": lambda nominal, *spread: nominal,
    "agauss": lambda nominal, *spread: nominal,
}


class Parameters:
    """The .param values that one corner of the kit's combined library defines, evaluated on demand."""

    def __init__(self, texts):
        self.expressions = {}
        self.values = {}
        for text in texts:
            depth = 0
            for line in logical_lines(text):
                keyword = line.split()[0].lower()
                if keyword == ".subckt":
                    depth += 1
                elif keyword == ".ends":
                    depth -= 1
                elif keyword == ".param" and depth == 0:
                    self.expressions.update(assignments(line[len(".param"):]))

    def evaluate(self, expression, where):
        text = expression.replace("{", "(").replace("}", ")").strip().lower()
        try:
            tree = ast.parse(text, mode="eval")
        except SyntaxError:
            raise DesignError(f"cannot read {where} = {expression!r}") from None
        return self.walk(tree.body, where)

    def walk(self, node, where):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self.walk(node.operand, where)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self.walk(node.left, where), self.walk(node.right, where))
        if isinstance(node, ast.Name):
            return self[node.id]
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
            return FUNCTIONS[node.func.id](*(self.walk(argument, where) for argument in node.args))
        raise DesignError(f"cannot evaluate {ast.unparse(node)!r} in {where}")

    def __getitem__(self, name):
        if name not in self.values:
            if name not in self.expressions:
                raise DesignError(f"the kit's library defines no parameter {name}")
            # a placeholder catches a parameter that refers back to itself
            self.values[name] = None
            self.values[name] = self.evaluate(self.expressions[name], name)
        if self.values[name] is None:
            raise DesignError(f"parameter {name} of the kit's library refers back to itself")
        return self.values[name]


def corner_files(kit, corner="tt"):
    """The .lib section of the kit's combined library and the scalable model files it includes."""
    text = kit.models.read_text()
    section = re.search(rf"^\.lib\s+{corner}\s*$(.*?)^\.endl\s+{corner}\s*$", text, re.M | re.S | re.I)
    if not section:
        raise DesignError(f"{kit.models} has no .lib {corner} section")
    body = section.group(1)
    # the scalable models and their parameters live under continuous/; the other
    # includes of the section hold the kit's older discrete devices
    names = re.findall(r'^\.include\s+"?(continuous/[^"\s]+)"?', body, re.M | re.I)
    files = [kit.models.parent / name for name in names]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise DesignError(f"the kit's {corner} library includes missing files: {', '.join(missing)}")
    return body, files


def model_parameters(kit, corner="tt"):
    """The .param values of one corner of the kit's combined library."""
    body, files = corner_files(kit, corner)
    return Parameters([body] + [path.read_text() for path in files])


def fet_parameters(kit, device, length, width, names, corner="tt"):
    """Model parameters of device at one drawn length and finger width in um, from the kit's models."""
    body, files = corner_files(kit, corner)
    texts = [body] + [path.read_text() for path in files]
    parameters = Parameters(texts)
    for text in texts:
        match = re.search(rf"^\.subckt\s+{re.escape(device)}\b(.*?)^\.ends\s+{re.escape(device)}\b",
                          text, re.M | re.S | re.I)
        if match:
            break
    else:
        raise DesignError(f"the kit's {corner} library has no subcircuit {device}")
    lines = logical_lines(match.group(1))
    instance = next((line.split() for line in lines if line[0].lower() == "m"), None)
    if instance is None or len(instance) < 6:
        raise DesignError(f"subcircuit {device} has no transistor line")
    model = instance[5].lower()

    # BSIM4 bins are bounded in metres, lmin <= L < lmax and wmin <= W < wmax
    length_metres, width_metres = length * 1e-6, width * 1e-6
    for line in lines:
        words = line.split()
        if len(words) < 3 or words[0].lower() != ".model" or not words[1].lower().startswith(model + "."):
            continue
        values = assignments(" ".join(words[3:]))
        limits = [parameters.evaluate(values[key], f"{words[1]} {key}") for key in ("lmin", "lmax", "wmin", "wmax")]
        if limits[0] <= length_metres < limits[1] and limits[2] <= width_metres < limits[3]:
            missing = [name for name in names if name not in values]
            if missing:
                raise DesignError(f"model {words[1]} of {device} lacks {', '.join(missing)}")
            return {name: parameters.evaluate(values[name], f"{words[1]} {name}") for name in names}
    raise DesignError(f"no bin of {device} covers L = {length} um, W = {width} um")


# Magic's tech file

# Magic's type classes in the extract section, as the conductors we trace
CLASSES = {
    "allm4": "met4",
    "allm3": "met3",
    "allm2": "met2",
    "allm1": "met1",
    "allli": "li",
    "*poly": "poly",
    "allpolynonres": "poly",
    "allactivenonfet": "diff",
    "allactive": "diff",
}


@dataclass
class CapacitanceRules:
    """Magic's default capacitance rules, in aF/um2, aF/um and um."""

    areacap: dict = field(default_factory=dict)
    perimeter: dict = field(default_factory=dict)
    overlap: dict = field(default_factory=dict)
    sideoverlap: dict = field(default_factory=dict)
    sidewall: dict = field(default_factory=dict)
    halo: float = 0.0


def tech_rules(kit):
    """The nominal extraction style of the kit's Magic tech file."""
    path = kit.tech / "magic" / f"{kit.name}.tech"
    if not path.is_file():
        raise DesignError(f"kit {kit.name} has no Magic tech file at {path}")
    match = re.search(r"^extract\s*$(.*?)^end\s*$", path.read_text(), re.M | re.S)
    if not match:
        raise DesignError(f"{path} has no extract section")
    rules = CapacitanceRules()
    nominal = True
    for raw in match.group(1).splitlines():
        words = raw.split("#")[0].split()
        if not words:
            continue
        if words[0] == "variants":
            # blocks for "*" hold for every style; the nominal one is "()"
            listed = "".join(words[1:]).split(",")
            nominal = "*" in listed or "()" in listed
            continue
        if not nominal:
            continue
        if words[0] == "sidehalo":
            rules.halo = float(words[1])
        if not words[0].startswith("default") or len(words) < 4 or words[1] not in CLASSES:
            continue
        kind, layer = words[0][len("default"):], CLASSES[words[1]]
        if kind in ("areacap", "perimeter"):
            getattr(rules, kind)[layer] = float(words[3])
        elif kind == "sidewall":
            rules.sidewall[layer] = (float(words[3]), float(words[4]) if len(words) > 4 else 0.0)
        elif kind in ("overlap", "sideoverlap") and len(words) >= 6 and words[3] in CLASSES:
            getattr(rules, kind)[(layer, CLASSES[words[3]])] = float(words[5])

    return rules


# passive devices at a corner

RES_CAP = ("nom", "high", "low")


def corner_parameters(kit, process, res="nom", cap="nom"):
    """The .param values of a process section with the resistor and capacitor corner swapped in."""
    for name, value in (("res", res), ("cap", cap)):
        if value not in RES_CAP:
            raise DesignError(f"{name} corner {value!r} is not one of {', '.join(RES_CAP)}")
    body, files = corner_files(kit, process)
    swapped = []
    for path in files:
        if path.name == "parameters_res_nom.spice":
            path = path.with_name(f"parameters_res_{res}.spice")
        elif path.name == "parameters_cap_nom.spice":
            path = path.with_name(f"parameters_cap_{cap}.spice")
        if not path.is_file():
            raise DesignError(f"the kit has no {path}")
        swapped.append(path)
    return Parameters([body] + [path.read_text() for path in swapped])


class Passives:
    """cap_mim_m3_1, res_high_po and res_xhigh_po at one corner, from the kit's model equations."""

    def __init__(self, kit, process, temp, res="nom", cap="nom"):
        self.parameters = corner_parameters(kit, process, res, cap)
        self.temp = float(temp)

    def mim(self, w, l):
        """Capacitance in F of one w by l um capacitor."""
        grow = self.parameters["sw_cap_mim_dw"] * 1e6
        return self.parameters["sw_cap_mim_ca"] * (w + grow) * (l + grow)

    def mim_side(self, capacitance):
        """Side in um of a square capacitor of that many F."""
        grow = self.parameters["sw_cap_mim_dw"] * 1e6
        return math.sqrt(capacitance / self.parameters["sw_cap_mim_ca"]) - grow

    def high_po(self, w, l):
        """Resistance in ohm of one res_high_po of w by l um."""
        p = self.parameters
        polycd = p["sw_polycd"]
        # the kit adds 2 sw_polycd in m to a width in um, which we follow
        weff = w + (-0.001 + polycd * 2e6) - 0.0672 * max(0.69 - w, 0) + 2 * polycd
        # the head's sheet value is a .param inside the kit's subcircuit
        head = 345.8312 * p["sw_poly_head_res"] / (weff + 0.1558)
        body = p["sw_sky130_fd_pr__res_high_po_rs"] * (l + 0.247) / weff
        delta = self.temp - 30
        body *= 1 + p["tc1sky130_fd_pr__res_generic_pobody"] * delta + p["tc2sky130_fd_pr__res_generic_pobody"] * delta ** 2
        return head + body

    def high_po_length(self, w, resistance):
        """Length in um of a res_high_po of w um with that resistance; the value is linear in l."""
        head = self.high_po(w, 0.0)
        return (resistance - head) / (self.high_po(w, 1.0) - head)

    def xhigh_po_length(self, w, resistance):
        """Length in um of a res_xhigh_po of w um with that resistance at zero bias, as ngspice has it."""
        head = self.xhigh_po(w, 0.0)
        return (resistance - head) / (self.xhigh_po(w, 1.0) - head)

    def xhigh_po(self, w, l, physical=False):
        """Resistance in ohm of one res_xhigh_po of w by l um, at zero bias.

        The kit gives this resistor's value by an equation for r, and ngspice then leaves out
        the model's tc1 and tc2 (skywater-pdk issue 169, "ngspice does not apply tc1, tc2 to
        resistors with equation for r"), so in simulation it is flat over temperature. physical
        puts the temperature coefficients back, as silicon has them.
        """
        p = self.parameters
        rs = p["sw_sky130_fd_pr__res_xhigh_po_rs"]
        weff = w - 0.056 + 2 * p["sw_polycd"]
        narrow = weff - 0.0672 * max(0.69 - w, 0)
        delta = self.temp - 25 if physical else 0.0
        head = 188.2 / (narrow + 1.41) * p["sw_poly_head_res"] * (1 - 4.3e-4 * delta - 1.3e-5 * delta ** 2)
        body = rs * (l - 0.0592) / narrow * (1 + (-1.47e-3 - 5e-7 * rs) * delta + 2.7e-6 * delta ** 2)
        return 2 * head + body
