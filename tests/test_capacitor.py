import math

import klayout.db as db
import pytest

from jerboa import DesignError
from jerboa.layout.capacitor import BOTTOM_ENCLOSURE, mim, mim_size
from jerboa.layout.draw import new_layout
from jerboa.pdk import LAYERS, RULES, Kit


@pytest.fixture(scope="module")
def kit():
    return Kit()


def read_back(path, cell_name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)

    def region(name):
        index = layout.find_layer(db.LayerInfo(*LAYERS[name]))
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    return layout, region


def drawn(tmp_path, width, length, bottom_plate=True):
    layout = new_layout()
    cell = layout.create_cell("mim")
    result = mim(cell, 0, 0, width, length, bottom_plate=bottom_plate)
    path = tmp_path / "mim.gds"
    layout.write(str(path))
    layout, region = read_back(path, "mim")
    return result, layout, region


def um(value, layout):
    return round(value * layout.dbu, 6)


def capacitance_from_layout(layout, capm, kit):
    """Area and perimeter terms of the kit's model, from the drawn capm alone."""
    ca, dw = kit.mim_density()
    area = capm.area() * layout.dbu ** 2
    perimeter = capm.perimeter() * layout.dbu
    return ca * area + ca * dw * perimeter / 2 + ca * dw * dw


@pytest.mark.parametrize("target", [15000.0, 1000.0, 100.0])
def test_drawn_capacitance_matches_kit(tmp_path, kit, target):
    side = mim_size(target, kit)
    _, layout, region = drawn(tmp_path, side, side)
    capm = region("capm").merged()
    assert capm.count() == 1
    assert capm.is_box()
    assert capacitance_from_layout(layout, capm, kit) == pytest.approx(target, rel=1e-3)


@pytest.mark.parametrize("width, length", [(10.0, 20.0), (20.0, 10.0)])
def test_oblong_capacitance_either_way(tmp_path, kit, width, length):
    _, layout, region = drawn(tmp_path, width, length)
    capm = region("capm").merged()
    box = capm.bbox()
    assert (um(box.width(), layout), um(box.height(), layout)) == (width, length)
    expected = kit.mim_capacitance(10.0, 20.0)
    assert capacitance_from_layout(layout, capm, kit) == pytest.approx(expected, rel=1e-9)


def test_fifteen_picofarad_is_one_large_plate(kit):
    side = mim_size(15000.0, kit)
    assert 86.0 < side < 88.0


@pytest.mark.parametrize("target", [15000.0, 4321.0, 100.0, 2.7])
def test_mim_size_round_trips(kit, target):
    side = mim_size(target, kit)
    assert round(side / 0.005, 6) == round(side / 0.005)
    snapping = kit.mim_capacitance(side + 0.0025, side + 0.0025) - kit.mim_capacitance(side, side)
    assert abs(kit.mim_capacitance(side, side) - target) <= snapping
    assert mim_size(kit.mim_capacitance(side, side), kit) == side


def test_mim_size_smallest_plate(kit):
    assert mim_size(kit.mim_capacitance(1.0, 1.0), kit) == 1.0
    with pytest.raises(DesignError, match="capm.1"):
        mim_size(kit.mim_capacitance(0.99, 0.99), kit)


@pytest.mark.parametrize("bad", [0.0, -5.0, math.nan, math.inf, "15pF"])
def test_mim_size_rejects_nonsense(kit, bad):
    with pytest.raises(DesignError):
        mim_size(bad, kit)


def test_plate_width_limit(tmp_path):
    drawn(tmp_path, 1.0, 1.0)
    for width, length in [(0.995, 1.0), (1.0, 0.995)]:
        with pytest.raises(DesignError, match="capm.1"):
            mim(new_layout().create_cell("mim"), 0, 0, width, length)


def test_off_grid_plate_is_refused():
    with pytest.raises(DesignError, match="grid"):
        mim(new_layout().create_cell("mim"), 0, 0, 10.002, 10.0)


@pytest.mark.parametrize("width, length", [(1.0, 1.0), (10.0, 10.0), (10.005, 7.33), (7.33, 10.005)])
def test_via3_array(tmp_path, width, length):
    result, layout, region = drawn(tmp_path, width, length)
    capm, via3 = region("capm"), region("via3")
    assert via3.count() == result.cuts > 0
    size, space = RULES["via3.1"], RULES["via3.2"]
    lefts = sorted({um(cut.bbox().left, layout) for cut in via3.each()})
    bottoms = sorted({um(cut.bbox().bottom, layout) for cut in via3.each()})
    assert via3.count() == len(lefts) * len(bottoms)
    for row in (lefts, bottoms):
        steps = {round(b - a, 6) for a, b in zip(row, row[1:])}
        assert steps <= {round(size + space, 6)}
    for cut in via3.each():
        box = cut.bbox()
        assert um(box.width(), layout) == size and um(box.height(), layout) == size
    assert (via3 - capm).is_empty()
    assert capm.enclosing_check(via3, round(RULES["capm.4"] / layout.dbu)).is_empty()


def test_via3_array_at_enclosure_limit(tmp_path):
    # 1.28 um holds three cuts with exactly capm.4 at both ends; 1.275 only two
    result, layout, region = drawn(tmp_path, 1.28, 1.28)
    assert result.cuts == 9
    capm, via3 = region("capm"), region("via3")
    limit = round(RULES["capm.4"] / layout.dbu)
    assert capm.enclosing_check(via3, limit).is_empty()
    assert not capm.enclosing_check(via3, limit + 5).is_empty()
    result, _, _ = drawn(tmp_path, 1.275, 1.275)
    assert result.cuts == 4


@pytest.mark.parametrize("width, length", [(3.0, 3.0), (10.005, 7.33)])
def test_plates(tmp_path, width, length):
    result, layout, region = drawn(tmp_path, width, length)
    capm, via3, met4, met3 = region("capm"), region("via3"), region("met4"), region("met3")
    dbu = layout.dbu
    assert (capm - met4).is_empty()
    assert met4.enclosing_check(via3, round(0.09 / dbu)).is_empty()
    assert met3.enclosing_check(capm, round(BOTTOM_ENCLOSURE / dbu)).is_empty()
    assert met3.enclosing_check(capm, round(RULES["capm.3"] / dbu)).is_empty()
    assert (via3 - met3).is_empty()
    assert result.bottom == result.capm.enlarged(BOTTOM_ENCLOSURE, BOTTOM_ENCLOSURE)
    assert result.top == result.capm
    assert result.capm == db.DBox(0, 0, width, length)


def test_shared_bottom_plate_draws_no_met3(tmp_path):
    result, _, region = drawn(tmp_path, 20.0, 20.0, bottom_plate=False)
    assert result.bottom is None
    assert region("met3").is_empty()
    assert not region("capm").is_empty() and not region("met4").is_empty()
