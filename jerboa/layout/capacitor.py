"""MiM capacitors (sky130_fd_pr__cap_mim_m3_1) drawn from capm, via3, met3 and met4."""

import math
from dataclasses import dataclass
from typing import Optional

import klayout.db as db

from jerboa import DesignError
from jerboa.layout.draw import GRID, cut_row, rect, snap
from jerboa.pdk import RULES

# bottom plate enclosure of capm, with margin over capm.3
BOTTOM_ENCLOSURE = 0.5


@dataclass(frozen=True)
class Mim:
    capm: db.DBox
    top: db.DBox
    bottom: Optional[db.DBox]
    cuts: int


def mim(cell, x, y, width, length, bottom_plate=True):
    """One MiM capacitor of width by length um of capm, lower-left corner at (x, y).

    Without bottom_plate the caller draws the met3 under it, enclosing capm by
    capm.3 at least, and keeps unrelated met3 capm.11 away.
    """
    if any(abs(snap(value) - value) > 1e-9 for value in (x, y, width, length)):
        raise DesignError(f"MiM capacitor {width} x {length} um at ({x}, {y}) is off the {GRID} um grid")
    smallest = RULES["capm.1"]
    if width < smallest or length < smallest:
        raise DesignError(f"MiM capacitor {width} x {length} um is narrower than capm.1 ({smallest} um)")
    capm = rect(cell, "capm", x, y, x + width, y + length)

    # via3 array on one pitch
    # Magic reads the cuts back as one contact area by closing gaps of
    # via3.2; a full grid on one pitch keeps that area a plain rectangle.
    size, space = RULES["via3.1"], RULES["via3.2"]
    xs = cut_row(capm.left, capm.right, size, space, RULES["capm.4"])
    ys = cut_row(capm.bottom, capm.top, size, space, RULES["capm.4"])
    if not xs or not ys:
        raise DesignError(f"MiM capacitor {width} x {length} um has no room for a via3")
    for cut_x in xs:
        for cut_y in ys:
            rect(cell, "via3", cut_x, cut_y, cut_x + size, cut_y + size)

    # met4 on the capm outline encloses every via3 by capm.4, past m4.3
    top = rect(cell, "met4", capm.left, capm.bottom, capm.right, capm.top)

    bottom = None
    if bottom_plate:
        plate = capm.enlarged(BOTTOM_ENCLOSURE, BOTTOM_ENCLOSURE)
        bottom = rect(cell, "met3", plate.left, plate.bottom, plate.right, plate.top)
    return Mim(capm=capm, top=top, bottom=bottom, cuts=len(xs) * len(ys))


def mim_size(capacitance_ff, kit):
    """Side in um of the square MiM capacitor that gives capacitance_ff by the kit's model."""
    if not (isinstance(capacitance_ff, (int, float)) and math.isfinite(capacitance_ff)) or capacitance_ff <= 0:
        raise DesignError(f"MiM capacitance must be a positive number of fF, not {capacitance_ff!r}")
    ca, dw = kit.mim_density()
    side = snap(math.sqrt(capacitance_ff / ca) - dw)
    if side < RULES["capm.1"]:
        raise DesignError(
            f"{capacitance_ff} fF needs a {side} um MiM capacitor, narrower than capm.1 ({RULES['capm.1']} um)"
        )
    return side
