import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from jerboa import DesignError
from jerboa.checks import guard_ring_report, main
from jerboa.layout.draw import layer, new_layout, rect
from jerboa.layout.guard import inner_box, ptap_ring

ROOT = Path(__file__).parent.parent
RING_LAYERS = ("tap", "psdm", "licon", "li", "mcon", "met1")


def nfet_like(cell, x, y):
    """Two-finger n+ diff with poly gates and nsdm, no contacts."""
    diff = rect(cell, "diff", x, y, x + 1.5, y + 1.0)
    rect(cell, "poly", x + 0.4, y - 0.13, x + 0.55, y + 1.13)
    rect(cell, "poly", x + 0.95, y - 0.13, x + 1.1, y + 1.13)
    implant = rect(cell, "nsdm", x - 0.125, y - 0.125, x + 1.625, y + 1.125)
    return diff, implant


def ringed_nfet(cell, x, y):
    diff, implant = nfet_like(cell, x, y)
    return ptap_ring(cell, inner_box(diff, implant))


def cut_away(cell, names, box):
    """Removes a box from every shape on the named layers."""
    hole = db.Region(box.to_itype(cell.layout().dbu))
    for name in names:
        index = layer(cell, name)
        remaining = db.Region(cell.shapes(index)) - hole
        cell.shapes(index).clear()
        cell.shapes(index).insert(remaining)


def write(layout, tmp_path, name="case.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def one_cell(name="top"):
    layout = new_layout()
    return layout, layout.create_cell(name)


def test_ringed_nfet_passes(tmp_path):
    layout, cell = one_cell()
    ringed_nfet(cell, 0, 0)
    report = guard_ring_report(write(layout, tmp_path), "top")
    assert report.passed
    assert len(report.findings) == 1 and report.findings[0].guarded
    assert report.lines()[-1] == "guard ring: PASS"


def test_ring_in_a_subcell_is_seen_flat(tmp_path):
    layout, top = one_cell()
    child = layout.create_cell("ring")
    ringed_nfet(child, 0, 0)
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(50, 20))))
    report = guard_ring_report(write(layout, tmp_path), "top")
    assert report.passed
    assert report.findings[0].box.left == pytest.approx(50.0)


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_one_side_removed_fails(tmp_path, side):
    layout, cell = one_cell()
    ring = ringed_nfet(cell, 0, 0)
    outer = ring.outer.enlarged(1, 1)
    # psdm reaches furthest in, 0.185 um inside the met1 loop
    inner = ring.inner.enlarged(-0.25, -0.25)
    strips = {
        "left": db.DBox(outer.left, outer.bottom, inner.left, outer.top),
        "right": db.DBox(inner.right, outer.bottom, outer.right, outer.top),
        "bottom": db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.DBox(outer.left, inner.top, outer.right, outer.top),
    }
    cut_away(cell, RING_LAYERS, strips[side])
    report = guard_ring_report(write(layout, tmp_path), "top")
    assert not report.passed
    assert "no closed tap ring" in report.findings[0].detail
    assert report.lines()[-1] == "guard ring: FAIL (1 regions unguarded)"


@pytest.mark.parametrize(
    "names, reason",
    [
        (("tap",), "no closed tap ring"),
        (("li",), "li over the tap is not a closed loop"),
        (("met1",), "met1 over the li is not a closed loop"),
    ],
)
def test_gap_in_one_layer_fails(tmp_path, names, reason):
    layout, cell = one_cell()
    ring = ringed_nfet(cell, 0, 0)
    middle = ring.outer.center().x
    cut_away(cell, names, db.DBox(middle - 0.3, ring.inner.top - 0.1, middle + 0.3, ring.outer.top + 1))
    report = guard_ring_report(write(layout, tmp_path), "top")
    assert not report.passed
    assert reason in report.findings[0].detail


@pytest.mark.parametrize(
    "names, reason",
    [
        (("psdm",), "not covered by psdm"),
        (("licon",), "no licon"),
        (("mcon",), "no mcon"),
    ],
)
def test_missing_implant_or_contacts_fails(tmp_path, names, reason):
    layout, cell = one_cell()
    ring = ringed_nfet(cell, 0, 0)
    cut_away(cell, names, ring.outer.enlarged(1, 1))
    report = guard_ring_report(write(layout, tmp_path), "top")
    assert not report.passed
    assert reason in report.findings[0].detail


def test_psdm_gap_just_past_the_limit_fails(tmp_path):
    layout, cell = one_cell()
    ringed_nfet(cell, 0, 0)
    tap = db.Region(cell.shapes(layer(cell, "tap"))).bbox().to_dtype(layout.dbu)
    # a notch 5 nm deep into the tap's outer edge
    cut_away(cell, ("psdm",), db.DBox(tap.left - 0.2, 0.3, tap.left + 0.005, 0.305))
    report = guard_ring_report(write(layout, tmp_path), "top")
    assert not report.passed
    assert "not covered by psdm" in report.findings[0].detail


def test_ring_under_nsdm_or_in_nwell_fails(tmp_path):
    for name, reason in (("nsdm", "under nsdm"), ("nwell", "in nwell")):
        layout, cell = one_cell()
        ring = ringed_nfet(cell, 0, 0)
        rect(cell, name, ring.outer.left - 1, ring.outer.bottom - 1, ring.outer.left + 0.1, ring.outer.top + 1)
        report = guard_ring_report(write(layout, tmp_path), "top")
        assert not report.passed
        assert reason in report.findings[0].detail


def test_ring_deleted_fails(tmp_path):
    layout, cell = one_cell()
    ring = ringed_nfet(cell, 0, 0)
    cut_away(cell, RING_LAYERS, ring.outer.enlarged(1, 1))
    report = guard_ring_report(write(layout, tmp_path), "top")
    assert not report.passed
    assert report.unguarded == 1


def test_diff_poking_into_the_ring_fails(tmp_path):
    layout, cell = one_cell()
    diff, implant = nfet_like(cell, 0, 0)
    inner = inner_box(diff, implant)
    ptap_ring(cell, inner)
    tap_inner = inner.enlarged(0.125, 0.125)
    # one grid step over the tap's inner edge, and one that stops on it
    rect(cell, "diff", tap_inner.right - 0.3, 0.2, tap_inner.right + 0.005, 0.5)
    report = guard_ring_report(write(layout, tmp_path), "top")
    assert [finding.guarded for finding in report.findings] == [True, False]
    layout, cell = one_cell()
    diff, implant = nfet_like(cell, 0, 0)
    ptap_ring(cell, inner)
    rect(cell, "diff", tap_inner.right - 0.3, 0.2, tap_inner.right, 0.5)
    assert guard_ring_report(write(layout, tmp_path), "top").passed


@pytest.mark.parametrize("outside_first", [True, False])
def test_diff_outside_the_ring_fails_in_either_order(tmp_path, outside_first):
    layout, cell = one_cell()
    if outside_first:
        nfet_like(cell, 20, 0)
        ringed_nfet(cell, 0, 0)
    else:
        ringed_nfet(cell, 0, 0)
        nfet_like(cell, 20, 0)
    report = guard_ring_report(write(layout, tmp_path), "top")
    assert not report.passed
    assert report.unguarded == 1
    verdicts = {round(finding.box.left): finding.guarded for finding in report.findings}
    assert verdicts == {0: True, 20: False}
    assert report.lines()[-1] == "guard ring: FAIL (1 regions unguarded)"


@pytest.mark.parametrize("good_outer", [True, False])
def test_nested_rings_either_good(tmp_path, good_outer):
    layout, cell = one_cell()
    inner = ringed_nfet(cell, 0, 0)
    outer = ptap_ring(cell, inner.outer.enlarged(1, 1))
    broken = inner if good_outer else outer
    # psdm off the left side of one ring only
    strip = db.DBox(broken.outer.left - 0.5, broken.outer.bottom - 0.5, broken.inner.left, broken.outer.top + 0.5)
    cut_away(cell, ("psdm",), strip)
    report = guard_ring_report(write(layout, tmp_path), "top")
    assert report.passed


def test_missing_file_raises(tmp_path):
    with pytest.raises(DesignError, match="does not exist"):
        guard_ring_report(tmp_path / "absent.gds", "top")


def test_missing_cell_raises(tmp_path):
    layout, cell = one_cell()
    ringed_nfet(cell, 0, 0)
    with pytest.raises(DesignError, match="no cell"):
        guard_ring_report(write(layout, tmp_path), "nocell")


def garbled(tmp_path):
    """A real GDS stream cut off partway through a record."""
    layout = new_layout()
    ringed_nfet(layout.create_cell("ringed"), 0, 0)
    whole = write(layout, tmp_path, "whole.gds").read_bytes()
    path = tmp_path / "garbled.gds"
    path.write_bytes(whole[: len(whole) // 2 + 3])
    return path


def test_garbled_file_raises(tmp_path):
    with pytest.raises(DesignError, match="cannot be read"):
        guard_ring_report(garbled(tmp_path), "ringed")
    text = tmp_path / "text.gds"
    text.write_text("not a stream\n")
    with pytest.raises(DesignError, match="cannot be read"):
        guard_ring_report(text, "top")


def test_cell_without_diff_fails(tmp_path):
    layout, cell = one_cell()
    ptap_ring(cell, db.DBox(0, 0, 10, 6))
    report = guard_ring_report(write(layout, tmp_path), "top")
    assert not report.passed
    assert report.lines() == ["guard ring: FAIL (no diff in cell top)"]


def run_command(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "jerboa.checks", *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        env=dict(os.environ, PYTHONPATH=str(ROOT)),
    )


def test_command_pass_and_fail(tmp_path):
    layout, cell = one_cell()
    ringed_nfet(cell, 0, 0)
    good = write(layout, tmp_path, "good.gds")
    nfet_like(cell, 20, 0)
    bad = write(layout, tmp_path, "bad.gds")

    result = run_command("guard", good, "top")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2 and lines[0].startswith("diff 1 at ") and lines[-1] == "guard ring: PASS"

    result = run_command("guard", bad, "top")
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert len(lines) == 3
    assert "UNGUARDED" in lines[1]
    assert lines[-1] == "guard ring: FAIL (1 regions unguarded)"


def test_command_unreadable_inputs(tmp_path):
    layout, cell = one_cell()
    ringed_nfet(cell, 0, 0)
    good = write(layout, tmp_path)
    for arguments in (
        ("guard", tmp_path / "absent.gds", "top"),
        ("guard", good, "nocell"),
        ("guard", garbled(tmp_path), "ringed"),
        ("guard", good),
    ):
        result = run_command(*arguments)
        assert result.returncode not in (0, 1), arguments
        assert "PASS" not in result.stdout


def test_command_cell_without_diff(tmp_path):
    layout, cell = one_cell()
    ptap_ring(cell, db.DBox(0, 0, 10, 6))
    result = run_command("guard", write(layout, tmp_path), "top")
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "guard ring: FAIL (no diff in cell top)"


def test_main_returns_status(tmp_path, capsys):
    layout, cell = one_cell()
    ringed_nfet(cell, 0, 0)
    assert main(["guard", str(write(layout, tmp_path)), "top"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "guard ring: PASS"
