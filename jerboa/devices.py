"""Device tables of nfet_01v8_lvt and pfet_01v8_lvt, made by batch ngspice runs and read by lookup."""

import argparse
import functools
import json
import math
import os
import re
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jerboa import DesignError, command, pdk, read_toml, spice
from jerboa.layout.mosfet import INNER, OUTER

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "jerboa_rx.limits.toml"
TABLES = ROOT / "build" / "tables"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Every figure is per um of total width, for fingers of FINGER um. A table device has
# two such fingers around one inner drain, as jerboa.layout.mosfet draws them, so its
# drain junction per um is that of any device with an even finger count.
FINGER = 5.0
FINGERS = 2
WIDTH = FINGER * FINGERS

STEP = 0.025
# Below a few thermal voltages of Vds the current rises steeply, so the drain sweep
# takes finer steps up to FINE_VDS.
FINE_STEP = 0.005
FINE_VDS = 0.05
VGS_MAX = 1.8
VSB_STEP = 0.1
VSB_MAX = 0.8

# switch table: drain a little above the source, gate up to the boosted rail
SWITCH_VDS = 0.01
SWITCH_VS = (0.3, 0.7, 0.05)
SWITCH_LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5)

# mismatch table at the typical corner
MISMATCH_CORNER = "tt"
MISMATCH_SEED = 1
MISMATCH_SAMPLES = 200
MISMATCH_VGS = (0.55, 0.8)
MISMATCH_VDS = 0.5
MISMATCH_SIZES = {
    "nfet": ((1, 0.15), (2, 0.15), (5, 0.15), (5, 0.5), (10, 0.5), (20, 0.5), (20, 1.0), (40, 1.0)),
    "pfet": ((1, 0.35), (2, 0.35), (5, 0.35), (5, 0.5), (10, 0.5), (20, 0.5), (20, 1.0), (40, 1.0)),
}

# ngspice's operating-point values that the tables are made of
RAW = ("gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "cbd", "cbs", "capbd", "capbs")
# a bias in moderate inversion at which the current must rise from ss to tt to ff
ORDER_BIAS = {"vgs": 0.5, "vds": 0.5, "vsb": 0.0}
# strong inversion, where the series resistance is measured
CALIBRATION = {"vgs": 1.8, "vds": 1.0}
QUANTITIES = {
    "id": "A/um",
    "gm": "S/um",
    "gds": "S/um",
    "gmb": "S/um",
    "vth": "V",
    "cgg": "F/um",
    "cgs": "F/um",
    "cgd": "F/um",
    "cdb": "F/um",
}
DERIVED = {"ft": "Hz", "gm_id": "1/V", "gm_gds": ""}
# positive everywhere on the grid of a sound table
POSITIVE = ("gds", "cgg", "cdb")
# zero at Vds = 0, where their logarithm cannot be interpolated
VANISHING = ("id", "gm", "gmb")


@dataclass(frozen=True)
class Device:
    name: str
    key: str
    # +1 for the nfet; the pfet is swept at negative gate and drain voltages
    polarity: int
    lengths: tuple

    @property
    def model(self):
        return pdk.DEVICES[self.key]

    @property
    def instance(self):
        # the kit wraps its BSIM4 model in a subcircuit of the same name
        return "m" + self.model


DEVICES = {
    "nfet": Device("nfet", "nfet_lvt", 1, (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0)),
    "pfet": Device("pfet", "pfet_lvt", -1, (0.35, 0.5, 0.75, 1.0)),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    # resistor and capacitor corners of the kit: nom, high or low
    res: str = "nom"
    cap: str = "nom"

    @property
    def thermal_voltage(self):
        return BOLTZMANN * (self.temp + 273.15) / CHARGE


def corners(path=LIMITS):
    """The corners of the specification, in its order."""
    path = Path(path)
    data = read_toml(path, "limits")
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise DesignError(f"limits file {path} lists no [[corner]]")
    found = []
    for entry in entries:
        where = f"limits file {path}, corner {entry.get('name', '(unnamed)')}"
        for key in ("name", "process", "temp", "vdd"):
            if key not in entry:
                raise DesignError(f"{where} has no {key}")
        if entry["process"] not in pdk.CORNER_SECTIONS:
            raise DesignError(f"{where}: process {entry['process']!r} is not one of {', '.join(pdk.CORNER_SECTIONS)}")
        for key in ("temp", "vdd"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DesignError(f"{where}: {key} must be a number, not {value!r}")
        if entry["vdd"] <= 0:
            raise DesignError(f"{where}: vdd must be positive, not {entry['vdd']}")
        passives = {}
        for key in ("res", "cap"):
            value = entry.get(key, "nom")
            if value not in pdk.RES_CAP:
                raise DesignError(f"{where}: {key} must be one of {', '.join(pdk.RES_CAP)}, not {value!r}")
            passives[key] = value
        found.append(Corner(str(entry["name"]), entry["process"], float(entry["temp"]), float(entry["vdd"]),
                            **passives))
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise DesignError(f"limits file {path} names a corner twice")
    return found


def axis(start, stop, step):
    count = round((stop - start) / step)
    if count < 1 or abs(start + count * step - stop) > 1e-9:
        raise DesignError(f"the range {start} to {stop} V is not a whole number of {step} V steps")
    return np.round(start + step * np.arange(count + 1), 9)


def drain_sweeps(corner):
    """Start, stop and step of each drain sweep."""
    return ((0.0, FINE_VDS - FINE_STEP, FINE_STEP), (FINE_VDS, corner.vdd, STEP))


def grid(corner):
    return {
        "vgs": axis(0.0, VGS_MAX, STEP),
        "vds": np.concatenate([axis(*sweep) for sweep in drain_sweeps(corner)]),
        "vsb": axis(0.0, VSB_MAX, VSB_STEP),
    }


def junctions():
    """Drain and source areas in um2 and perimeters in um of the table device."""
    # the model's permod = 1 takes perimeters with their gate edges
    return {
        "ad": INNER * FINGER,
        "pd": 2 * (INNER + FINGER),
        "as": FINGERS * OUTER * FINGER,
        "ps": FINGERS * 2 * (OUTER + FINGER),
    }


def number(value):
    return f"{value:.9g}"


def instance_line(name, nodes, device, length, width, fingers, geometry=None):
    words = [name, *nodes, device.model, f"L={number(length)}", f"W={number(width)}", f"nf={fingers}"]
    words += [f"{key}={number(value)}" for key, value in (geometry or {}).items()]
    return " ".join(words)


def probes(index, device, names=RAW):
    return [f"@m.x{index}.{device.instance}[{name}]" for name in names]


# decks

def sweep_deck(kit, device, corner, axes):
    """Every length at once, one nested Vgs and Vds sweep for each Vsb.

    Each drain has a zero-volt source of its own that reads the terminal current. An
    AC run in strong inversion first gives the terminal gm, from which
    series_resistance() takes the resistance that BSIM4 leaves out of gm, gds and gmbs.
    """
    sign = device.polarity
    lines = [f"* jerboa device table: {device.model} at {corner.name}", kit.corner_library(corner.process),
             f".temp {corner.temp:g}", "vd d 0 0", "vg g 0 0", "vs s 0 0", "vb b 0 0"]
    vectors = ["v(g)", "v(d)", "v(b)"]
    for index, length in enumerate(device.lengths):
        lines.append(f"vsense{index} d d{index} 0")
        lines.append(instance_line(f"x{index}", (f"d{index}", "g", "s", "b"), device, length, WIDTH, FINGERS,
                                   junctions()))
        vectors += [f"vsense{index}#branch", *probes(index, device)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "option numdgt=12",
              "save " + " ".join(vectors),
              f"alter vg dc={number(sign * CALIBRATION['vgs'])}", f"alter vd dc={number(sign * CALIBRATION['vds'])}",
              "op"]
    lines += [f"print {' '.join(probes(index, device, ('gm', 'gds', 'gmbs')))} >> calibration.txt"
              for index in range(len(device.lengths))]
    lines += ["alter vg ac=1", "ac lin 1 1e3 1e3"]
    lines += [f"print real(vsense{index}#branch) >> calibration.txt" for index in range(len(device.lengths))]
    lines += ["alter vg ac=0", "alter vg dc=0", "alter vd dc=0", "destroy all"]
    gate = f"0 {number(sign * axes['vgs'][-1])} {number(sign * STEP)}"
    for index, vsb in enumerate(axes["vsb"]):
        # the bulk sits below an nfet's source and above a pfet's
        lines.append(f"alter vb dc={number(-sign * vsb)}")
        for part, sweep in enumerate(drain_sweeps(corner)):
            drain = " ".join(number(sign * value) for value in sweep)
            lines += [f"dc vg {gate} vd {drain}", f"wrdata sweep{index}-{part}.txt " + " ".join(vectors), "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_axes():
    return {"vg": axis(0.0, VGS_MAX, STEP), "vs": axis(*SWITCH_VS)}


def switch_deck(kit, corner, axes):
    device = DEVICES["nfet"]
    lines = [f"* jerboa switch table: {device.model} at {corner.name}", kit.corner_library(corner.process),
             f".temp {corner.temp:g}", "vg g 0 0", f"vs s 0 {number(axes['vs'][0])}",
             f"vds d s {number(SWITCH_VDS)}", "vb b 0 0"]
    vectors = ["v(g)", "v(s)"]
    for index, length in enumerate(SWITCH_LENGTHS):
        lines.append(f"vsense{index} d d{index} 0")
        lines.append(instance_line(f"x{index}", (f"d{index}", "g", "s", "b"), device, length, WIDTH, FINGERS,
                                   junctions()))
        vectors.append(f"vsense{index}#branch")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "save " + " ".join(vectors),
              f"dc vg 0 {number(axes['vg'][-1])} {number(STEP)} vs {number(axes['vs'][0])} "
              f"{number(axes['vs'][-1])} {number(SWITCH_VS[2])}",
              "wrdata switch.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_runs():
    """Device, size index, width and length of each mismatch run, each with a seed of its own."""
    return [(name, index, width, length) for name, sizes in MISMATCH_SIZES.items()
            for index, (width, length) in enumerate(sizes)]


def mismatch_deck(kit, corner, run):
    # Every instance draws its own threshold offset when the netlist is read, and keeps
    # it through the alter commands below. ngspice finds an instance's values by a
    # search over all instances, so each size runs alone.
    name, index, width, length = run
    device = DEVICES[name]
    sign = device.polarity
    seed = MISMATCH_SEED + mismatch_runs().index(run)
    lines = [f"* jerboa mismatch table: {device.model} {width:g}/{length:g} at {corner.name}",
             kit.corner_library(corner.process, mismatch=True), f".option seed={seed}", f".temp {corner.temp:g}",
             "vg g 0 0", f"vd d 0 {number(sign * MISMATCH_VDS)}"]
    fingers = max(1, math.ceil(width / FINGER - 1e-9))
    for sample in range(MISMATCH_SAMPLES):
        lines.append(instance_line(f"x{sample}", ("d", "g", "0", "0"), device, length, width, fingers))
    lines += [".control", "set numdgt=12"]
    for slot, vgs in enumerate(MISMATCH_VGS):
        lines += [f"alter vg dc={number(sign * vgs)}", "op"]
        names = ("vth", "id", "gm") if slot == 0 else ("id", "gm")
        for sample in range(MISMATCH_SAMPLES):
            lines.append(f"print {' '.join(probes(sample, device, names))} >> bias{slot}.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# reading ngspice's output

def read_columns(path, expected, where):
    """Columns of a wrdata file by name, after checking its header."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"ngspice wrote no {path.name} for {where}")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise DesignError(f"{path} for {where} cannot be read: {error}") from None
    names = [name.lower() for name in header[1:]]
    if names != [name.lower() for name in expected] or data.shape[1] != len(header):
        raise DesignError(f"{path} for {where} does not hold the expected vectors")
    if not np.all(np.isfinite(data)):
        raise DesignError(f"{path} for {where} holds values that are not finite")
    return {name: data[:, index + 1] for index, name in enumerate(names)}


def read_printed(path, where, comment=None):
    """name = value lines of ngspice's print command, without the lines that start with comment."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"ngspice wrote no {path.name} for {where}")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip() or (comment and line.startswith(comment)):
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        try:
            if not match:
                raise ValueError
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise DesignError(f"{path} for {where} has a line that cannot be read: {line.strip()!r}") from None
    return values


def expect_grid(measured, values, name, where):
    if measured.shape != values.shape or np.max(np.abs(measured - values)) > 1e-6:
        raise DesignError(f"the {name} points of {where} are not the table's grid")


def series_resistance(folder, device, where):
    """Resistance in ohm um in series with source and drain, one figure for every length.

    The kit's models put rsh nrs in series with source and drain, and ngspice's BSIM4
    reports gm, gds, gmbs and the capacitances of the device inside them. With
    Rs = Rd = R the terminal transconductance is gm / D, D = 1 + (gm + gmbs) R + 2 gds R,
    from which the AC run in strong inversion gives R.
    """
    printed = read_printed(Path(folder) / "calibration.txt", where)
    found = []
    for index in range(len(device.lengths)):
        try:
            gm, gds, gmbs = (printed[probe.lower()] for probe in probes(index, device, ("gm", "gds", "gmbs")))
            measured = abs(printed[f"real(vsense{index}#branch)"])
        except KeyError as missing:
            raise DesignError(f"the calibration of {where} printed no {missing}") from None
        if not (gm > 0 and measured > 0):
            raise DesignError(f"the calibration of {where} found no transconductance at length {device.lengths[index]}")
        # a terminal gm above BSIM4's own would mean a negative resistance
        if measured > gm * (1 + 1e-6):
            raise DesignError(f"the calibration of {where} finds a terminal gm above BSIM4's at length "
                              f"{device.lengths[index]}: {measured:.6g} S against {gm:.6g} S")
        found.append((gm / measured - 1) / (gm + gmbs + 2 * gds) * WIDTH)
    # the resistance follows the width and the fingers, which every length shares
    if max(found) - min(found) > 0.02 * max(found) + 0.01:
        raise DesignError(f"the series resistance of {where} differs between lengths: "
                          f"{', '.join(f'{value:.2f}' for value in found)} ohm um")
    return found


def terminal(raw, resistance):
    """Small-signal figures at the terminals, from BSIM4's figures of the device inside R.

    raw holds ngspice's values per um of width; resistance is in ohm um. At low
    frequency the inner source and drain move by the signal current times R, and the
    gate and bulk charges follow the inner nodes. BSIM4's cgs, cgd and cbd are charge
    derivatives without the overlaps and the drain junction, which are added back here.
    """
    gm, gds, gmb = raw["gm"], raw["gds"], raw["gmbs"]
    degeneration = 1 + (gm + gmb + 2 * gds) * resistance
    gate = {"g": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
            "d": raw["cgd"] - raw["cgdo"], "s": raw["cgs"] - raw["cgso"]}
    bulk = {"d": raw["cbd"] - raw["capbd"], "s": raw["cbs"] - raw["capbs"]}
    # Per volt on the gate, the inner source rises and the inner drain falls by by_gate.
    # Per volt on the source, the inner source follows by 1 - by_source and the inner
    # drain by by_source, and the drain works the same way with by_drain.
    by_gate = gm * resistance / degeneration
    by_source = (gm + gds + gmb) * resistance / degeneration
    by_drain = gds * resistance / degeneration
    return {
        "gm": gm / degeneration,
        "gds": gds / degeneration,
        "gmb": gmb / degeneration,
        "cgg": gate["g"] + (gate["s"] - gate["d"]) * by_gate,
        "cgs": -(gate["s"] * (1 - by_source) + gate["d"] * by_source),
        "cgd": -(gate["d"] * (1 - by_drain) + gate["s"] * by_drain),
        "cdb": -(bulk["d"] * (1 - by_drain) + bulk["s"] * by_drain),
    }


def sweep_tables(folder, device, corner, axes):
    """Arrays of shape (length, vsb, vgs, vds) per quantity, per um of width, and the series resistances."""
    where = f"{device.name} at {corner.name}"
    sign = device.polarity
    gates, drains = len(axes["vgs"]), len(axes["vds"])
    shape = (len(device.lengths), len(axes["vsb"]), gates, drains)
    tables = {name: np.empty(shape) for name in QUANTITIES}
    resistances = series_resistance(folder, device, where)
    expected = ["v(g)", "v(d)", "v(b)"] + [vector for index in range(len(device.lengths))
                                           for vector in (f"vsense{index}#branch", *probes(index, device))]
    for slot, vsb in enumerate(axes["vsb"]):
        parts = [read_columns(Path(folder) / f"sweep{slot}-{part}.txt", expected, where)
                 for part in range(len(drain_sweeps(corner)))]
        columns = {name: np.concatenate([part[name] for part in parts]) for name in parts[0]}
        if len(columns["v(g)"]) != gates * drains:
            raise DesignError(f"the sweep of {where} at vsb = {vsb} V has {len(columns['v(g)'])} points, "
                              f"not {gates * drains}")
        # ngspice steps the first source fastest
        expect_grid(sign * columns["v(g)"], np.tile(axes["vgs"], drains), "vgs", where)
        expect_grid(sign * columns["v(d)"], np.repeat(axes["vds"], gates), "vds", where)
        expect_grid(-sign * columns["v(b)"], np.full(gates * drains, vsb), "vsb", where)
        for index in range(len(device.lengths)):
            raw = {name: columns[vector.lower()] / WIDTH for name, vector in zip(RAW, probes(index, device))}
            values = terminal(raw, resistances[index])
            values["id"] = sign * columns[f"vsense{index}#branch"] / WIDTH
            values["vth"] = raw["vth"] * WIDTH
            for name, value in values.items():
                tables[name][index, slot] = value.reshape(drains, gates).T
    for name in POSITIVE:
        if np.any(tables[name] <= 0):
            raise DesignError(f"the {name} table of {where} is not positive everywhere")
    return tables, resistances


def switch_table(folder, corner, axes):
    """Conductance per um of width, shape (length, vs, vg)."""
    where = f"switch at {corner.name}"
    expected = ["v(g)", "v(s)"] + [f"vsense{index}#branch" for index in range(len(SWITCH_LENGTHS))]
    columns = read_columns(Path(folder) / "switch.txt", expected, where)
    gates, sources = len(axes["vg"]), len(axes["vs"])
    if len(columns["v(g)"]) != gates * sources:
        raise DesignError(f"the sweep of {where} has {len(columns['v(g)'])} points, not {gates * sources}")
    expect_grid(columns["v(g)"], np.tile(axes["vg"], sources), "gate", where)
    expect_grid(columns["v(s)"], np.repeat(axes["vs"], gates), "source", where)
    table = np.empty((len(SWITCH_LENGTHS), sources, gates))
    for index in range(len(SWITCH_LENGTHS)):
        current = columns[expected[2 + index]]
        table[index] = (current / (SWITCH_VDS * WIDTH)).reshape(sources, gates)
    if np.any(table <= 0):
        raise DesignError(f"the {where} table has a switch that does not conduct forward")
    return table


def mismatch_row(folder, run):
    name, index, width, length = run
    device = DEVICES[name]
    where = f"the mismatch run of the {name} {width:g}/{length:g}"
    printed = [read_printed(Path(folder) / f"bias{slot}.txt", where) for slot in range(len(MISMATCH_VGS))]

    def values(slot, key):
        try:
            return np.array([printed[slot][probe.lower()] for sample in range(MISMATCH_SAMPLES)
                             for probe in probes(sample, device, (key,))])
        except KeyError as missing:
            raise DesignError(f"{where} printed no {missing}") from None

    row = {"device": name, "width": width, "length": length, "area": width * length,
           "samples": MISMATCH_SAMPLES, "sigma_vth": float(np.std(values(0, "vth"), ddof=1)), "id": []}
    for slot, vgs in enumerate(MISMATCH_VGS):
        current, transconductance = values(slot, "id"), values(slot, "gm")
        if np.any(current <= 0):
            raise DesignError(f"{where}: a sample carries no current at {vgs} V")
        row["id"].append({
            "vgs": vgs,
            "mean": float(np.mean(current)),
            "sigma_relative": float(np.std(current, ddof=1) / np.mean(current)),
            "gm_id": float(np.mean(transconductance / current)),
        })
    return row


def corner_order(currents, device):
    """Checks that one device's current at a fixed bias rises from ss to tt to ff.

    currents maps each process corner to the current there. A corner whose models or
    temperature were mixed up with another's fails this.
    """
    missing = [process for process in ("ss", "tt", "ff") if process not in currents]
    if missing:
        raise DesignError(f"no {', '.join(missing)} corner to order the {device} currents by")
    for name, value in currents.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DesignError(f"the {device} current at {name} is {value!r}, not a number")
    slow, typical, fast = currents["ss"], currents["tt"], currents["ff"]
    if not slow < typical < fast:
        raise DesignError(f"the {device} current does not rise from ss ({slow:.4g} A/um) to tt ({typical:.4g} A/um) "
                          f"to ff ({fast:.4g} A/um)")


def order_currents(arrays, device, axes):
    """A device's current per um at ORDER_BIAS and its shortest length, from one corner's arrays."""
    index = [0] + [int(np.flatnonzero(np.abs(axes[name] - ORDER_BIAS[name]) < 1e-9)[0])
                   for name in ("vsb", "vgs", "vds")]
    return float(arrays[f"{device}.id"][tuple(index)])


def pelgrom(rows, device):
    """A_VT in V um of a least-squares fit of sigma_vth against 1 / sqrt(area) through zero."""
    picked = [row for row in rows if row["device"] == device]
    if not picked:
        raise DesignError(f"the mismatch table holds no {device}")
    x = np.array([1 / math.sqrt(row["area"]) for row in picked])
    y = np.array([row["sigma_vth"] for row in picked])
    return float(np.sum(x * y) / np.sum(x * x))


# building

def write_atomic(path, write):
    path = Path(path)
    scratch = path.with_name(f".{path.name}.part")
    write(scratch)
    os.replace(scratch, path)


def savez(path, arrays):
    with open(path, "wb") as handle:
        np.savez_compressed(handle, **arrays)


def build(out=TABLES, limits=LIMITS, kit_name=None, jobs=None):
    """Writes out/CORNER.npz and out/CORNER.json for every corner, and out/mismatch.json."""
    started, cpu = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    kit = pdk.Kit(kit_name)
    corner_list = corners(limits)
    typical = {corner.name: corner for corner in corner_list}.get(MISMATCH_CORNER)
    if typical is None:
        raise DesignError(f"limits file {limits} has no corner {MISMATCH_CORNER} for the mismatch table")
    version = spice.version()
    out = Path(out)
    runs = out / "runs"
    out.mkdir(parents=True, exist_ok=True)
    # a build that fails leaves no tables behind, not even older ones
    for name in [*(f"{corner.name}.{suffix}" for corner in corner_list for suffix in ("npz", "json")), "mismatch.json"]:
        (out / name).unlink(missing_ok=True)

    tasks = {}
    for corner in corner_list:
        axes = grid(corner)
        for device in DEVICES.values():
            tasks[(corner.name, device.name)] = (sweep_deck(kit, device, corner, axes), f"{device.name} at {corner.name}")
        tasks[(corner.name, "switch")] = (switch_deck(kit, corner, switch_axes()), f"the switch at {corner.name}")
    for run in mismatch_runs():
        name, index, width, length = run
        tasks[("mismatch", name, str(index))] = (mismatch_deck(kit, typical, run),
                                                 f"the mismatch run of the {name} {width:g}/{length:g}")

    def work(key):
        deck, where = tasks[key]
        # the decks append to their result files, so each run starts in an empty folder
        folder = runs / "-".join(key)
        shutil.rmtree(folder, ignore_errors=True)
        spice.run(deck, folder, where)

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        for future in [pool.submit(work, key) for key in tasks]:
            future.result()

    assembled = {}
    for corner in corner_list:
        axes = grid(corner)
        arrays = {}
        resistances = {}
        for device in DEVICES.values():
            tables, resistances[device.name] = sweep_tables(runs / f"{corner.name}-{device.name}", device, corner, axes)
            arrays[f"{device.name}.length"] = np.array(device.lengths)
            for name, values in axes.items():
                arrays[f"{device.name}.{name}"] = values
            for name, values in tables.items():
                arrays[f"{device.name}.{name}"] = values
        arrays["switch.length"] = np.array(SWITCH_LENGTHS)
        for name, values in switch_axes().items():
            arrays[f"switch.{name}"] = values
        arrays["switch.conductance"] = switch_table(runs / f"{corner.name}-switch", corner, switch_axes())
        record = {
            "generator": "jerboa.devices (make tables)",
            "kit": str(kit.path),
            "models": str(kit.models),
            "corner": {"name": corner.name, "process": corner.process, "temp": corner.temp, "vdd": corner.vdd},
            "ngspice": version,
            "finger_um": FINGER,
            "fingers": FINGERS,
            "junctions_um": junctions(),
            "series_ohm_um": resistances,
            "lengths_um": {name: list(device.lengths) for name, device in DEVICES.items()},
            "grid_v": {name: values.tolist() for name, values in axes.items()},
            "switch": {"vds": SWITCH_VDS, "lengths_um": list(SWITCH_LENGTHS),
                       "grid_v": {name: values.tolist() for name, values in switch_axes().items()}},
            "units": {**QUANTITIES, "switch.conductance": "S/um"},
        }
        assembled[corner.name] = (arrays, record)

    # the first corner of each process in the specification's order
    for device in DEVICES:
        currents = {}
        for corner in corner_list:
            currents.setdefault(corner.process, order_currents(assembled[corner.name][0], device, grid(corner)))
        corner_order(currents, device)

    rows = [mismatch_row(runs / f"mismatch-{run[0]}-{run[1]}", run) for run in mismatch_runs()]
    mismatch = {
        "generator": "jerboa.devices (make tables)",
        "kit": str(kit.path),
        "models": str(kit.models),
        "section": f"{typical.process}_mm",
        "corner": typical.name,
        "temp": typical.temp,
        "seeds": [MISMATCH_SEED, MISMATCH_SEED + len(mismatch_runs()) - 1],
        "ngspice": version,
        "vds": MISMATCH_VDS,
        "rows": rows,
        "avt_v_um": {name: pelgrom(rows, name) for name in DEVICES},
    }
    written = []
    for name, (arrays, record) in assembled.items():
        write_atomic(out / f"{name}.npz", lambda path: savez(path, arrays))
        write_atomic(out / f"{name}.json", lambda path: path.write_text(json.dumps(record, indent=1) + "\n"))
        written += [out / f"{name}.npz", out / f"{name}.json"]
    write_atomic(out / "mismatch.json", lambda path: path.write_text(json.dumps(mismatch, indent=1) + "\n"))
    written.append(out / "mismatch.json")
    load.cache_clear()
    load_mismatch.cache_clear()

    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (spent.ru_utime - cpu.ru_utime) + (spent.ru_stime - cpu.ru_stime)
    print(f"tables: {len(corner_list)} corners and the mismatch run in {time.monotonic() - started:.1f} s wall, "
          f"{seconds:.1f} s of ngspice CPU, {len(tasks)} runs")
    return written


# lookup

def stencil(points, x, name, unit, where):
    """Indices and Lagrange weights of up to four grid points around x."""
    low, high = points[0], points[-1]
    if not (low - 1e-9 <= x <= high + 1e-9):
        raise DesignError(f"{name} = {x:g} {unit} is outside the table's range {low:g} to {high:g} {unit} ({where})")
    count = len(points)
    hit = np.flatnonzero(np.abs(points - x) <= 1e-12)
    if hit.size:
        return np.array([hit[0]]), np.array([1.0])
    below = int(np.searchsorted(points, x) - 1)
    start = min(max(below - 1, 0), max(count - 4, 0))
    indices = np.arange(start, min(start + 4, count))
    nodes = points[indices]
    weights = np.array([np.prod([(x - other) / (node - other) for other in nodes if other != node]) for node in nodes])
    return indices, weights


def length_stencil(lengths, length, where):
    """The table's slice of one length.

    The kit's models are binned in length, and a threshold that rolls off between bins
    moves a weak-inversion current by several times, so lengths are never interpolated.
    """
    hit = np.flatnonzero(np.abs(lengths - length) <= 1e-9)
    if not hit.size:
        listed = ", ".join(f"{value:g}" for value in lengths)
        raise DesignError(f"length = {length:g} um is not one of the table's lengths {listed} um ({where})")
    return hit[:1], np.array([1.0])


def interpolate(values, stencils, linear=False, last_linear=False):
    """Cubic interpolation over the stencils, of the logarithm where the values allow.

    Currents and conductances are near exponential in the gate voltage below threshold,
    where the logarithm interpolates them closely. The axes but the last are taken
    first, one column of the last axis at a time, so a column of zero current at
    Vds = 0 spoils the logarithm of that column alone; last_linear interpolates the
    last axis itself without it.
    """
    block = values[np.ix_(*(indices for indices, _ in stencils))]

    def along(block, weights, logarithmic):
        if logarithmic and np.all(block > 0):
            return np.exp(np.tensordot(weights, np.log(block), axes=([0], [0])))
        return np.tensordot(weights, block, axes=([0], [0]))

    columns = []
    for column in np.moveaxis(block, -1, 0):
        for _, weights in stencils[:-1]:
            column = along(column, weights, not linear)
        columns.append(float(column))
    return float(along(np.array(columns), stencils[-1][1], not (linear or last_linear)))


class Tables:
    """The tables of one corner."""

    def __init__(self, corner, folder=TABLES):
        self.folder = Path(folder)
        self.corner = corner
        path = self.folder / f"{corner}.npz"
        record = self.folder / f"{corner}.json"
        for needed in (path, record):
            if not needed.is_file():
                raise DesignError(f"no device table {needed}; run make tables")
        try:
            self.record = json.loads(record.read_text())
            with np.load(path, allow_pickle=False) as data:
                self.arrays = {name: data[name] for name in data.files}
        except (OSError, ValueError, json.JSONDecodeError, EOFError) as error:
            raise DesignError(f"device table {path} cannot be read: {error}") from None
        try:
            made_for = self.record["corner"]
            name, self.temp, self.vdd = made_for["name"], float(made_for["temp"]), float(made_for["vdd"])
        except (KeyError, TypeError, ValueError) as error:
            raise DesignError(f"{record} does not name its corner, temperature and supply: {error!r}") from None
        if name != corner:
            raise DesignError(f"{record} was made for another corner")
        self.check(path)

    def check(self, path):
        for device in DEVICES.values():
            names = ["length", "vsb", "vgs", "vds"]
            shape = tuple(len(self.array(f"{device.name}.{name}", path)) for name in names)
            for quantity in QUANTITIES:
                values = self.array(f"{device.name}.{quantity}", path)
                if values.shape != shape or not np.all(np.isfinite(values)):
                    raise DesignError(f"device table {path}: {device.name}.{quantity} is damaged")
        shape = tuple(len(self.array(f"switch.{name}", path)) for name in ("length", "vs", "vg"))
        values = self.array("switch.conductance", path)
        if values.shape != shape or not np.all(values > 0):
            raise DesignError(f"device table {path}: switch.conductance is damaged")

    def array(self, name, path):
        if name not in self.arrays:
            raise DesignError(f"device table {path} holds no {name}")
        return self.arrays[name]

    def axes(self, device):
        return [self.arrays[f"{device}.{name}"] for name in ("length", "vsb", "vgs", "vds")]

    def lookup(self, device, quantity, length, vgs, vds, vsb=0.0):
        """One figure of a device per um of width; voltages are magnitudes for the pfet."""
        if device not in DEVICES:
            raise DesignError(f"no device {device!r} in the tables; they hold {', '.join(DEVICES)}")
        where = f"{device} at {self.corner}"
        if quantity in DERIVED:
            if quantity == "ft":
                return self.lookup(device, "gm", length, vgs, vds, vsb) / (
                    2 * math.pi * self.lookup(device, "cgg", length, vgs, vds, vsb))
            numerator = self.lookup(device, "gm", length, vgs, vds, vsb)
            denominator = self.lookup(device, {"gm_id": "id", "gm_gds": "gds"}[quantity], length, vgs, vds, vsb)
            if denominator <= 0:
                raise DesignError(f"{quantity} of {where} is undefined at vds = {vds:g} V")
            return numerator / denominator
        if quantity not in QUANTITIES:
            raise DesignError(f"no quantity {quantity!r} in the tables; they hold "
                              f"{', '.join([*QUANTITIES, *DERIVED])}")
        lengths, *voltages = self.axes(device)
        stencils = [length_stencil(lengths, length, where)]
        stencils += [stencil(points, value, name, "V", where)
                     for points, value, name in zip(voltages, (vsb, vgs, vds), ("vsb", "vgs", "vds"))]
        return interpolate(self.arrays[f"{device}.{quantity}"], stencils, linear=quantity == "vth",
                           last_linear=quantity in VANISHING and 0 in stencils[3][0])

    def switch_resistance(self, gate, source, length, width=1.0):
        """On-resistance in ohm of an nfet_01v8_lvt of width um, bulk at ground, drain just above source."""
        where = f"switch at {self.corner}"
        stencils = [length_stencil(self.arrays["switch.length"], length, where),
                    stencil(self.arrays["switch.vs"], source, "source", "V", where),
                    stencil(self.arrays["switch.vg"], gate, "gate", "V", where)]
        if not width > 0:
            raise DesignError(f"switch width must be positive, not {width}")
        return 1 / (interpolate(self.arrays["switch.conductance"], stencils) * width)


@functools.lru_cache(maxsize=None)
def load(corner, folder=TABLES):
    """The tables of a corner, read once per process."""
    return Tables(corner, folder)


@functools.lru_cache(maxsize=None)
def load_mismatch(folder=TABLES):
    path = Path(folder) / "mismatch.json"
    if not path.is_file():
        raise DesignError(f"no mismatch table {path}; run make tables")
    try:
        record = json.loads(path.read_text())
        if not isinstance(record["rows"], list) or not record["rows"]:
            raise ValueError("it holds no rows")
        for device in DEVICES:
            value = record["avt_v_um"][device]
            if not (isinstance(value, float) and math.isfinite(value) and value > 0):
                raise ValueError(f"A_VT of the {device} is {value!r}")
    except (ValueError, KeyError, TypeError, json.JSONDecodeError) as error:
        raise DesignError(f"mismatch table {path} cannot be read: {error}") from None
    return record


def sigma_vth(device, width, length, folder=TABLES):
    """Threshold mismatch sigma in V of one device of width by length um, from the fitted A_VT."""
    if not (width > 0 and length > 0):
        raise DesignError(f"a device of {width} by {length} um has no area")
    return load_mismatch(folder)["avt_v_um"][device] / math.sqrt(width * length)


# second simulation

FIGURES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "vth")
# low enough that Im(Y) / omega is the capacitance
FREQUENCY = 1e6
# gate voltage ranges of the accuracy study, with the drain above 50 mV but for the last
REGIONS = {"weak": (0.05, 0.4), "moderate": (0.4, 0.8), "strong": (0.8, 1.8), "triode": (0.3, 1.8)}
# ngspice puts its gmin of 1e-12 S across each junction of the 10 um device, which
# the AC runs see and the operating-point figures leave out, so the study compares
# conductances only above this many S/um
CONDUCTANCE_FLOOR = 1e-11


def second_deck(kit, corner, points):
    """Each point as a device of its own: the terminal current at DC, then an AC drive of each terminal in turn."""
    lines = [f"* jerboa device points at {corner.name}", kit.corner_library(corner.process), f".temp {corner.temp:g}"]
    for index, (device, length, vgs, vds, vsb) in enumerate(points):
        sign = device.polarity
        lines += [f"vg{index} g{index} 0 dc {number(sign * vgs)}", f"vd{index} d{index} 0 dc {number(sign * vds)}",
                  f"vs{index} s{index} 0 dc 0", f"vb{index} b{index} 0 dc {number(-sign * vsb)}",
                  instance_line(f"x{index}", (f"d{index}", f"g{index}", f"s{index}", f"b{index}"), device,
                                length, WIDTH, FINGERS, junctions())]
    lines += [".control", "set numdgt=12", "op"]
    for index, (device, *_) in enumerate(points):
        lines += [f"print vd{index}#branch >> dc.txt", f"print {' '.join(probes(index, device))} >> dc.txt"]
    for terminal_name in "gdsb":
        lines += [f"alter v{terminal_name}{index} ac=1" for index in range(len(points))]
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for index in range(len(points)):
            lines += [f"print real(vd{index}#branch) >> {terminal_name}.txt",
                      f"print imag(vg{index}#branch) >> {terminal_name}.txt",
                      f"print imag(vb{index}#branch) >> {terminal_name}.txt"]
        lines += [f"alter v{terminal_name}{index} ac=0" for index in range(len(points))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def second_simulation(kit, corner, points, folder):
    """Per um of width, the terminal figures of each (device, length, vgs, vds, vsb) point.

    This runs each point as a device of its own with .op and four AC analyses, apart
    from the sweeps and the corrections that make the tables, so it checks both. Each
    point's "reported" entry holds BSIM4's own figures, taken as if R were zero.
    """
    folder = Path(folder)
    where = f"the second simulation at {corner.name}"
    spice.run(second_deck(kit, corner, points), folder, where)
    read = {name: read_printed(folder / f"{name}.txt", where) for name in ("dc", "g", "d", "s", "b")}
    omega = 2 * math.pi * FREQUENCY
    found = []
    for index, (device, *_) in enumerate(points):
        drain, gate, bulk = f"vd{index}#branch", f"imag(vg{index}#branch)", f"imag(vb{index}#branch)"
        real = f"real({drain})"
        try:
            # a source's branch current flows into its positive node, so out of the device
            figures = {
                "id": -device.polarity * read["dc"][drain],
                "gm": -read["g"][real],
                "gds": -read["d"][real],
                "gmb": -read["b"][real],
                "cgg": -read["g"][gate] / omega,
                "cgs": read["s"][gate] / omega,
                "cgd": read["d"][gate] / omega,
                "cdb": read["d"][bulk] / omega,
            }
            raw = {name: read["dc"][probe.lower()] / WIDTH for name, probe in zip(RAW, probes(index, device))}
        except KeyError as missing:
            raise DesignError(f"{where} printed no {missing}") from None
        found.append({**{name: value / WIDTH for name, value in figures.items()}, "vth": raw["vth"] * WIDTH,
                      "reported": terminal(raw, 0.0)})
    return found


def accuracy(count=10, seed=5, folder=TABLES, limits=LIMITS, scratch=None):
    """Worst relative error of each figure by region and corner, at random points off the voltage grid."""
    kit = pdk.Kit()
    random = np.random.default_rng(seed)
    points = []
    for device in DEVICES.values():
        for region, (low, high) in REGIONS.items():
            for _ in range(count):
                drain = (0.001, FINE_VDS) if region == "triode" else (FINE_VDS, 1.0)
                points.append((region, (device, float(random.choice(device.lengths)),
                                        round(float(random.uniform(low, high)), 4),
                                        round(float(random.uniform(*drain)), 4),
                                        round(float(random.uniform(0, VSB_MAX)), 4))))
    scratch = Path(scratch or TABLES / "runs" / "accuracy")

    def run(corner):
        return corner.name, second_simulation(kit, corner, [point for _, point in points], scratch / corner.name)

    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        measured = dict(pool.map(run, corners(limits)))
    worst, reported, skipped = {}, {}, 0
    for corner, found in measured.items():
        table = load(corner, folder)
        for (region, (device, length, vgs, vds, vsb)), reference in zip(points, found):
            for name in FIGURES:
                if name in ("gm", "gds", "gmb") and abs(reference[name]) < CONDUCTANCE_FLOOR:
                    skipped += 1
                    continue
                key = (device.name, name, region)
                error = table.lookup(device.name, name, length, vgs, vds, vsb) / reference[name] - 1
                worst[key] = max(worst.get(key, 0.0), abs(error))
                if name in reference["reported"]:
                    error = reference["reported"][name] / reference[name] - 1
                    reported[key] = max(reported.get(key, 0.0), abs(error))
    return worst, reported, skipped


# command line

# the points that doc/devices.rst quotes
REPORT_VDS = 0.5
REPORT_SWITCH = {"source": 0.55, "length": 0.15, "gates": (1.1, 1.5)}


def rst_table(header, rows):
    """A reStructuredText simple table."""
    rows = [[str(cell) for cell in row] for row in [header, *rows]]
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join([*lines, rule]) + "\n"


def report(folder=TABLES, limits=LIMITS):
    """Thresholds, switch resistance and mismatch, as reStructuredText tables."""
    listed = corners(limits)
    tables = {corner.name: load(corner.name, folder) for corner in listed}
    parts = [f"Threshold in V at |Vds| = {REPORT_VDS} V and Vsb = 0, where |Vgs| = Vth:\n"]
    rows = []
    for device in DEVICES.values():
        for length in device.lengths:
            cells = []
            for corner in listed:
                table = tables[corner.name]
                # BSIM4's threshold moves little with Vgs; take it where the gate sits at it
                gate = table.lookup(device.name, "vth", length, 0.5, REPORT_VDS)
                cells.append(f"{table.lookup(device.name, 'vth', length, gate, REPORT_VDS):.3f}")
            rows.append([device.name, f"{length:g}", *cells])
    parts.append(rst_table(["device", "L (um)", *tables], rows))
    switch = REPORT_SWITCH
    parts.append(f"\nSwitch resistance times width in ohm um, L = {switch['length']} um, source at "
                 f"{switch['source']} V:\n")
    rows = [[f"{gate} V", *(f"{table.switch_resistance(gate, switch['source'], switch['length']):.0f}"
                            for table in tables.values())] for gate in switch["gates"]]
    parts.append(rst_table(["gate", *tables], rows))
    record = load_mismatch(folder)
    parts.append(f"\nMismatch at {record['corner']}, {record['rows'][0]['samples']} samples per size, "
                 f"|Vds| = {record['vds']} V:\n")
    rows = [[row["device"], f"{row['width']:g}/{row['length']:g}", f"{row['area']:.3g}",
             f"{1e3 * row['sigma_vth']:.2f}", *(f"{100 * entry['sigma_relative']:.2f}" for entry in row["id"]),
             *(f"{entry['sigma_relative'] / (entry['gm_id'] * row['sigma_vth']):.2f}" for entry in row["id"])]
            for row in record["rows"]]
    parts.append(rst_table(["device", "W/L (um)", "area (um2)", "sigma Vth (mV)",
                            *(f"sigma ID/ID at {vgs} V (%)" for vgs in MISMATCH_VGS),
                            *(f"ratio at {vgs} V" for vgs in MISMATCH_VGS)], rows))
    parts.append("\nThe ratio is sigma ID/ID over gm/ID times sigma Vth, with BSIM4's own gm.\n")
    parts.append("\n" + "\n".join(f"A_VT of the {device}: {1e3 * value:.2f} mV um"
                                   for device, value in record["avt_v_um"].items()) + "\n")
    return "".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jerboa.devices", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("build", help="run the sweeps and write the tables")
    making.add_argument("--out", default=str(TABLES))
    making.add_argument("--limits", default=str(LIMITS))
    making.add_argument("--kit", default=None, help="process kit under $PDK_ROOT (default: $PDK or sky130A)")
    making.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: every core)")
    printing = commands.add_parser("report", help="print the mismatch table")
    printing.add_argument("--tables", default=str(TABLES))
    studying = commands.add_parser("accuracy", help="lookups against a second simulation at random points")
    studying.add_argument("--tables", default=str(TABLES))
    studying.add_argument("--count", type=int, default=10, help="points per device and region")
    studying.add_argument("--seed", type=int, default=5)
    options = parser.parse_args(argv)

    def work():
        if options.command == "build":
            for path in build(options.out, options.limits, options.kit, options.jobs):
                print(f"wrote {path}")
        elif options.command == "report":
            print(report(Path(options.tables)), end="")
        else:
            worst, reported, skipped = accuracy(options.count, options.seed, Path(options.tables))
            print(f"{options.count} points per device and region at every corner, seed {options.seed}; "
                  f"{skipped} conductances under {CONDUCTANCE_FLOOR:g} S/um left out")
            for title, errors in (("table lookups", worst), ("BSIM4's own figures", reported)):
                print(f"\nlargest error in % of {title} against the second simulation")
                rows = [[device, name, *(f"{100 * errors[(device, name, region)]:.3f}"
                                         if (device, name, region) in errors else "-" for region in REGIONS)]
                        for device in DEVICES for name in FIGURES
                        if any((device, name, region) in errors for region in REGIONS)]
                print(rst_table(["device", "figure", *REGIONS], rows), end="")

    return command(work)

if __name__ == "__main__":
    sys.exit(main())
