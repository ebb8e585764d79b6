"""Multi-finger lvt nfet drawn from kit layers."""

from dataclasses import dataclass, field

import klayout.db as db

from jerboa import DesignError
from jerboa.layout.draw import cut_row, cuts, rect, snap
from jerboa.pdk import NARROWEST_FINGER, RULES

# diffusion between two gates: licon plus its gate spacing on both sides
INNER = snap(RULES["licon.1"] + 2 * RULES["licon.11"])
# diffusion beyond the last gate: gate spacing, licon and the diff enclosure in x
OUTER = snap(RULES["licon.11"] + RULES["licon.1"] + 0.065)
# poly bar above the diffusion for the gate contacts
BAR_GAP = 0.25
BAR_HEIGHT = 0.35
# met1 stripe wide enough to enclose a via on both sides
STRIPE = snap(RULES["via.1a"] + 2 * RULES["via.4a"])
STRIPE_OVERHANG = 0.02
# met2 bands sit 0.1 um inside each half of a finger and each must hold one via
BAND_INSET = 0.1
MIN_FINGER = snap(2 * (2 * BAND_INSET + RULES["via.1a"] + 2 * RULES["via.5a"]))


@dataclass
class Mosfet:
    """What a drawn transistor offers for wiring, in the cell's um."""

    diff: db.DBox
    outline: db.DBox
    gate_bar: db.DBox
    stripes: dict = field(default_factory=dict)
    bands: dict = field(default_factory=dict)
    gates: list = field(default_factory=list)


def check_size(width, length, fingers):
    for name, value in (("width", width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"nfet {name} must be a number in um, not {value!r}")
        if not value > 0:
            raise DesignError(f"nfet {name} must be positive, not {value}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise DesignError(f"nfet fingers must be a whole number of at least 1, not {fingers!r}")
    finger = width / fingers
    # sizes come as decimal fractions, so compare a hair below each limit
    if finger < NARROWEST_FINGER - 1e-9:
        raise DesignError(f"nfet finger width {finger:.3f} um is under {NARROWEST_FINGER} um, which the kit does not model")
    if finger < MIN_FINGER - 1e-9:
        raise DesignError(
            f"nfet finger width {finger:.3f} um is under {MIN_FINGER} um, the narrowest finger "
            "whose two met2 bands each hold a via"
        )
    if length < RULES["poly.1a"] - 1e-9:
        raise DesignError(f"nfet length {length} um is under the kit's minimum of {RULES['poly.1a']} um")
    if abs(snap(finger) - finger) > 1e-9 or abs(snap(length) - length) > 1e-9:
        raise DesignError(f"nfet finger width {finger} um and length {length} um must lie on the 5 nm grid")


def diffusion_span(length, fingers):
    """Length in um of the diffusion of a transistor with this many fingers."""
    return snap(2 * OUTER + fingers * snap(length) + (fingers - 1) * INNER)


def nfet_lvt(cell, width, length, fingers, x=0.0, y=0.0):
    """Draws an nfet_01v8_lvt of total width by length um in fingers, diffusion corner at (x, y).

    Diffusion regions are numbered from the left; even regions form terminal 'a', odd ones 'b'.
    The met2 band of 'b' lies in the lower half of the fingers and that of 'a' in the upper half.
    """
    check_size(width, length, fingers)
    finger = snap(width / fingers)
    length = snap(length)
    pitch = snap(length + INNER)
    span = diffusion_span(length, fingers)
    diff = rect(cell, "diff", x, y, x + span, y + finger)

    # gates and the poly bar
    top = y + finger
    bar_bottom = snap(top + BAR_GAP)
    bar_top = snap(bar_bottom + BAR_HEIGHT)
    gates = []
    for k in range(fingers):
        left = snap(x + OUTER + k * pitch)
        gates.append(rect(cell, "poly", left, y - RULES["poly.8"], left + length, bar_bottom))
    # a single short gate is narrower than one licon with its poly enclosure
    bar_reach = max(span / 2 - OUTER, RULES["licon.1"] / 2 + RULES["licon.8a"])
    bar = rect(cell, "poly", snap(x + span / 2 - bar_reach), bar_bottom, snap(x + span / 2 + bar_reach), bar_top)
    licon_bottom = snap((bar_bottom + bar_top - RULES["licon.1"]) / 2)
    contact_row = db.DBox(bar.left, licon_bottom, bar.right, licon_bottom + RULES["licon.1"])
    xs = cut_row(bar.left, bar.right, RULES["licon.1"], RULES["licon.2"], RULES["licon.8a"])
    for cx in xs:
        rect(cell, "licon", cx, licon_bottom, cx + RULES["licon.1"], licon_bottom + RULES["licon.1"])
    rect(cell, "npc", bar.left - RULES["npc.enc"], licon_bottom - RULES["npc.enc"],
         bar.right + RULES["npc.enc"], contact_row.top + RULES["npc.enc"])
    li_bar = rect(cell, "li", xs[0] - RULES["li.5"], licon_bottom - RULES["li.5"],
                  xs[-1] + RULES["licon.1"] + RULES["li.5"], contact_row.top + RULES["li.5"])
    cuts(cell, "mcon", li_bar, RULES["ct.1"], RULES["ct.2"], 0.0, 0.08)
    gate_bar = rect(cell, "met1", li_bar.left - RULES["m1.5"], licon_bottom - RULES["m1.5"],
                    li_bar.right + RULES["m1.5"], contact_row.top + RULES["m1.5"])

    # source and drain stripes
    lower = snap(y + 0.06)
    upper = snap(top - 0.06)
    licon_ys = cut_row(lower, upper, RULES["licon.1"], RULES["licon.2"], 0.0)
    li_bottom = licon_ys[0] - RULES["li.5"]
    li_top = licon_ys[-1] + RULES["licon.1"] + RULES["li.5"]
    half = snap(y + finger / 2)
    # bands wider than m2.wide keep the wide-metal spacing between them
    middle = BAND_INSET
    if finger / 2 - 2 * BAND_INSET > RULES["m2.wide"]:
        middle = RULES["m2.3b"] / 2
    bands = {
        "b": db.DBox(x - 0.1, snap(y + BAND_INSET), x + span + 0.1, snap(half - middle)),
        "a": db.DBox(x - 0.1, snap(half + middle), x + span + 0.1, snap(top - BAND_INSET)),
    }
    stripes = {"a": [], "b": []}
    for region in range(fingers + 1):
        if region == 0:
            cx = snap(x + OUTER - RULES["licon.11"] - RULES["licon.1"])
        else:
            cx = snap(x + OUTER + region * pitch - INNER + RULES["licon.11"])
        for cy in licon_ys:
            rect(cell, "licon", cx, cy, cx + RULES["licon.1"], cy + RULES["licon.1"])
        li = rect(cell, "li", cx, li_bottom, cx + RULES["licon.1"], li_top)
        cuts(cell, "mcon", li, RULES["ct.1"], RULES["ct.2"], 0.0, RULES["m1.5"] - STRIPE_OVERHANG)
        centre = cx + RULES["licon.1"] / 2
        stripe = rect(cell, "met1", centre - STRIPE / 2, li_bottom - STRIPE_OVERHANG,
                      centre + STRIPE / 2, li_top + STRIPE_OVERHANG)
        terminal = "a" if region % 2 == 0 else "b"
        stripes[terminal].append(stripe)
        band = bands[terminal]
        via_box = db.DBox(stripe.left, max(stripe.bottom, band.bottom), stripe.right, min(stripe.top, band.top))
        drawn = cuts(cell, "via", via_box, RULES["via.1a"], RULES["via.2"], RULES["via.4a"], RULES["via.5a"])
        if drawn == 0:
            raise DesignError(f"nfet finger width {finger} um leaves no room for a via on terminal {terminal}")
    for band in bands.values():
        rect(cell, "met2", band.left, band.bottom, band.right, band.top)

    # implants
    rect(cell, "nsdm", diff.left - RULES["nsdm.enc"], diff.bottom - RULES["nsdm.enc"],
         diff.right + RULES["nsdm.enc"], diff.top + RULES["nsdm.enc"])
    lvtn = rect(cell, "lvtn", diff.left - RULES["lvtn.enc"], diff.bottom - RULES["poly.8"] - RULES["lvtn.enc"],
                diff.right + RULES["lvtn.enc"], bar_top + RULES["lvtn.enc"])
    outline = db.DBox(lvtn.left, lvtn.bottom, lvtn.right, max(lvtn.top, gate_bar.top))
    return Mosfet(diff=diff, outline=outline, gate_bar=gate_bar, stripes=stripes, bands=bands, gates=gates)
