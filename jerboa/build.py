"""Writes netlists and layouts for a design, all or nothing."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

from jerboa import command, design, netlist, pdk
from jerboa.layout import mixer

CELLS = ("jerboa_mixer",)
DRAWERS = {"jerboa_mixer": mixer.draw}
# cells with a netlist and no layout yet, each written when the design holds its table
SCHEMATICS = {"jerboa_tia": ("tia",), "jerboa_lo": ("lo",), "jerboa_bias": ("bias", "tia"),
              "jerboa_rx": ("lo", "tia", "bias")}


def build(design_path, out, kit_name=None):
    """Writes out/netlist/CELL.spice and out/gds/CELL.gds for every cell.

    Everything is made in a scratch folder first and moved into place only when every
    cell has been written, so a failed build leaves no partial view behind.
    """
    kit = pdk.Kit(kit_name)
    sizes = design.load(design_path)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out, prefix=".build-") as scratch:
        scratch = Path(scratch)
        (scratch / "netlist").mkdir()
        (scratch / "gds").mkdir()
        for cell in CELLS:
            (scratch / "netlist" / f"{cell}.spice").write_text(netlist.WRITERS[cell](sizes, kit))
            DRAWERS[cell](sizes, kit).write(str(scratch / "gds" / f"{cell}.gds"))
        schematics = [cell for cell, tables in SCHEMATICS.items() if all(table in sizes for table in tables)]
        for cell in schematics:
            (scratch / "netlist" / f"{cell}.spice").write_text(netlist.WRITERS[cell](sizes, kit))
        for kind in ("netlist", "gds"):
            (out / kind).mkdir(exist_ok=True)
            for path in sorted((scratch / kind).iterdir()):
                os.replace(path, out / kind / path.name)
    drawn = [out / kind / f"{cell}.{suffix}" for cell in CELLS for kind, suffix in (("netlist", "spice"), ("gds", "gds"))]
    return drawn + [out / "netlist" / f"{cell}.spice" for cell in schematics]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jerboa.build", description=__doc__)
    parser.add_argument("--design", default="build/design/jerboa_rx.json")
    parser.add_argument("--out", default="build")
    parser.add_argument("--kit", default=None, help="process kit under $PDK_ROOT (default: $PDK or sky130A)")
    options = parser.parse_args(argv)

    def work():
        for path in build(options.design, options.out, options.kit):
            print(f"wrote {path}")

    return command(work)


if __name__ == "__main__":
    sys.exit(main())
