"""Shapes on kit layers, in um, snapped to the 5 nm manufacturing grid."""

import math

import klayout.db as db

from jerboa.pdk import LAYERS

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-9) * GRID, 6)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def layer(cell, name):
    number, datatype = LAYERS[name]
    return cell.layout().layer(number, datatype)


def rect(cell, name, x1, y1, x2, y2):
    """Draws one rectangle and returns it as a DBox."""
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    if shape.width() <= 0 or shape.height() <= 0:
        raise ValueError(f"empty rectangle on {name}: {x1}, {y1}, {x2}, {y2}")
    cell.shapes(layer(cell, name)).insert(shape)
    return shape


def label(cell, metal, text, x, y):
    """A port label on a metal layer's label purpose, at a point inside its drawn metal."""
    cell.shapes(layer(cell, f"{metal}.label")).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def pin(cell, metal, text, box):
    """A pin rectangle and its label, at the centre of box."""
    rect(cell, f"{metal}.pin", box.left, box.bottom, box.right, box.top)
    centre = box.center()
    label(cell, metal, text, centre.x, centre.y)


def cut_row(start, stop, size, space, enclosure):
    """Positions of the lower edges of as many cuts as fit in [start, stop] with the enclosure given."""
    span = stop - start - 2 * enclosure
    count = int(math.floor((span + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = snap_down(start + (stop - start - used) / 2)
    return [round(first + k * (size + space), 6) for k in range(count)]


def cuts(cell, name, box, size, space, enclosure, enclosure_y=None):
    """Fills box with square cuts of a via layer, centred, and returns how many were drawn."""
    enclosure_y = enclosure if enclosure_y is None else enclosure_y
    xs = cut_row(box.left, box.right, size, space, enclosure)
    ys = cut_row(box.bottom, box.top, size, space, enclosure_y)
    for x in xs:
        for y in ys:
            rect(cell, name, x, y, x + size, y + size)
    return len(xs) * len(ys)


STACK = ("met1", "via", "met2", "via2", "met3", "via3", "met4")
CUT_SIZES = {"via": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}
# one enclosure that meets every via rule on both sides of each cut
STACK_ENCLOSURE = 0.1


def via_stack(cell, box, lower, upper):
    """Metal from lower to upper over box, joined by full via arrays."""
    start, stop = STACK.index(lower), STACK.index(upper)
    if start % 2 or stop % 2 or stop <= start:
        raise ValueError(f"no via stack from {lower} to {upper}")
    for name in STACK[start:stop + 1]:
        if name in CUT_SIZES:
            size, space = CUT_SIZES[name]
            if cuts(cell, name, box, size, space, STACK_ENCLOSURE) == 0:
                raise ValueError(f"{box} is too small for {name}")
        else:
            rect(cell, name, box.left, box.bottom, box.right, box.top)
    return box
