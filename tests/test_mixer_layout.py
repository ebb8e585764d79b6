import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from jerboa import DesignError, design
from jerboa.build import build
from jerboa.cells import mixer_geometry
from jerboa.checks import guard_ring_report
from jerboa.layout.mixer import ARM, PORTS, STRAP, draw
from jerboa.pdk import LAYERS, Kit

ROOT = Path(__file__).parent.parent
FIRST = ROOT / "tests" / "cases" / "first_sizing.toml"
CASES = Path(__file__).parent / "cases"
CELL = "jerboa_mixer"
LABEL_LAYERS = {LAYERS[name]: name for name in LAYERS if name.endswith(".label")}
QUARTER_TURN = db.Trans(db.Trans.R90)
@pytest.fixture(scope="module")
def kit():
    return Kit()


def written(layout, path):
    """The layout as it reads back from GDS."""
    layout.write(str(path))
    copy = db.Layout()
    copy.read(str(path))
    return copy


@pytest.fixture(scope="module")
def mixer(tmp_path_factory, kit):
    layout = draw(design.load(FIRST), kit)
    return written(layout, tmp_path_factory.mktemp("mixer") / f"{CELL}.gds")


def region(layout, name):
    index = layout.find_layer(db.LayerInfo(*LAYERS[name]))
    if index is None:
        return db.Region()
    return db.Region(layout.cell(CELL).begin_shapes_rec(index)).merged()


def with_units(tmp_path, units):
    """A copy of the first sizing with another number of rf capacitor units."""
    text, count = re.subn(r"^cin_units\s*=\s*\d+", f"cin_units = {units}", FIRST.read_text(), flags=re.M)
    assert count == 1
    path = tmp_path / f"units_{units}.toml"
    path.write_text(text)
    return design.load(path)


# port labels

def on_metal(layout, cell, metal, point):
    index = layout.find_layer(db.LayerInfo(*LAYERS[metal]))
    if index is None:
        return False
    shapes = cell.shapes(index).each_touching(db.Box(point, point))
    return any(shape.polygon.inside(point) for shape in shapes)


def label_faults(layout):
    """What is wrong with the cell's port labels, as phrases; empty if nothing."""
    cell = layout.cell(CELL)
    faults = []
    names = Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text_string
            names[text] += 1
            kind = LABEL_LAYERS.get((info.layer, info.datatype))
            if kind is None:
                faults.append(f"{text} is on {info}, not a label layer")
                continue
            metal = kind.removesuffix(".label")
            if not on_metal(layout, cell, metal, db.Point() + shape.text_trans.disp):
                faults.append(f"{text} at {shape.text_dpos} is off {metal}")
    faults += [f"{port} has no label" for port in PORTS if names[port] == 0]
    faults += [f"{name} has {count} labels" for name, count in names.items() if count > 1]
    faults += [f"{name} is not a port" for name in names if name not in PORTS]
    return faults


def find_label(layout, text):
    cell = layout.cell(CELL)
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == text:
                return index, shape
    raise AssertionError(f"no label {text}")


def relabel(layout, text, position=None, layer=None, keep=False):
    """Moves, copies or removes the label text in layout."""
    cell = layout.cell(CELL)
    index, shape = find_label(layout, text)
    point = shape.text_dpos if position is None else position
    if not keep:
        cell.shapes(index).erase(shape)
    if layer is not None:
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(point)))


def test_labels_name_every_port_once(mixer):
    assert label_faults(mixer) == []


def test_label_check_sees_each_fault(mixer):
    corner = mixer.cell(CELL).dbbox().p1 + db.DVector(0.01, 0.01)
    cases = [
        (dict(text="bb2"), "bb2 has no label"),
        (dict(text="g1", position=corner, layer=LAYERS["met2.label"]), "g1 at "),
        (dict(text="vss", layer=LAYERS["met1.label"], keep=True), "vss has 2 labels"),
        (dict(text="g3", layer=LAYERS["met2"]), "g3 is on 69/20, not a label layer"),
    ]
    for change, fault in cases:
        copy = mixer.dup()
        relabel(copy, **change)
        faults = label_faults(copy)
        assert len(faults) == 1 and faults[0].startswith(fault), (change, faults)
    assert label_faults(mixer) == []


# connectivity

def split_via3(layout, cell):
    """The via3 cuts off capm, and the capm plates that carry cuts.

    A MiM plate holds tens of thousands of via3 cuts. Standing each plate in for its cuts
    keeps the extraction quick, and finding the few cuts off capm through tiles of the
    space around the plates avoids a boolean over every cut.
    """
    shapes = cell.shapes(layout.find_layer(db.LayerInfo(*LAYERS["via3"])))
    capm = db.Region(cell.shapes(layout.find_layer(db.LayerInfo(*LAYERS["capm"])))).merged()
    plates = db.Region()
    for plate in capm.each():
        if any(True for _ in shapes.each_overlapping(plate.bbox())):
            plates.insert(plate)
    cuts = set()
    around = db.Region(cell.bbox()) - capm
    for polygon in around.each():
        for tile in polygon.decompose_trapezoids():
            cuts.update(shape.polygon for shape in shapes.each_overlapping(tile.bbox()))
    return db.Region(list(cuts)), plates


def wiring(layout):
    """Devices extracted from the layout, counted by kind, place and the labels on their nets."""
    view = layout.dup()
    cell = view.cell(CELL)
    cuts, plates = split_via3(view, cell)
    via3 = view.find_layer(db.LayerInfo(*LAYERS["via3"]))
    cell.shapes(via3).clear()
    cell.shapes(via3).insert(cuts)
    joins = view.layer(1000, 0)
    cell.shapes(joins).insert(plates)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(view, cell, []))
    names = ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "capm")
    drawn = {}
    for name in names:
        index = view.find_layer(db.LayerInfo(*LAYERS[name]))
        assert index is not None, f"no {name} in the layout"
        drawn[name] = l2n.make_layer(index, name)
    drawn["joins"] = l2n.make_layer(joins, "joins")
    gate = drawn["diff"] & drawn["poly"]
    drawn["sd"] = drawn["diff"] - drawn["poly"]
    l2n.register(gate, "gate")
    l2n.register(drawn["sd"], "sd")

    # devices
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("nfet"), {"SD": drawn["sd"], "G": gate, "P": drawn["poly"]})
    l2n.extract_devices(db.DeviceExtractorCapacitor("mim", 2e-3), {"P1": drawn["capm"], "P2": drawn["met3"]})

    # conductors and labels
    stack = ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")
    for name in ("sd", "tap", "poly", "capm", "joins", *stack):
        l2n.connect(drawn[name])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(drawn[lower], drawn[upper])
    for name in ("sd", "tap", "poly"):
        l2n.connect(drawn[name], drawn["licon"])
    l2n.connect(drawn["capm"], drawn["joins"])
    l2n.connect(drawn["joins"], drawn["met4"])
    for metal in ("met1", "met2", "met3", "met4"):
        index = view.find_layer(db.LayerInfo(*LAYERS[f"{metal}.label"]))
        if index is not None:
            l2n.connect(drawn[metal], l2n.make_text_layer(index, f"{metal}.label"))
    l2n.extract_netlist()

    found = Counter()
    for device in l2n.netlist().circuit_by_name(CELL).each_device():
        if device.device_class().name == "nfet":
            where = device.trans.disp
            channel = frozenset(net_name(device, terminal) for terminal in ("S", "D"))
            found["switch", quadrant(where.x, where.y), net_name(device, "G"), channel] += 1
        else:
            found["capacitor", net_name(device, "A"), net_name(device, "B")] += 1
    return found


def net_name(device, terminal):
    return device.net_for_terminal(terminal).expanded_name()


def quadrant(x, y):
    """Quadrants counted clockwise from the upper left, as the mixer numbers its switches."""
    return {(False, True): 0, (True, True): 1, (True, False): 2, (False, False): 3}[(x > 0, y > 0)]


def expected_wiring(sizes):
    expected = Counter()
    for phase in range(4):
        expected["switch", phase, f"g{phase}", frozenset(("rf", f"bb{phase}"))] = sizes["switch_fingers"]
        expected["capacitor", f"bb{phase}", "vss"] = 1
    expected["capacitor", "rf", "vss"] = sizes["cin_units"]
    return expected


def test_labels_sit_on_their_devices(mixer):
    assert wiring(mixer) == expected_wiring(design.load(FIRST)["mixer"])


def test_wiring_check_sees_swapped_gates(mixer):
    copy = mixer.dup()
    _, first = find_label(copy, "g0")
    _, second = find_label(copy, "g1")
    first.text_string, second.text_string = "g1", "g0"
    assert label_faults(copy) == []
    found = wiring(copy)
    assert found != expected_wiring(design.load(FIRST)["mixer"])
    assert found["switch", 0, "g1", frozenset(("rf", "bb0"))] == 8


# other sizings
SIZINGS = [
    tuple(float(word) if "." in word else int(word) for word in line.split())
    for line in (CASES / "mixer_sizings.txt").read_text().splitlines()
    if line.strip() and not line.startswith("#")
]


def resized(tmp_path, width, fingers, cbb, cin):
    sizes = {"switch_width": width, "switch_fingers": fingers, "cbb": cbb, "cin": cin}
    return design.resize(FIRST, sizes, tmp_path / "resized.toml")


@pytest.mark.parametrize("width, fingers, cbb, cin", SIZINGS)
def test_other_sizings_wire_up(tmp_path, kit, width, fingers, cbb, cin):
    sizes = resized(tmp_path, width, fingers, cbb, cin)
    layout = written(draw(sizes, kit), tmp_path / f"{CELL}.gds")
    assert label_faults(layout) == []
    assert wiring(layout) == expected_wiring(sizes["mixer"])


# quarter-turn symmetry

def turned_difference(layout, name):
    shapes = region(layout, name)
    assert not shapes.is_empty(), f"no {name} in the layout"
    return shapes ^ shapes.transformed(QUARTER_TURN)


@pytest.mark.parametrize(
    "name",
    [
        "diff",
        "poly",
        "licon",
        "li",
        "met1",
        "via",
        "met2",
        "via2",
        "met3",
        "capm",
        "nsdm",
        "lvtn",
        "tap",
        "psdm",
    ],
)
def test_quarter_turn_symmetry(mixer, name):
    difference = turned_difference(mixer, name)
    assert difference.is_empty(), f"{name} differs at {[p.bbox().to_dtype(0.001) for p in difference.each()]}"


def test_contacts_inside_the_ring_are_symmetric(mixer):
    hole = region(mixer, "tap").holes()
    assert hole.count() == 1
    for name in ("licon", "mcon"):
        inside = region(mixer, name) & hole
        assert not inside.is_empty()
        assert (inside ^ inside.transformed(QUARTER_TURN)).is_empty(), name


def test_met4_differs_by_the_rf_line_only(mixer):
    met4 = region(mixer, "met4")
    top = mixer.cell(CELL).dbbox().top
    line = db.Region(db.DBox(-STRAP / 2, ARM, STRAP / 2, top).to_itype(mixer.dbu))
    allowed = (line + line.transformed(QUARTER_TURN)) - (met4 & met4.transformed(QUARTER_TURN))
    assert not allowed.is_empty()
    assert (turned_difference(mixer, "met4") ^ allowed).is_empty()
    assert met4.bbox().top == line.bbox().top


# guard ring, capacitors and hierarchy

def test_guard_ring_passes_on_the_built_cell(tmp_path):
    paths = build(FIRST, tmp_path)
    gds = tmp_path / "gds" / f"{CELL}.gds"
    assert gds in paths
    report = guard_ring_report(gds, CELL)
    assert report.passed, "\n".join(report.lines())
    assert len(report.findings) == 4
    assert report.lines()[-1] == "guard ring: PASS"


def plate_sides(layout):
    capm = region(layout, "capm")
    sides = Counter()
    for plate in capm.each():
        assert plate.is_box()
        box = plate.bbox()
        sides[box.width(), box.height()] += 1
    return sides


def expected_sides(sizes, kit):
    geometry = mixer_geometry(sizes, kit)
    cbb, cin = (round(geometry[key] * 1000) for key in ("cbb_side", "cin_side"))
    assert cbb != cin
    return Counter({(cbb, cbb): 4, (cin, cin): sizes["mixer"]["cin_units"]})


def test_capacitor_plates_first_sizing(mixer, kit):
    assert plate_sides(mixer) == expected_sides(design.load(FIRST), kit)


@pytest.mark.parametrize("units", [2, 8])
def test_other_rf_unit_counts_are_refused(tmp_path, units):
    # the layout has one rf unit per arm, so any other count would disagree with the netlist
    with pytest.raises(DesignError, match="cin_units must be 4"):
        with_units(tmp_path, units)


def test_cell_is_flat(mixer):
    assert [cell.name for cell in mixer.each_cell()] == [CELL]
    assert mixer.cell(CELL).child_instances() == 0
