import shutil
import subprocess
import sys
from pathlib import Path

from jerboa import design, devices, pdk
from jerboa.netlist import WRITERS

from test_lo_netlist import CELL, figures, record
from test_tia_netlist import corner_files

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "gating_nfet_min.patch"
DESIGN = ROOT / "tests" / "cases" / "design_lo.json"


def test_cut_driver_nfet_overlaps_at_tt(tmp_path):
    # the planted fault, applied to a copy, must turn the gap of lo0 into lo1 negative
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "jerboa", copy / "jerboa")
    subprocess.run(["git", "apply", str(PATCH)], cwd=copy, check=True)
    written = tmp_path / "jerboa_lo.spice"
    script = ("import sys; from jerboa import design, netlist, pdk; "
              "print(netlist.WRITERS['jerboa_lo'](design.load(sys.argv[1]), pdk.Kit()), end='')")
    finished = subprocess.run([sys.executable, "-c", script, str(DESIGN)], cwd=copy, capture_output=True, text=True,
                              env={"PYTHONPATH": str(copy), "PATH": "/usr/bin:/bin"}, check=True)
    written.write_text(finished.stdout)
    sizes, kit = design.load(DESIGN), pdk.Kit()
    cut = [line for line in finished.stdout.splitlines() if line.startswith("XNDRIVER0 ")]
    assert len(cut) == 1 and " W=0.42 nf=1" in cut[0] and finished.stdout != WRITERS[CELL](sizes, kit)
    corner = next(corner for corner in devices.corners() if corner.name == "tt")
    entry = record(kit, corner, tmp_path / "tt", finished.stdout, WRITERS["jerboa_mixer"](sizes, kit), sizes["lo"],
                   corner_files(kit)["tt"])
    found = figures(entry["time"], entry["columns"], corner.vdd)
    assert found["gap"][0] < 0, found["gap"]
