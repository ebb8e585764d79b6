import math
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from jerboa import design
from jerboa.layout.mixer import draw
from jerboa.netlist import WRITERS
from jerboa.pdk import DEVICES, LAYERS, Kit

ROOT = Path(__file__).parent.parent
FIRST = ROOT / "tests" / "cases" / "first_sizing.toml"
CELL = "jerboa_mixer"
PORT_ORDER = ["rf", "g0", "g1", "g2", "g3", "bb0", "bb1", "bb2", "bb3", "vss"]
NGSPICE_TIMEOUT = 120
@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def first():
    return design.load(FIRST)


@pytest.fixture(scope="module")
def netlist(first, kit):
    return WRITERS[CELL](first, kit)


# reading the netlist

def statements(text):
    """Lines of the netlist with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instances(text):
    """Every instance as (name, nodes, model, parameters)."""
    found = []
    for line in statements(text):
        if line.startswith("."):
            continue
        tokens = line.split()
        parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
        positional = [token for token in tokens if "=" not in token]
        found.append((positional[0], positional[1:-1], positional[-1], parameters))
    return found


def mims(text):
    return [item for item in instances(text) if item[2] == DEVICES["mim"]]


def um(value):
    return round(float(value) * 1000)


# reading the layout

def quadrant(x, y):
    """Quadrants counted clockwise from the upper left, as the mixer numbers its switches."""
    return {(False, True): 0, (True, True): 1, (True, False): 2, (False, False): 3}[(x > 0, y > 0)]


def drawn(sizes, kit, folder):
    path = folder / f"{CELL}.gds"
    draw(sizes, kit).write(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def layout(first, kit, tmp_path_factory):
    return drawn(first, kit, tmp_path_factory.mktemp("mixer"))


def shapes(layout, name):
    return db.Region(layout.cell(CELL).begin_shapes_rec(layout.find_layer(db.LayerInfo(*LAYERS[name])))).merged()


def capacitor_plates(layout):
    """Sides of the drawn capm plates in nm, by place: quadrant 0 to 3 or 'arm'.

    Cbb k sits wholly in quadrant k, like switch k, and the rf units sit on the arms
    across an axis.
    """
    plates = {place: Counter() for place in (0, 1, 2, 3, "arm")}
    for plate in shapes(layout, "capm").each():
        assert plate.is_box()
        box = plate.bbox()
        if box.left < 0 < box.right or box.bottom < 0 < box.top:
            place = "arm"
        else:
            place = quadrant(box.left, box.bottom)
        plates[place][box.width(), box.height()] += 1
    return plates


def switch_gates(layout):
    """Gate boxes of each switch, by quadrant."""
    gates = {phase: [] for phase in range(4)}
    for gate in (shapes(layout, "poly") & shapes(layout, "diff")).each():
        centre = gate.bbox().center()
        gates[quadrant(centre.x, centre.y)].append(gate.bbox())
    return gates


def mims_against_plates(text, plates):
    """Checks each Cbb against the plate in its quadrant; returns the rf unit sides of the netlist."""
    units = Counter()
    for name, nodes, _, parameters in mims(text):
        side = (um(parameters["W"]), um(parameters["L"]))
        if nodes == ["rf", "vss"]:
            units[side] += 1
        else:
            phase = int(nodes[0].removeprefix("bb"))
            assert nodes == [f"bb{phase}", "vss"], name
            assert plates[phase] == Counter({side: 1}), name
    return units


# netlist text

def test_one_subckt(netlist):
    lines = statements(netlist)
    headers = [line.split() for line in lines if line.lower().startswith(".subckt")]
    assert headers == [[".subckt", CELL, *PORT_ORDER]]
    assert [line for line in lines if line.lower().startswith(".ends")] == [f".ends {CELL}"]
    assert lines[0].lower().startswith(".subckt") and lines[-1].lower().startswith(".ends")


def test_no_multiplier(netlist):
    for name, _, _, parameters in instances(netlist):
        assert "m" not in {key.lower() for key in parameters}, name
    assert not re.search(r"\bm\s*=", netlist, re.I)


def test_devices_come_from_the_kit(netlist, first):
    found = instances(netlist)
    assert len(found) == 8 + first["mixer"]["cin_units"]
    for name, _, model, _ in found:
        assert model in DEVICES.values(), f"{name} uses {model}"
    assert len({name for name, _, _, _ in found}) == len(found)


def test_switch_sizes_follow_the_design(netlist, first):
    sizes = first["mixer"]
    switches = [item for item in instances(netlist) if item[2] == DEVICES["nfet_lvt"]]
    assert sorted(nodes[1] for _, nodes, _, _ in switches) == ["g0", "g1", "g2", "g3"]
    for name, nodes, _, parameters in switches:
        phase = nodes[1].removeprefix("g")
        assert nodes == [f"bb{phase}", f"g{phase}", "rf", "vss"], name
        assert float(parameters["W"]) == sizes["switch_width"]
        assert float(parameters["L"]) == sizes["switch_length"]
        assert int(parameters["nf"]) == sizes["switch_fingers"]


def test_switch_sizes_follow_the_layout(netlist, layout):
    gates = switch_gates(layout)
    switches = [item for item in instances(netlist) if item[2] == DEVICES["nfet_lvt"]]
    assert len(switches) == 4
    for _, nodes, _, parameters in switches:
        fingers = gates[int(nodes[1].removeprefix("g"))]
        assert len(fingers) == int(parameters["nf"])
        # the switches are turned, so the shorter side of a gate is its length
        assert {min(box.width(), box.height()) for box in fingers} == {um(parameters["L"])}
        assert sum(max(box.width(), box.height()) for box in fingers) == um(parameters["W"])


# capacitors against the drawn plates

def test_mim_sizes_match_the_layout(netlist, layout, first):
    plates = capacitor_plates(layout)
    units = mims_against_plates(netlist, plates)
    assert units == plates["arm"]
    assert sum(units.values()) == first["mixer"]["cin_units"]


def test_cin_units(netlist):
    text = netlist
    rf_units = [nodes for _, nodes, _, _ in mims(text) if nodes == ["rf", "vss"]]
    assert len(rf_units) == 4
    assert len(mims(text)) == 8


# ngspice

def operating_point(text, library, folder, gate):
    """Runs ngspice on the netlist with gate g<gate> high; returns the bb currents and any problems."""
    (folder / f"{CELL}.spice").write_text(text)
    supplies = {"rf": 0.9, "vss": 0.0}
    supplies.update({f"g{phase}": 1.8 if phase == gate else 0.0 for phase in range(4)})
    supplies.update({f"bb{phase}": 0.8 for phase in range(4)})
    deck = [
        f"* {CELL} operating point",
        library,
        f".include {folder / f'{CELL}.spice'}",
        *(f"V{port} {port} 0 {supplies[port]}" for port in PORT_ORDER),
        f"Xmixer {' '.join(PORT_ORDER)} {CELL}",
        ".control",
        "set num_threads=1",
        "op",
        "print " + " ".join(f"i(vbb{phase})" for phase in range(4)),
        ".endc",
        ".end",
    ]
    (folder / "op.spice").write_text("\n".join(deck) + "\n")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        return {}, ["ngspice is not on PATH"]
    try:
        result = subprocess.run(
            [ngspice, "-b", "op.spice"], cwd=folder, capture_output=True, text=True, timeout=NGSPICE_TIMEOUT
        )
    except subprocess.TimeoutExpired:
        return {}, [f"ngspice ran past {NGSPICE_TIMEOUT} s"]
    output = result.stdout + result.stderr
    problems = [line.strip() for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0:
        problems.append(f"ngspice exited with status {result.returncode}")
    currents = {
        match.group(1): float(match.group(2))
        for match in re.finditer(r"^i\(vbb(\d)\)\s*=\s*(\S+)", result.stdout, re.M)
    }
    missing = [f"i(vbb{phase})" for phase in range(4) if str(phase) not in currents]
    if missing:
        problems.append(f"no operating point for {', '.join(missing)}")
    return {int(phase): current for phase, current in currents.items()}, problems


def test_ngspice_runs_the_netlist(netlist, kit, tmp_path):
    currents, problems = operating_point(netlist, kit.corner_library("tt"), tmp_path, gate=1)
    assert problems == []
    assert all(math.isfinite(current) for current in currents.values())
    # only the switch whose gate is high carries current from rf to its bb node
    assert currents[1] > 1e-4
    for phase in (0, 2, 3):
        assert currents[1] > 1000 * abs(currents[phase])


def test_ngspice_check_sees_an_error(netlist, tmp_path):
    # without the kit's models every instance is an unknown subckt
    currents, problems = operating_point(netlist, "", tmp_path, gate=1)
    assert currents == {}
    assert any("unknown subckt" in problem for problem in problems)
