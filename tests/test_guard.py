import klayout.db as db
import pytest

from jerboa import DesignError
from jerboa.layout.draw import new_layout, rect
from jerboa.layout.guard import inner_box, ptap_ring
from jerboa.pdk import LAYERS, RULES

RING_LAYERS = ("tap", "psdm", "licon", "li", "mcon", "met1")


def ringed(inner, width=None, diff=None, implant=None):
    layout = new_layout()
    cell = layout.create_cell("ring")
    if diff is not None:
        rect(cell, "diff", diff.left, diff.bottom, diff.right, diff.top)
        rect(cell, "nsdm", implant.left, implant.bottom, implant.right, implant.top)
    ring = ptap_ring(cell, inner) if width is None else ptap_ring(cell, inner, width=width)

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))

    return ring, region


def nm(value):
    return round(value * 1000)


@pytest.mark.parametrize("inner", [db.DBox(0, 0, 10, 6), db.DBox(0, 0, 6, 10), db.DBox(-2.5, 1.005, 0.8, 1.7)])
@pytest.mark.parametrize("width", [None, 0.41, 0.6, 1.035])
def test_ring_is_closed_and_clean(inner, width):
    ring, region = ringed(inner, width)
    tap, psdm, licon, li, mcon, met1 = (region(name) for name in RING_LAYERS)

    # one closed loop each
    for loop in (tap, li, met1, psdm):
        merged = loop.merged()
        assert merged.count() == 1
        assert merged.holes().count() == 1

    # nothing inside inner
    keep_out = db.Region(db.Box(nm(inner.left), nm(inner.bottom), nm(inner.right), nm(inner.top)))
    for name in RING_LAYERS:
        assert (region(name) & keep_out).is_empty(), name

    # contacts
    assert licon.count() > 4 and mcon.count() > 4
    for cuts, size, space in ((licon, RULES["licon.1"], RULES["licon.2"]), (mcon, RULES["ct.1"], RULES["ct.2"])):
        for cut in cuts.each():
            assert cut.is_box() and cut.bbox().width() == nm(size) and cut.bbox().height() == nm(size)
        assert cuts.space_check(nm(space)).is_empty()
        assert cuts.merged().count() == cuts.count()

    # enclosures
    assert (licon - tap).is_empty()
    assert tap.enclosing_check(licon, nm(RULES["licon.7"])).is_empty()
    assert (licon - li).is_empty() and (mcon - li).is_empty() and (mcon - met1).is_empty()
    assert li.enclosing_check(licon, nm(RULES["li.5"])).is_empty()
    assert met1.enclosing_check(mcon, nm(RULES["m1.5"])).is_empty()
    assert psdm.enclosing_check(tap, nm(RULES["nsdm.enc"])).is_empty()
    assert (tap - psdm).is_empty()

    # widths and spacings
    for loop, least in ((tap, RULES["difftap.1"]), (li, RULES["li.1"]), (met1, RULES["m1.1"]), (psdm, 0.38)):
        assert loop.width_check(nm(least)).is_empty()
        assert loop.space_check(nm(least)).is_empty()

    # returned met1 loop
    assert met1.merged().bbox() == db.Box(nm(ring.outer.left), nm(ring.outer.bottom), nm(ring.outer.right), nm(ring.outer.top))
    hole = met1.merged().holes().bbox()
    assert hole == db.Box(nm(ring.inner.left), nm(ring.inner.bottom), nm(ring.inner.right), nm(ring.inner.top))


def test_psdm_starts_on_inner():
    inner = db.DBox(0, 0, 10, 6)
    _, region = ringed(inner)
    hole = region("psdm").merged().holes().bbox()
    assert hole == db.Box(0, 0, 10000, 6000)


def test_corner_contacts_keep_spacing():
    # an inner height where the side columns end right against the corner cuts
    for height in [0.38 + 0.005 * step for step in range(0, 80)]:
        _, region = ringed(db.DBox(0, 0, 1.0, round(height, 3)))
        assert region("licon").space_check(nm(RULES["licon.2"])).is_empty(), height
        assert region("mcon").space_check(nm(RULES["ct.2"])).is_empty(), height


def test_ring_width_limit():
    ringed(db.DBox(0, 0, 2, 2), 0.41)
    with pytest.raises(DesignError, match="licon"):
        ringed(db.DBox(0, 0, 2, 2), 0.405)
    with pytest.raises(DesignError, match="grid"):
        ringed(db.DBox(0, 0, 2, 2), 0.412)


@pytest.mark.parametrize("inner", [db.DBox(0, 0, 0.375, 2), db.DBox(0, 0, 2, 0.375)])
def test_inner_size_limit(inner):
    ringed(db.DBox(0, 0, 0.38, 0.38))
    with pytest.raises(DesignError, match="psdm"):
        ringed(inner)


@pytest.mark.parametrize(
    "diff, implant",
    [
        (db.DBox(0, 0, 2, 1), db.DBox(-0.125, -0.125, 2.125, 1.125)),
        (db.DBox(0, 0, 2, 1), db.DBox(-0.125, -0.125, 3.5, 1.125)),
        (db.DBox(0, 0, 1, 2), db.DBox(-0.125, -1.0, 1.125, 2.125)),
    ],
)
def test_inner_box_spacings(diff, implant):
    _, region = ringed(inner_box(diff, implant), diff=diff, implant=implant)
    tap, psdm, nsdm, diffs = region("tap"), region("psdm"), region("nsdm"), region("diff")
    assert tap.separation_check(diffs, nm(RULES["difftap.3"])).is_empty()
    assert psdm.separation_check(nsdm, nm(RULES["nsdm.2"])).is_empty()
    assert (psdm & nsdm).is_empty()
    # the ring sits on the implant spacing, not further out
    assert not psdm.separation_check(nsdm, nm(RULES["nsdm.2"]) + 5).is_empty()

