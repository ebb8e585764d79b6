import re

import klayout.db as db
import pytest

from jerboa import DesignError
from jerboa.layout.draw import layer, new_layout
from jerboa.layout.mosfet import MIN_FINGER, check_size, diffusion_span, nfet_lvt
from jerboa.pdk import RULES

# total width, length and fingers, none of them equal
SIZES = [
    (40.0, 0.15, 8),
    (5.0, 0.3, 2),
    (3.12, 0.15, 3),
    (7.35, 0.18, 7),
    (2.0, 0.5, 1),
]


def nm(value):
    return round(value * 1000)


def drawn(width, length, fingers):
    layout = new_layout()
    cell = layout.create_cell("nfet")
    device = nfet_lvt(cell, width, length, fingers)

    def region(name):
        # the closure holds the layout, which the cell alone does not keep alive
        return db.Region(layout.cell("nfet").shapes(layer(cell, name))).merged()

    return device, region


def gates_of(region):
    gates = region("poly") & region("diff")
    return sorted(gates.each(), key=lambda gate: gate.bbox().left)


def terminals_of(region):
    """Source and drain regions of the diffusion, numbered from the left."""
    pieces = region("diff") - region("poly")
    return sorted(pieces.each(), key=lambda piece: piece.bbox().left)


@pytest.mark.parametrize("width, length, fingers", SIZES)
def test_gates_match_request(width, length, fingers):
    _, region = drawn(width, length, fingers)
    gates = gates_of(region)
    assert len(gates) == fingers
    for gate in gates:
        assert gate.is_box()
        # the diffusion runs along x, so a gate's length is its x extent
        assert gate.bbox().width() == nm(length)
        assert gate.bbox().height() == nm(width / fingers)
    assert sum(gate.bbox().height() for gate in gates) == nm(width)


@pytest.mark.parametrize("width, length, fingers", SIZES)
def test_diffusion_is_one_strip(width, length, fingers):
    _, region = drawn(width, length, fingers)
    diff = region("diff")
    assert diff.count() == 1 and diff.is_box()
    assert diff.bbox().width() == nm(diffusion_span(length, fingers))
    assert diff.bbox().height() == nm(width / fingers)
    assert len(terminals_of(region)) == fingers + 1


@pytest.mark.parametrize("width, length, fingers", SIZES)
def test_implants_and_contacts(width, length, fingers):
    _, region = drawn(width, length, fingers)
    diff, poly, lvtn, nsdm = region("diff"), region("poly"), region("lvtn"), region("nsdm")
    licon, li = region("licon"), region("li")
    gates = poly & diff

    # implants
    assert (gates - lvtn).is_empty()
    assert lvtn.enclosing_check(gates, nm(RULES["lvtn.enc"])).is_empty()
    assert (diff - nsdm).is_empty()
    assert nsdm.enclosing_check(diff, nm(RULES["nsdm.enc"])).is_empty()

    # contacts on the diffusion
    on_diff = licon.interacting(diff)
    assert on_diff.count() > 0
    assert (on_diff - diff).is_empty()
    assert (on_diff - li).is_empty()
    assert (on_diff & poly).is_empty()

    # gate contacts
    on_poly = licon.interacting(poly)
    assert on_poly.count() > 0
    assert (on_poly - li).is_empty()
    assert (on_poly & diff).is_empty()


@pytest.mark.parametrize("width, length, fingers", SIZES)
def test_terminals_alternate(width, length, fingers):
    device, region = drawn(width, length, fingers)
    met1, via, met2 = region("met1"), region("via"), region("met2")
    middle = region("diff").bbox().center().y
    bands = list(met2.each())
    assert len(bands) == 2
    expected = {"a": [], "b": []}
    for index, piece in enumerate(terminals_of(region)):
        terminal = "a" if index % 2 == 0 else "b"
        stripes = met1.interacting(db.Region(piece))
        assert stripes.count() == 1, f"region {index} has {stripes.count()} met1 stripes"
        stripe = stripes.bbox()
        expected[terminal].append(stripe)

        # the stripe's vias land on one band, above the middle for 'a' and below for 'b'
        cuts = via.inside(stripes)
        assert cuts.count() > 0
        for cut in cuts.each():
            above = cut.bbox().bottom > middle
            assert above == (terminal == "a"), f"region {index}: via at {cut.bbox()} on the wrong band"
        landed = [band for band in bands if not cuts.interacting(db.Region(band)).is_empty()]
        assert len(landed) == 1

    for terminal in ("a", "b"):
        returned = [stripe.to_itype(0.001) for stripe in device.stripes[terminal]]
        assert returned == expected[terminal]


def test_two_terminals_apart():
    _, region = drawn(40.0, 0.15, 8)
    bands = sorted(region("met2").each(), key=lambda band: band.bbox().bottom)
    lower, upper = (db.Region(band) for band in bands)
    assert lower.separation_check(upper, nm(RULES["m2.2"])).is_empty()


@pytest.mark.parametrize(
    "width, length, fingers",
    [(MIN_FINGER, 0.15, 1), (3 * MIN_FINGER, 0.15, 3), (8.32, 0.15, 8)],
)
def test_narrowest_finger_draws(width, length, fingers):
    _, region = drawn(width, length, fingers)
    assert all(gate.bbox().height() == nm(MIN_FINGER) for gate in gates_of(region))


def test_narrowest_finger_by_division():
    _, region = drawn(38.48, 0.15, 37)
    assert len(gates_of(region)) == 37


def test_shortest_gate_draws():
    _, region = drawn(2.0, RULES["poly.1a"], 1)
    assert gates_of(region)[0].bbox().width() == nm(0.15)


@pytest.mark.parametrize(
    "width, length, fingers, message",
    [
        (3.105, 0.15, 3, "finger width 1.035 um is under 1.04 um"),
        (1.035, 0.15, 1, "finger width 1.035 um is under 1.04 um"),
        (1.245, 0.15, 3, "finger width 0.415 um is under 0.42 um"),
        (2.0, 0.145, 1, "length 0.145 um is under the kit's minimum of 0.15 um"),
        (2.002, 0.15, 1, "must lie on the 5 nm grid"),
        (3.13, 0.15, 3, "must lie on the 5 nm grid"),
        (2.0, 0.152, 1, "must lie on the 5 nm grid"),
        (2.0, 0.15, 0, "fingers must be a whole number of at least 1, not 0"),
        (2.0, 0.15, -2, "fingers must be a whole number of at least 1, not -2"),
        (2.0, 0.15, True, "fingers must be a whole number of at least 1, not True"),
        (2.0, 0.15, 2.0, "fingers must be a whole number of at least 1, not 2.0"),
        (2.0, 0.15, "2", "fingers must be a whole number of at least 1, not '2'"),
        (True, 0.15, 1, "width must be a number in um, not True"),
        ("40", 0.15, 8, "width must be a number in um, not '40'"),
        (2.0, "0.15", 1, "length must be a number in um, not '0.15'"),
        (-2.0, 0.15, 1, "width must be positive, not -2.0"),
        (2.0, 0.0, 1, "length must be positive, not 0.0"),
    ],
)
def test_size_past_a_limit_is_refused(width, length, fingers, message):
    layout = new_layout()
    cell = layout.create_cell("nfet")
    with pytest.raises(DesignError, match=re.escape(message)):
        nfet_lvt(cell, width, length, fingers)
    assert cell.is_empty()
    with pytest.raises(DesignError, match=re.escape(message)):
        check_size(width, length, fingers)
