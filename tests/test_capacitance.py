import shutil
import subprocess
from pathlib import Path

import pytest

from jerboa import DesignError, design
from jerboa.build import build
from jerboa.cells import mixer_geometry
from jerboa.capacitance import NODES, compare, hand_calculation, main, measure
from jerboa.pdk import Kit

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FIRST = ROOT / "tests" / "cases" / "first_sizing.toml"
CELL = "jerboa_mixer"
# Magic's RC extraction of the mixer takes a few seconds
EXTRACT_TIMEOUT = 300
# F/um2, defaultoverlap of allm4 over allm3 in sky130A.tech
MET4_OVER_MET3 = 84.03e-18


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The mixer built and extracted in a project root of its own, away from build/."""
    root = tmp_path_factory.mktemp("root")
    shutil.copytree(ROOT / "signoff", root / "signoff")
    build(FIRST, root / "build")
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    finished = subprocess.run([signoff, "extract", "signoff/jerboa_rx.toml", CELL], cwd=root,
                              capture_output=True, text=True, timeout=EXTRACT_TIMEOUT)
    assert finished.returncode == 0, finished.stdout + finished.stderr
    path = root / "build" / "extracted" / f"{CELL}.spice"
    assert path.is_file(), finished.stdout + finished.stderr
    return path


@pytest.fixture(scope="module")
def estimates():
    return hand_calculation(design.load(FIRST), Kit())


@pytest.mark.parametrize("node", NODES)
def test_extracted_node_matches_hand_calculation(extracted, estimates, node):
    measured = measure(extracted, node)
    hand = estimates[node].total
    terms = ", ".join(f"{name} {value * 1e15:.1f}" for name, value in estimates[node].terms.items())
    assert compare(hand, measured), f"{node}: extracted {measured * 1e15:.1f} fF, hand {hand * 1e15:.1f} fF ({terms})"


def test_extracted_nodes_against_the_figures_worked_by_hand(extracted):
    # kit densities: MIM 2.0 fF/um2 on (side + 0.15 um) squared; nfet_01v8_lvt cj 1.21 fF/um2
    # (pb 0.748, mj 0.422), cjswg 0.180 fF/um (pb 0.796, mj 0.8), cgdo 0.239 fF/um
    bias = 0.5
    cj = 1.21 * (1 + bias / 0.748) ** -0.422
    cjswg = 0.180 * (1 + bias / 0.796) ** -0.8
    cgdo = 0.239
    finger, fingers = 5.0, 8
    gate_edge = fingers * finger

    # rf: four units of 18.725 um, four switches through their four inner 0.28 um regions
    rf_mim = 4 * 2.0 * (18.725 + 0.15) ** 2
    rf_plate = 4 * 18.725**2 * MET4_OVER_MET3 * 1e15
    rf_switch = 4 * 0.28 * finger * cj + gate_edge * cjswg + gate_edge * cgdo
    rf = rf_mim + rf_plate + 4 * rf_switch

    # bb0: one plate of 86.455 um, one switch through two 0.29 um end regions and three inner ones
    bb_mim = 2.0 * (86.455 + 0.15) ** 2
    bb_plate = 86.455**2 * MET4_OVER_MET3 * 1e15
    bb_switch = (2 * 0.29 + 3 * 0.28) * finger * cj + gate_edge * cjswg + gate_edge * cgdo
    bb0 = bb_mim + bb_plate + bb_switch

    # wiring is left out; it is under 3% of either node
    assert rf == pytest.approx(3048, abs=2) and bb0 == pytest.approx(15650, abs=3)
    for node, hand in (("rf", rf), ("bb0", bb0)):
        measured = measure(extracted, node) * 1e15
        assert compare(hand, measured), f"{node}: extracted {measured:.1f} fF, by hand {hand:.1f} fF"


def test_hand_calculation_holds_the_drawn_plates(estimates):
    kit = Kit()
    sizes = design.load(FIRST)
    geometry = mixer_geometry(sizes, kit)
    units = sizes["mixer"]["cin_units"]
    rf, bb0 = estimates["rf"].terms, estimates["bb0"].terms
    # pytest.approx allows 1e-12 absolute unless told otherwise, a whole picofarad here
    cin = kit.mim_capacitance(geometry["cin_side"], geometry["cin_side"])
    cbb = kit.mim_capacitance(geometry["cbb_side"], geometry["cbb_side"])
    assert rf["mim"] == pytest.approx(units * cin * 1e-15, rel=1e-9, abs=0)
    assert bb0["mim"] == pytest.approx(cbb * 1e-15, rel=1e-9, abs=0)
    assert rf["plate"] == pytest.approx(units * geometry["cin_side"] ** 2 * MET4_OVER_MET3, rel=1e-9, abs=0)
    assert bb0["plate"] == pytest.approx(geometry["cbb_side"] ** 2 * MET4_OVER_MET3, rel=1e-9, abs=0)
    for terms in (rf, bb0):
        assert all(value > 0 for value in terms.values()), terms


@pytest.mark.parametrize(
    "case, node, farads",
    [
        ("capacitance_two_one.spice", "a", 2e-12),
        ("capacitance_two_one.spice", "b", 1e-12),
        ("capacitance_one_two.spice", "a", 1e-12),
        ("capacitance_one_two.spice", "b", 2e-12),
    ],
)
def test_measure_ideal_capacitors(case, node, farads):
    assert measure(CASES / case, node) == pytest.approx(farads, rel=0.01, abs=0)


@pytest.mark.parametrize(
    "case, node, message",
    [
        ("capacitance_garbled.spice", "a", "ngspice complained"),
        ("capacitance_two_one.spice", "c", "node 'c' is not a port of pair"),
        ("capacitance_series.spice", "a", "phase of"),
        ("capacitance_missing.spice", "a", "does not exist"),
    ],
)
def test_measure_refuses(case, node, message):
    with pytest.raises(DesignError, match=message):
        measure(CASES / case, node)


def test_measure_times_out():
    with pytest.raises(DesignError, match="did not finish"):
        measure(CASES / "capacitance_two_one.spice", "a", timeout=0.001)


@pytest.mark.parametrize(
    "first, second, agrees",
    [(1.0, 1.11, False), (1.11, 1.0, False), (1.0, 1.09, True), (1.09, 1.0, True)],
)
def test_compare_band(first, second, agrees):
    assert compare(first, second) is agrees


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf")])
def test_compare_refuses_non_capacitances(value):
    with pytest.raises(DesignError):
        compare(1.0, value)


def test_command_reports_a_missing_netlist(capsys):
    assert main(["--design", str(FIRST), "--extracted", str(CASES / "capacitance_missing.spice")]) == 2
    assert capsys.readouterr().out.splitlines()[-1].startswith("capacitance: FAIL (netlist")
