"""Layout checks of our own, beyond the kit's rule decks."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from jerboa import DesignError
from jerboa.pdk import LAYERS


@dataclass(frozen=True)
class Finding:
    box: db.DBox
    guarded: bool
    detail: str

    def line(self, index):
        box = self.box
        where = f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})"
        status = "guarded" if self.guarded else "UNGUARDED"
        return f"diff {index} at {where} um: {status}, {self.detail}"


@dataclass
class GuardReport:
    cell: str
    findings: list = field(default_factory=list)
    problem: str = ""

    @property
    def unguarded(self):
        return sum(1 for finding in self.findings if not finding.guarded)

    @property
    def passed(self):
        return not self.problem and bool(self.findings) and self.unguarded == 0

    def lines(self):
        lines = [finding.line(index) for index, finding in enumerate(self.findings, 1)]
        if self.problem:
            lines.append(f"guard ring: FAIL ({self.problem})")
        elif self.passed:
            lines.append("guard ring: PASS")
        else:
            lines.append(f"guard ring: FAIL ({self.unguarded} regions unguarded)")
        return lines


def load_cell(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise DesignError(f"layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DesignError(f"layout {path} cannot be read: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise DesignError(f"layout {path} has no cell {cell_name!r}")
    return layout, cell


def flat(layout, cell, name):
    """All shapes of one layer in the cell and below it, merged."""
    index = layout.find_layer(db.LayerInfo(*LAYERS[name]))
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def encircles(region, target):
    """Whether some closed loop of region has target wholly inside its hole."""
    return not target.inside(region.holes()).is_empty()


def ring_faults(layers, ring, target):
    """What keeps one tap ring from guarding target, as phrases; empty if nothing."""
    faults = []
    if not (ring - layers["psdm"]).is_empty():
        faults.append("tap ring not covered by psdm")
    if not (ring & layers["nsdm"]).is_empty():
        faults.append("tap ring under nsdm")
    if not (ring & layers["nwell"]).is_empty():
        faults.append("tap ring in nwell")
    li = ring & layers["li"]
    if not encircles(li, target):
        faults.append("li over the tap is not a closed loop")
    met1 = li & layers["met1"]
    if not encircles(met1, target):
        faults.append("met1 over the li is not a closed loop")
    licons = layers["licon"].inside(ring & li).count()
    mcons = layers["mcon"].inside(met1).count()
    if licons == 0:
        faults.append("no licon joins tap and li")
    if mcons == 0:
        faults.append("no mcon joins li and met1")
    return faults, licons, mcons


def guard_diff(layers, polygon):
    target = db.Region(polygon)
    candidates = []
    for ring_polygon in layers["tap"].each():
        for hole in range(ring_polygon.holes()):
            inside = db.Polygon(list(ring_polygon.each_point_hole(hole)))
            if not target.inside(db.Region(inside)).is_empty():
                candidates.append((inside.area(), ring_polygon))
    if not candidates:
        return False, "no closed tap ring around it"
    # innermost ring first, so that a failure names the nearest ring
    candidates.sort(key=lambda candidate: candidate[0])
    reasons = None
    for _, ring_polygon in candidates:
        faults, licons, mcons = ring_faults(layers, db.Region(ring_polygon), target)
        if not faults:
            return True, f"tap ring with {licons} licon and {mcons} mcon"
        reasons = reasons or faults
    return False, "; ".join(reasons)


def guard_ring_report(gds_path, cell_name):
    """Every diff region of the flattened cell must sit inside a contacted p+ tap ring.

    An unreadable file or a missing cell raises DesignError; a cell without
    diff gives a failing report.
    """
    layout, cell = load_cell(gds_path, cell_name)
    names = ("diff", "tap", "psdm", "nsdm", "nwell", "licon", "li", "mcon", "met1")
    layers = {name: flat(layout, cell, name) for name in names}
    report = GuardReport(cell=cell_name)
    regions = sorted(layers["diff"].each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    if not regions:
        report.problem = f"no diff in cell {cell_name}"
        return report
    for polygon in regions:
        guarded, detail = guard_diff(layers, polygon)
        report.findings.append(Finding(box=polygon.bbox().to_dtype(layout.dbu), guarded=guarded, detail=detail))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jerboa.checks")
    commands = parser.add_subparsers(dest="command", required=True)
    guard = commands.add_parser("guard", help="every diff inside a contacted p+ tap ring")
    guard.add_argument("gds")
    guard.add_argument("cell")
    arguments = parser.parse_args(argv)

    try:
        report = guard_ring_report(arguments.gds, arguments.cell)
    except DesignError as error:
        print(f"guard ring: FAIL ({error})")
        return 2
    for line in report.lines():
        print(line)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
