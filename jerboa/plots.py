"""Figures of the device tables for doc/devices.rst."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from jerboa import DesignError, command, devices  # noqa: E402

OUT = devices.ROOT / "doc" / "devices"
# the TIA's devices sit near this length and drain voltage
LENGTH = 0.5
VDS = 0.5
SWITCH_LENGTH = 0.15
SWITCH_SOURCE = 0.55
# corners that share a temperature overlap in places, so each has its own dashes
STYLES = ("-", "--", "-.", ":", (0, (6, 2, 1, 2, 1, 2)))


def index(points, value, name):
    hit = np.flatnonzero(np.abs(points - value) < 1e-9)
    if not hit.size:
        raise DesignError(f"the tables have no grid point at {name} = {value:g}")
    return int(hit[0])


def curves(tables, device):
    """Per um of width along Vgs at LENGTH, VDS and Vsb = 0, on the grid itself."""
    arrays = tables.arrays
    where = (index(arrays[f"{device}.length"], LENGTH, "length"), 0, slice(None),
             index(arrays[f"{device}.vds"], VDS, "vds"))
    figures = {name: arrays[f"{device}.{name}"][where] for name in ("id", "gm", "gds", "cgg")}
    # below a few pA per um the current is leakage, not the channel
    keep = (arrays[f"{device}.vgs"] > 0) & (figures["id"] > 1e-12)
    figures = {name: values[keep] for name, values in figures.items()}
    figures["gm_id"] = figures["gm"] / figures["id"]
    figures["gm_gds"] = figures["gm"] / figures["gds"]
    figures["ft"] = figures["gm"] / (2 * math.pi * figures["cgg"])
    return figures


def device_figure(all_tables, path, x, y, xlabel, ylabel, logx=False, logy=False):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for panel, device in zip(axes, devices.DEVICES):
        for (name, tables), style in zip(all_tables.items(), STYLES * len(all_tables)):
            figures = curves(tables, device)
            panel.plot(figures[x], figures[y], linestyle=style, label=name)
        panel.set_title(f"{device}_01v8_lvt, L = {LENGTH} um, |Vds| = {VDS} V")
        panel.set_xlabel(xlabel)
        panel.grid(True, which="both", alpha=0.3)
        if logx:
            panel.set_xscale("log")
        if logy:
            panel.set_yscale("log")
    axes[0].set_ylabel(ylabel)
    axes[0].legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": None})
    plt.close(figure)


def switch_figure(all_tables, path):
    figure, panel = plt.subplots(figsize=(5.5, 3.6))
    for (name, tables), style in zip(all_tables.items(), STYLES * len(all_tables)):
        arrays = tables.arrays
        row = arrays["switch.conductance"][index(arrays["switch.length"], SWITCH_LENGTH, "length"),
                                           index(arrays["switch.vs"], SWITCH_SOURCE, "source")]
        panel.plot(arrays["switch.vg"], 1 / row, linestyle=style, label=name)
    panel.set_yscale("log")
    panel.set_ylim(1e2, 1e7)
    panel.set_xlabel("gate voltage (V)")
    panel.set_ylabel("R W (ohm um)")
    panel.set_title(f"nfet_01v8_lvt switch, L = {SWITCH_LENGTH} um, source at {SWITCH_SOURCE} V")
    panel.grid(True, which="both", alpha=0.3)
    panel.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": None})
    plt.close(figure)


def mismatch_figure(record, path):
    figure, panel = plt.subplots(figsize=(5.5, 3.6))
    for device in devices.DEVICES:
        rows = [row for row in record["rows"] if row["device"] == device]
        x = np.array([1 / math.sqrt(row["area"]) for row in rows])
        panel.plot(x, [1e3 * row["sigma_vth"] for row in rows], "o", label=f"{device}, Monte Carlo")
        line = np.array([0, x.max()])
        avt = record["avt_v_um"][device]
        panel.plot(line, 1e3 * avt * line, "-", label=f"{device}, A_VT = {1e3 * avt:.2f} mV um")
    panel.set_xlabel("1 / sqrt(W L) (1/um)")
    panel.set_ylabel("sigma Vth (mV)")
    panel.set_title(f"threshold mismatch at {record['corner']}, {record['rows'][0]['samples']} samples per size")
    panel.grid(True, alpha=0.3)
    panel.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": None})
    plt.close(figure)


def plot(folder=devices.TABLES, out=OUT, limits=devices.LIMITS):
    folder, out = Path(folder), Path(out)
    all_tables = {corner.name: devices.Tables(corner.name, folder) for corner in devices.corners(limits)}
    out.mkdir(parents=True, exist_ok=True)
    written = {
        "gm_id.png": lambda path: device_figure(all_tables, path, "id", "gm_id", "ID / W (A/um)", "gm / ID (1/V)",
                                                logx=True),
        "gm_gds.png": lambda path: device_figure(all_tables, path, "gm_id", "gm_gds", "gm / ID (1/V)", "gm / gds",
                                                 logy=True),
        "ft.png": lambda path: device_figure(all_tables, path, "gm_id", "ft", "gm / ID (1/V)", "ft (Hz)", logy=True),
        "switch.png": lambda path: switch_figure(all_tables, path),
        "mismatch.png": lambda path: mismatch_figure(devices.load_mismatch(folder), path),
    }
    for name, draw in written.items():
        draw(out / name)
    return [out / name for name in written]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jerboa.plots", description=__doc__)
    parser.add_argument("--tables", default=str(devices.TABLES))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--limits", default=str(devices.LIMITS))
    options = parser.parse_args(argv)

    def work():
        for path in plot(options.tables, options.out, options.limits):
            print(f"wrote {path}")

    return command(work)

if __name__ == "__main__":
    sys.exit(main())
