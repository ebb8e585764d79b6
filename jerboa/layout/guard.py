"""Substrate guard rings: p+ tap with licon, li, mcon and met1 in closed loops."""

from typing import NamedTuple

import klayout.db as db

from jerboa import DesignError
from jerboa.layout.draw import GRID, cut_row, rect, snap, snap_down
from jerboa.pdk import RULES

IMPLANT_ENCLOSURE = RULES["nsdm.enc"]
# nsdm to psdm, held to the spacing between shapes of one implant
IMPLANT_SPACE = RULES["nsdm.2"]
RING_WIDTH = RULES["tap.width"]


class Ring(NamedTuple):
    outer: db.DBox
    inner: db.DBox


def snap_up(value):
    return -snap_down(-value)


def snap_out(box):
    return db.DBox(snap_down(box.left), snap_down(box.bottom), snap_up(box.right), snap_up(box.top))


def grow(box, distance):
    return db.DBox(
        snap(box.left - distance), snap(box.bottom - distance), snap(box.right + distance), snap(box.top + distance)
    )


def frame(cell, name, outer, inner):
    """A closed rectangular loop between two boxes, as four rectangles."""
    rect(cell, name, outer.left, outer.bottom, outer.right, inner.bottom)
    rect(cell, name, outer.left, inner.top, outer.right, outer.top)
    rect(cell, name, outer.left, inner.bottom, inner.left, inner.top)
    rect(cell, name, inner.right, inner.bottom, outer.right, inner.top)


def ring_cuts(cell, name, outer, band, size, offset, space):
    """Square cuts along a ring of width band inside outer, offset from its outer edge.

    Each side owns the corner ahead of it going clockwise and stops one spacing
    short of the next, so a square ring's cuts look the same after a quarter turn.
    """
    step = size + space
    near = (round(outer.bottom + offset, 6), round(outer.left + offset, 6))
    far = (round(outer.top - offset - size, 6), round(outer.right - offset - size, 6))
    sides = (
        (cut_row(outer.left, outer.right - step, size, space, offset), near[0], False),
        (cut_row(outer.bottom + step, outer.top, size, space, offset), near[1], True),
        (cut_row(outer.left + step, outer.right, size, space, offset), far[0], False),
        (cut_row(outer.bottom, outer.top - step, size, space, offset), far[1], True),
    )
    count = 0
    for positions, fixed, vertical in sides:
        for position in positions:
            x, y = (fixed, position) if vertical else (position, fixed)
            rect(cell, name, x, y, x + size, y + size)
        count += len(positions)
    return count


def inner_box(diff, implant):
    """The smallest box to ring n+ diff that sits inside its nsdm implant."""
    # the tap starts IMPLANT_ENCLOSURE outside the box
    distance = RULES["difftap.3"] - IMPLANT_ENCLOSURE
    box = diff.enlarged(distance, distance)
    box += implant.enlarged(IMPLANT_SPACE, IMPLANT_SPACE)
    return snap_out(box)


def ptap_ring(cell, inner, width=RING_WIDTH):
    """A p+ substrate ring whose psdm starts on the edge of inner; returns its met1 loop."""
    if abs(snap(width) - width) > 1e-9:
        raise DesignError(f"guard ring width {width} um is off the {GRID} um grid")
    narrowest = round(RULES["licon.1"] + 2 * RULES["licon.7"], 6)
    if width < narrowest - 1e-9:
        raise DesignError(f"guard ring width {width} um cannot hold a licon; it needs {narrowest} um")
    if inner.width() < IMPLANT_SPACE - 1e-9 or inner.height() < IMPLANT_SPACE - 1e-9:
        raise DesignError(
            f"guard ring around {inner.width()} x {inner.height()} um leaves a psdm gap under {IMPLANT_SPACE} um"
        )
    clear = snap_out(inner)

    # tap and implant
    tap_inner = grow(clear, IMPLANT_ENCLOSURE)
    tap_outer = grow(tap_inner, width)
    frame(cell, "tap", tap_outer, tap_inner)
    frame(cell, "psdm", grow(tap_outer, IMPLANT_ENCLOSURE), clear)

    # contacts centred across the ring
    licon_size, mcon_size = RULES["licon.1"], RULES["ct.1"]
    licon_offset = snap_down((width - licon_size) / 2)
    mcon_offset = snap_down((width - mcon_size) / 2)
    ring_cuts(cell, "licon", tap_outer, width, licon_size, licon_offset, RULES["licon.2"])
    ring_cuts(cell, "mcon", tap_outer, width, mcon_size, mcon_offset, RULES["ct.2"])

    # li and met1 loops
    def loop(offset, size, enclosure):
        return grow(tap_outer, enclosure - offset), grow(tap_outer, -(offset + size + enclosure))

    frame(cell, "li", *loop(licon_offset, licon_size, RULES["li.5"]))
    met1_outer, met1_inner = loop(mcon_offset, mcon_size, RULES["m1.5"])
    frame(cell, "met1", met1_outer, met1_inner)
    return Ring(outer=met1_outer, inner=met1_inner)
