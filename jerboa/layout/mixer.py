"""jerboa_mixer: four switches on one rf node, each with its Cbb, and Cin split beside them.

The cell is drawn as one quarter (switch 0, Cbb0 and the rf capacitor unit of the north arm)
that is placed four times, turned by a quarter turn each, so the rf wiring to every switch
and every baseband path is the same shape. Switch k sits in quadrant k counted clockwise
from the upper left, its Cbb in the same quadrant and its gate line in the arm ahead of it.
"""

import klayout.db as db

from jerboa.cells import mixer_geometry
from jerboa.layout.capacitor import mim
from jerboa.layout.draw import cuts, label, new_layout, rect, snap, via_stack
from jerboa.layout.guard import ptap_ring
from jerboa.layout.mosfet import diffusion_span, nfet_lvt
from jerboa.pdk import RULES

PORTS = ("rf", "g0", "g1", "g2", "g3", "bb0", "bb1", "bb2", "bb3", "vss")
# switch 0 stands this far above the x axis; the rf patch fills the gap between switches
LIFT = 0.5
# clearance from the centre to the first capacitor plate, grown for tall switches
ARM = 16.0
# room between the guard ring's inner edge and the plates for the baseband stacks and ring ties
RING_TO_PLATE = 8.08
# room from the rf unit's centre line past its half width to the plates beside it
UNIT_TO_PLATE = 6.0
STRAP = 2.0       # width of met4 straps and of the gate line's via pad
GATE_LINE = 1.0   # width of the met2 gate line


def turn(phase):
    """Quarter turns clockwise for phase 0 to 3."""
    return db.DCplxTrans(1.0, -90.0 * phase, False, 0.0, 0.0)


def ring_inner(switch, stack_top):
    """The box inside the guard ring around all four turned copies of a switch.

    The met3 that ties the ring's corners to the plates runs above the ring, so the
    ring also reaches past the top of the baseband via stack.
    """
    reach = max(abs(switch.outline.left), switch.outline.top, abs(switch.gate_bar.top), stack_top)
    side = snap(reach + 0.5)
    return db.DBox(-side, -side, side, side)


def quarter(layout, design, kit):
    """Switch 0 with its wiring, Cbb0 and the north rf unit, in the cell's frame."""
    sizes = design["mixer"]
    geometry = mixer_geometry(design, kit)
    cell = layout.create_cell("jerboa_mixer_quarter")
    finger = geometry["finger"]

    # switch 0 in the upper left, rf band toward the centre
    span = diffusion_span(sizes["switch_length"], sizes["switch_fingers"])
    patch = snap(LIFT + finger / 2 - 0.1)
    gap = snap(patch + 0.6)
    switch = nfet_lvt(cell, sizes["switch_width"], sizes["switch_length"], sizes["switch_fingers"],
                      x=-gap - span, y=LIFT)
    rf_band = switch.bands["b"]
    rect(cell, "met2", rf_band.right - 0.5, rf_band.bottom, 0.0, rf_band.top)

    # baseband band out to its via stack
    # A narrow finger leaves the band too thin for via2, so the stack keeps at least STRAP.
    # Its met4 must also stay clear of the rf strap in the west arm, which a low stack would touch.
    bb_band = switch.bands["a"]
    height = max(bb_band.height(), STRAP)
    bottom = max(snap(bb_band.center().y - height / 2), STRAP / 2 + RULES["m4.5ab"])
    top = snap(bottom + height)
    inner = ring_inner(switch, top)
    cin_side = geometry["cin_side"]
    arm = max(ARM, snap(inner.right + RING_TO_PLATE), snap(cin_side / 2 + UNIT_TO_PLATE))
    stack_right = -(arm - 4.0)
    stack = db.DBox(stack_right - STRAP, bottom, stack_right, top)
    rect(cell, "met2", stack.left, bb_band.bottom, bb_band.left + 0.5, bb_band.top)
    rect(cell, "met2", stack.left, min(stack.bottom, bb_band.bottom), stack.right, stack.top)
    via_stack(cell, stack, "met2", "met4")

    # Cbb0 and its met4 strap
    cbb_side = geometry["cbb_side"]
    cbb = mim(cell, -arm - cbb_side, arm, cbb_side, cbb_side)
    rect(cell, "met4", stack.left, stack.bottom, stack.right, arm + STRAP)
    rect(cell, "met4", -arm - 1.0, arm, stack.right, arm + STRAP)

    # rf unit of the north arm, its strap from the centre and its plate's tie to Cbb0
    unit = mim(cell, snap(-cin_side / 2), arm, cin_side, cin_side)
    rect(cell, "met4", -STRAP / 2, 0.0, STRAP / 2, arm + 1.0)
    tie_bottom = snap(arm + cin_side / 2 - STRAP)
    rect(cell, "met3", cbb.bottom.right - 0.1, tie_bottom, unit.bottom.left + 0.1, tie_bottom + 2 * STRAP)

    # gate bar up to a met2 line that runs north to the cell's edge
    bar = switch.gate_bar
    via_pad = db.DBox(bar.left, bar.bottom, bar.right, bar.top)
    rect(cell, "met2", via_pad.left, via_pad.bottom, via_pad.right, via_pad.top)
    cuts(cell, "via", via_pad, RULES["via.1a"], RULES["via.2"], RULES["via.5a"], RULES["via.4a"])
    centre = snap(bar.center().x)
    edge = cbb.bottom.top
    gate = rect(cell, "met2", centre - GATE_LINE / 2, bar.bottom, centre + GATE_LINE / 2, edge)
    return cell, {
        "switch": switch,
        "cbb": cbb,
        "unit": unit,
        "bb_label": db.DPoint(stack.center().x, arm + STRAP / 2),
        "gate_label": db.DPoint(centre, edge - GATE_LINE),
        "gate": gate,
        "edge": edge,
        "inner": inner,
        "arm": arm,
    }


def draw(design, kit):
    """Returns a klayout.db Layout holding the flat cell jerboa_mixer."""
    layout = new_layout()
    top = layout.create_cell("jerboa_mixer")
    part, places = quarter(layout, design, kit)
    for phase in range(4):
        top.insert(db.DCellInstArray(part.cell_index(), turn(phase)))

    # rf patch and its stack to the met4 cross
    switch = places["switch"]
    patch = snap(switch.bands["b"].top)
    centre = db.DBox(-patch, -patch, patch, patch)
    rect(top, "met2", centre.left, centre.bottom, centre.right, centre.top)
    via_stack(top, db.DBox(-STRAP / 2, -STRAP / 2, STRAP / 2, STRAP / 2), "met2", "met4")

    # guard ring around the four switches
    ring = ptap_ring(top, places["inner"])

    # ring corners up to the capacitor plates
    outer = ring.outer
    width = snap((ring.outer.width() - ring.inner.width()) / 2)
    tie = db.DBox(outer.left - 1.5 + width, outer.top - width, outer.left + width, outer.top + 1.5 - width)
    arm = places["arm"]
    plate = db.DBox(-arm, tie.bottom, tie.right, arm)
    for phase in range(4):
        turned = turn(phase)
        via_stack(top, turned * tie, "met1", "met3")
        box = turned * plate
        rect(top, "met3", box.left, box.bottom, box.right, box.top)

    # rf line from the north unit to the cell's edge
    edge = places["edge"]
    rect(top, "met4", -STRAP / 2, arm, STRAP / 2, edge)

    # labels
    label(top, "met4", "rf", 0.0, edge - STRAP / 2)
    for phase in range(4):
        turned = turn(phase)
        point = turned * places["gate_label"]
        label(top, "met2", f"g{phase}", point.x, point.y)
        point = turned * places["bb_label"]
        label(top, "met4", f"bb{phase}", point.x, point.y)
    label(top, "met1", "vss", ring.outer.left + 0.2, 0.0)
    top.flatten(True)
    return layout
