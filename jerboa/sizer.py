"""Sizes the signal path of jerboa_rx from its specification, the device tables and the model."""

import argparse
import json
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jerboa import DesignError, command, design, devices, model, pdk, read_toml

ROOT = Path(__file__).resolve().parent.parent
SPECIFICATION = ROOT / "specs" / "jerboa_rx.toml"
DESIGN = ROOT / "build" / "design" / "jerboa_rx.json"

# the bias sizes that the sizer solves rather than copies
SIZED_BIAS = ("reference_length",)
# resistor lengths round to this step in um
RESISTOR_GRID = 0.01
FIELDS = {
    "signal": {"lo_frequency": float, "band": list, "offset": float, "source": float, "lin_q": float,
               "dc_block": float},
    "margins": {"s11_db": float, "s11_band_db": float, "gain_db": float, "nf_db": float, "gm_rf_min": float,
                "power_uw": float},
    "reserve": {"bias_uw": float},
    "mixer": {"switch_length": float, "finger": float, "switch_widths": list, "wiring": float, "rf_wiring": float,
              "cbb_max": float, "bandwidth": float},
    "drive": {"gate_high": float, "gate_low": float, "vboost": float},
    "tia": {"currents": list, "nfet_length": float, "pfet_length": float, "nfet_gm_id": float, "pfet_gm_id": float,
            "coupling": float, "highpass": float, "rbias_noise": float, "rbias_width": float, "rf_width": float,
            "rf_unit": float, "switch_share": float, "switch_length": float, "shifter_nfet": list,
            "shifter_pfet": list},
    "lo": {**{key: float for key in design.LO_KEYS if key not in ("cc", "rb_width", "rb_length", "vb")},
           "wiring": float, "rb_settling": float, "delay_sigma": float},
    "bias": {key: float for key in design.BIAS_KEYS if key not in SIZED_BIAS},
}
# the limits of the specification that the sizer closes
ROWS = ("s11", "gain", "nf", "power")
# a long resistor whose ratio over the corners is that of its sheet
REFERENCE_LENGTH = 100.0


# specification

def finite(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where} must be a finite number, not {value!r}")
    return float(value)


def load_specification(path=SPECIFICATION, limits=devices.LIMITS):
    path = Path(path)
    data = read_toml(path, "specification")
    spec = {}
    for table, fields in FIELDS.items():
        if not isinstance(data.get(table), dict):
            raise DesignError(f"specification {path} has no [{table}] table")
        unknown = sorted(set(data[table]) - set(fields))
        if unknown:
            raise DesignError(f"specification {path}: unknown key(s) in [{table}]: {', '.join(unknown)}")
        spec[table] = {}
        for key, kind in fields.items():
            where = f"specification {path}: [{table}] {key}"
            if key not in data[table]:
                raise DesignError(f"{where} is missing")
            value = data[table][key]
            if kind is list:
                if not isinstance(value, list) or not value:
                    raise DesignError(f"{where} must be a list of numbers")
                spec[table][key] = [finite(where, item) for item in value]
            else:
                spec[table][key] = finite(where, value)
    unknown = sorted(set(data) - set(FIELDS))
    if unknown:
        raise DesignError(f"specification {path}: unknown table(s) {', '.join(unknown)}")
    for key, kind in design.BIAS_KEYS.items():
        if key in spec["bias"] and kind is int and not spec["bias"][key].is_integer():
            raise DesignError(f"specification {path}: [bias] {key} must be a whole number, not {spec['bias'][key]}")
    for table, key in (("mixer", "switch_widths"), ("tia", "currents")):
        first, last, step = ranged(spec[table][key], f"[{table}] {key}")
        spec[table][key] = [first + index * step for index in range(round((last - first) / step) + 1)]
    low, high = spec["signal"]["band"] if len(spec["signal"]["band"]) == 2 else (None, None)
    if low is None or not 0 < low < spec["signal"]["lo_frequency"] < high:
        raise DesignError(f"specification {path}: [signal] band must hold the LO frequency between its two ends")
    for table, key in (("tia", "shifter_nfet"), ("tia", "shifter_pfet")):
        if len(spec[table][key]) != 2 or min(spec[table][key]) <= 0:
            raise DesignError(f"specification {path}: [{table}] {key} must be a width and a length in um")
    if spec["tia"]["pfet_length"] < pdk.SHORTEST["pfet"]:
        raise DesignError(f"specification {path}: [tia] pfet_length must be at least {pdk.SHORTEST['pfet']} um")
    if not 0 < spec["tia"]["coupling"] < 1:
        raise DesignError(f"specification {path}: [tia] coupling must lie between 0 and 1")
    spec["limits"] = limit_rows(limits)
    spec["source"] = str(path)
    return spec


def ranged(values, where):
    if len(values) != 3:
        raise DesignError(f"specification {where} must be first, last and step")
    first, last, step = values
    if not (0 < first <= last and step > 0):
        raise DesignError(f"specification {where} must rise from a positive first value by a positive step")
    return first, last, step


def limit_rows(path=devices.LIMITS):
    """The limit of each row that the sizer closes, and the corners it holds at."""
    data = read_toml(path, "limits")
    rows = {}
    for entry in data.get("spec", []):
        if entry.get("name") in ROWS and not entry.get("stretch", False):
            bound = entry.get("max", entry.get("min"))
            rows[entry["name"]] = {"limit": finite(f"limits row {entry['name']}", bound),
                                   "corners": entry.get("corners")}
    missing = [row for row in ROWS if row not in rows]
    if missing:
        raise DesignError(f"limits file {path} has no row {', '.join(missing)}")
    return rows


# corners

@dataclass
class Corner:
    corner: devices.Corner
    tables: devices.Tables
    passives: pdk.Passives

    @property
    def name(self):
        return self.corner.name


def load_corners(kit, folder=devices.TABLES, limits=devices.LIMITS):
    return [Corner(corner, devices.load(corner.name, folder),
                   pdk.Passives(kit, corner.process, corner.temp, corner.res, corner.cap))
            for corner in devices.corners(limits)]


def snapped(width, finger, least=1):
    """A width of whole fingers, rounded up, and its finger count."""
    fingers = max(least, math.ceil(width / finger - 1e-9))
    return fingers * finger, fingers


def gm_id_width(tables, device, length, gm_id, current, drain):
    """Width in um at which the device carries current with that gm/ID."""
    def ratio(v):
        return tables.lookup(device, "gm_id", length, v, drain(v))

    low, high = 0.05, tables.vdd
    if not ratio(high) < gm_id < ratio(low):
        raise DesignError(f"{device} gm/ID of {gm_id} lies outside what L = {length} um reaches at {tables.corner}")
    for _ in range(50):
        middle = (low + high) / 2
        if ratio(middle) > gm_id:
            low = middle
        else:
            high = middle
    gate = (low + high) / 2
    return current / tables.lookup(device, "id", length, gate, drain(gate))


# the TIA

def tia_devices(spec, typical, current):
    """nfet and pfet (width, fingers) by gm/ID at tt."""
    tia, finger = spec["tia"], spec["mixer"]["finger"]
    nfet = snapped(gm_id_width(typical.tables, "nfet", tia["nfet_length"], tia["nfet_gm_id"], current,
                               lambda v: v), finger)
    half, point = model.tia_half(typical.tables, current, (nfet[0], tia["nfet_length"]),
                                 (nfet[0], tia["pfet_length"]), 1e-12, 1e4)
    level = point["vin"]
    pfet = snapped(gm_id_width(typical.tables, "pfet", tia["pfet_length"], tia["pfet_gm_id"], current,
                               lambda v: typical.tables.vdd - level), finger)
    return nfet, pfet


def nfet_curve(spec, corner):
    """Current and gm per um of the TIA's nfet along Vgs = Vds, rising together."""
    length = spec["tia"]["nfet_length"]
    levels = np.linspace(0.15, corner.tables.vdd, 95)
    current = np.array([corner.tables.lookup("nfet", "id", length, v, v) for v in levels])
    gm = np.array([corner.tables.lookup("nfet", "gm", length, v, v) for v in levels])
    return np.log(current), np.log(gm)


def projected_current(spec, corner, typical, current, nfet, curves):
    """Half's current at a corner under a constant-gm bias set by a res_xhigh_po resistor.

    The reference holds gm R constant, so gm follows 1 / R with the resistor's corner and its
    temperature coefficient, which silicon has though ngspice leaves it out (pdk.Passives).
    """
    resistor = spec["tia"]["rbias_width"]
    ratio = typical.passives.xhigh_po(resistor, REFERENCE_LENGTH, physical=True) / corner.passives.xhigh_po(
        resistor, REFERENCE_LENGTH, physical=True)
    density = math.log(current / nfet[0])
    typical_current, typical_gm = curves[typical.name]
    target = np.interp(density, typical_current, typical_gm) + math.log(ratio)
    corner_current, corner_gm = curves[corner.name]
    if not corner_gm[0] <= target <= corner_gm[-1]:
        raise DesignError(f"the constant-gm bias leaves the nfet's tables at {corner.name}")
    return nfet[0] * math.exp(np.interp(target, corner_gm, corner_current))


# the mixer and the match

def gate_capacitance(spec, corner, width, level):
    """Switch gate capacitance in F averaged over the gate's swing, source and drain at level."""
    drive = spec["drive"]
    return model.switch_gate_capacitance(corner.tables, spec["mixer"]["switch_length"], width, level,
                                         drive["gate_low"], drive["gate_high"])


def switch_resistance(spec, corner, width, level):
    return corner.tables.switch_resistance(level + spec["drive"]["gate_high"], level, spec["mixer"]["switch_length"],
                                           width) + spec["mixer"]["wiring"]


def junctions(spec, corner, width, level):
    """Capacitance in F of the four switches' junctions on the rf node."""
    return 4 * width * corner.tables.lookup("nfet", "cdb", spec["mixer"]["switch_length"], 0.2, 0.0, level)


def lmatch(front, frequency, source):
    """Cin and Lin that bring the mixer to the source resistance, by the closed form."""
    cin, lin = front.cin, front.lin
    w = 2 * math.pi * frequency
    for _ in range(12):
        trial = model.FrontEnd(**{**front.inputs(), "cin": cin, "lin": lin})
        admittance = 1 / trial.z_mixer(frequency)
        conductance = admittance.real
        if not 0 < conductance < 1 / source:
            raise DesignError(f"the mixer's {1 / conductance:.0f} ohm cannot be matched down to {source:g} ohm")
        reactance = math.sqrt(conductance / source - conductance ** 2)
        cin = max((reactance - admittance.imag) / w, 0.0)
        lin = reactance / (conductance ** 2 + reactance ** 2) / w
    return cin, lin


@dataclass
class Candidate:
    """One sizing of the signal path and its figures at every corner."""

    current: float
    switch_width: float
    switch_fingers: int
    nfet: tuple
    pfet: tuple
    cp: float
    rbias: float
    rf: float
    cbb: float
    cin: float
    lin: float
    halves: dict
    fronts: dict
    levels: dict


class Sizer:
    def __init__(self, spec, corners):
        self.spec = spec
        self.corners = corners
        self.typical = next((corner for corner in corners if corner.name == "tt"), None)
        if self.typical is None:
            raise DesignError("the specification has no corner tt")
        signal = spec["signal"]
        self.f0 = signal["lo_frequency"] * 1e6
        self.offset = signal["offset"] * 1e6
        self.tone = self.f0 + self.offset
        self.band = [value * 1e6 for value in signal["band"]]
        self.nf_corners = spec["limits"]["nf"]["corners"] or [corner.name for corner in corners]
        self.points, self.projections, self.devices, self.curves, self.switches = {}, {}, {}, {}, {}
        # feedback units and Rb move with each corner's resistors; RF and Rb are given at tt
        tia = spec["tia"]
        self.unit_length = unit_length(spec, self.typical)
        self.rf_ratio = {corner.name: corner.passives.high_po(tia["rf_width"], self.unit_length)
                         / self.typical.passives.high_po(tia["rf_width"], self.unit_length) for corner in corners}
        self.rb_ratio = {corner.name: corner.passives.xhigh_po(tia["rbias_width"], REFERENCE_LENGTH)
                         / self.typical.passives.xhigh_po(tia["rbias_width"], REFERENCE_LENGTH) for corner in corners}
        # the MIM parts of Cin and Cc follow each corner's capacitors
        self.mim_ratio = {corner.name: corner.passives.mim(30.0, 30.0) / self.typical.passives.mim(30.0, 30.0)
                          for corner in corners}
        self.lo = LoSizer(spec, self)

    # the TIA at one current

    def operating_point(self, corner, current, nfet, pfet):
        key = (corner.name, current, nfet, pfet)
        if key not in self.points:
            tia = self.spec["tia"]
            self.points[key] = model.tia_half(corner.tables, current, (nfet[0], tia["nfet_length"]),
                                              (pfet[0], tia["pfet_length"]), 1e-12, 1e4)
        return self.points[key]

    def halves(self, current, nfet, pfet, cp, rf, rbias):
        found, levels = {}, {}
        for corner in self.corners:
            half, point = self.operating_point(corner, current, nfet, pfet)
            found[corner.name] = model.TiaHalf(**{**half.__dict__, "cp": cp, "rf": rf * self.rf_ratio[corner.name],
                                                  "rb": rbias * self.rb_ratio[corner.name]})
            levels[corner.name] = point["vin"]
        return found, levels

    def projected(self, corner, current, nfet):
        key = (corner.name, current, nfet)
        if key not in self.projections:
            if not self.curves:
                self.curves = {each.name: nfet_curve(self.spec, each) for each in self.corners}
            self.projections[key] = projected_current(self.spec, corner, self.typical, current, nfet, self.curves)
        return self.projections[key]

    def coupling_capacitor(self, halves):
        k = self.spec["tia"]["coupling"]
        worst = max(half.cgg_p for half in halves.values())
        return math.ceil(worst * k / (1 - k) / 0.1e-12 - 1e-9) * 0.1e-12

    def bias_resistor(self, halves, cp):
        """Rb for a high-pass corner well below the offset and little noise at it."""
        tia = self.spec["tia"]
        w = 2 * math.pi * self.offset
        least = 0.0
        for half in halves.values():
            total = cp + half.cgg_p
            least = max(least, 1 / (2 * math.pi * tia["highpass"] * self.offset * total))
            # above its corner Rb puts 4kT / (Rb (w C)^2) at the gate and gmp^2 of it into the drain
            drain = half.gamma_n * half.gmn + half.gamma_p * half.gmp
            least = max(least, half.gmp ** 2 / (tia["rbias_noise"] * drain * (w * total) ** 2))
        return least

    def front(self, corner, rsw, r_bb, cbb, cin, lin):
        signal = self.spec["signal"]
        return model.FrontEnd(lo_frequency=self.f0, rsw=rsw, r_bb=r_bb, c_bb=cbb, cin=cin, lin=lin,
                              rlin=2 * math.pi * self.f0 * lin / signal["lin_q"], rsource=signal["source"])

    def cbb(self, halves, rsw):
        """The largest Cbb up to the area's bound whose pole with R_BB and the mixer clears the bandwidth."""
        mixer = self.spec["mixer"]
        source = self.spec["signal"]["source"]
        worst = max(model.parallel(half.r_bb, 4 * (source + rsw)) for half in halves.values())
        bound = 1 / (2 * math.pi * worst * mixer["bandwidth"] * 1e6)
        return math.floor(min(bound, mixer["cbb_max"] * 1e-12) / 0.5e-12) * 0.5e-12

    def candidate(self, current, width, rf=None):
        spec = self.spec
        finger = spec["mixer"]["finger"]
        width, fingers = snapped(width, finger)
        if current not in self.devices:
            self.devices[current] = tia_devices(spec, self.typical, current)
        nfet, pfet = self.devices[current]
        probe, _ = self.halves(current, nfet, pfet, 1e-12, 1e4, math.inf)
        cp = self.coupling_capacitor(probe)
        probe, _ = self.halves(current, nfet, pfet, cp, 1e4, math.inf)
        rbias = self.bias_resistor(probe, cp)
        if rf is None:
            rf = self.least_rf(probe)
        halves, levels = self.halves(current, nfet, pfet, cp, rf, rbias)
        rsw = {corner.name: self.per_um(corner, "switch", levels[corner.name]) / width + spec["mixer"]["wiring"]
               for corner in self.corners}
        cbb = self.cbb(halves, rsw["tt"])
        typical = self.front(self.typical, rsw["tt"], halves["tt"].r_bb, cbb, 0.0, 0.0)
        cin, lin = lmatch(typical, self.f0, spec["signal"]["source"])
        fronts = {corner.name: self.front(corner, rsw[corner.name], halves[corner.name].r_bb, cbb,
                                          self.cin_at(corner, cin, width, levels), lin)
                  for corner in self.corners}
        return Candidate(current, width, fingers, nfet, pfet, cp, rbias, rf, cbb, cin, lin, halves, fronts, levels)

    def least_rf(self, halves):
        """The tt value of RF that keeps Gm RF at its margin at every corner."""
        return max(self.spec["margins"]["gm_rf_min"] / (half.gm * self.rf_ratio[name]) for name, half in halves.items())

    def per_um(self, corner, kind, level):
        """Switch resistance times width, or gate or junction capacitance per um, at a baseband level."""
        key = (corner.name, kind, level)
        if key not in self.switches:
            if kind == "switch":
                value = switch_resistance(self.spec, corner, 1.0, level) - self.spec["mixer"]["wiring"]
            elif kind == "gate":
                value = gate_capacitance(self.spec, corner, 1.0, level)
            else:
                value = junctions(self.spec, corner, 1.0, level)
            self.switches[key] = value
        return self.switches[key]

    def rf_parasitic(self, corner, width, level):
        """The switches' junctions and the wiring on the rf node, in F."""
        return width * self.per_um(corner, "junction", level) + self.spec["mixer"]["rf_wiring"] * 1e-12

    def cin_at(self, corner, cin, width, levels):
        """The rf node's capacitance at a corner: the MIM part follows the corner's capacitors."""
        mim = cin - self.rf_parasitic(self.typical, width, levels["tt"])
        if mim <= 0:
            raise DesignError(f"the switches' junctions alone exceed the {cin * 1e12:.2f} pF that the match needs")
        return mim * self.mim_ratio[corner.name] + self.rf_parasitic(corner, width, levels[corner.name])

    # figures

    def noise_figures(self, candidate):
        return {name: candidate.fronts[name].noise_figure_db(candidate.halves[name], self.tone,
                                                              next(c.corner.temp for c in self.corners
                                                                   if c.name == name))
                for name in self.nf_corners}

    def power(self, candidate, lo_scale=None):
        """Power in uW of each block at each corner, and the total.

        The LO is its own estimate for the candidate's switches, with the timing stages at
        lo_scale or as the delay sigma scales them. The bias cell is still a reserve at tt
        that follows the TIA current.
        """
        table = {}
        for corner in self.corners:
            vdd = corner.tables.vdd
            current = self.projected(corner, candidate.current, candidate.nfet)
            rows = {
                "tia": 4 * current * vdd * 1e6,
                "lo": sum(self.lo.power(candidate, corner, lo_scale).values()),
                "bias": self.spec["reserve"]["bias_uw"] * current / candidate.current,
            }
            rows["total"] = sum(rows.values())
            table[corner.name] = rows
        return table

    def worst_power(self, candidate, lo_scale=None):
        """The largest total over the corners, and its corner."""
        table = self.power(candidate, lo_scale)
        corner = max(table, key=lambda name: table[name]["total"])
        return table[corner]["total"], corner

    def search(self):
        """The least worst-corner power over switch width and current that meets the noise margin.

        The LO's timing stages only grow from the specification's sizes, so a candidate's power
        with them unscaled is a floor under its power, and the delay sigma runs only for a
        candidate whose floor is under the best so far.
        """
        spec = self.spec
        margin = spec["margins"]["power_uw"]
        best, closest, failures, refused = None, None, [], []
        for current in spec["tia"]["currents"]:
            for width in spec["mixer"]["switch_widths"]:
                try:
                    candidate = self.candidate(current * 1e-6, width, rf=None)
                    candidate = self.with_gain(candidate, solved=False)
                except DesignError as error:
                    failures.append(str(error))
                    continue
                noise = max(self.noise_figures(candidate).values())
                if closest is None or noise < closest[0]:
                    closest = (noise, current, width)
                if noise > spec["margins"]["nf_db"]:
                    continue
                if best is not None and self.worst_power(candidate, lo_scale=1.0)[0] >= best[0] - 1e-9:
                    continue
                try:
                    power, corner = self.worst_power(candidate)
                except DesignError as error:
                    refused.append(str(error))
                    continue
                if best is None or power < best[0] - 1e-9:
                    best = (power, candidate, corner)
            if best is not None and best[0] > margin:
                break
        if closest is None and failures:
            raise DesignError(f"no sizing could be made; the first tried gave: {failures[0]}")
        if best is None and refused:
            raise DesignError(f"no sizing within the noise margin has an LO that can be sized; the first gave: "
                              f"{refused[0]}")
        if best is None:
            figure = f"{closest[0]:.2f} dB at {closest[1]:g} uA and {closest[2]:g} um" if closest else "none"
            raise DesignError(f"row nf: no sizing reaches the margin of {spec['margins']['nf_db']} dB; "
                              f"the best was {figure}")
        power, candidate, corner = best
        if power > margin:
            lo = self.power(candidate)[corner]["lo"]
            raise DesignError(f"row power: the least worst-corner power is {power:.1f} uW at {corner}, "
                              f"{lo:.1f} uW of it the LO's estimate, past the margin of {margin} uW")
        return candidate

    # the feedback resistor

    def gain_of(self, candidate, name, rf, solved):
        """Gain at a corner for a feedback resistance there."""
        half = model.TiaHalf(**{**candidate.halves[name].__dict__, "rf": rf})
        front = model.FrontEnd(**{**candidate.fronts[name].inputs(), "r_bb": half.r_bb})
        baseband = front.solved(self.tone).baseband_gain if solved else front.baseband_gain(self.tone)
        return 20 * math.log10(baseband * abs(half.gain))

    def needed_rf(self, candidate, solved):
        """The least RF that meets the gain margin at every corner.

        The TIA's gain (Gm RF - 1) / (1 + RF / ro) gives RF for a needed gain directly; R_BB
        moves a little with RF, and with it the mixer's gain, so a few rounds settle it.
        """
        target = 10 ** (self.spec["margins"]["gain_db"] / 20)
        needed = candidate.rf
        for name, half in candidate.halves.items():
            rf = half.rf
            for _ in range(4):
                trial = model.TiaHalf(**{**half.__dict__, "rf": rf})
                front = model.FrontEnd(**{**candidate.fronts[name].inputs(), "r_bb": trial.r_bb})
                baseband = front.solved(self.tone).baseband_gain if solved else front.baseband_gain(self.tone)
                amplification = target / baseband
                headroom = half.gm - amplification * (half.gdsn + half.gdsp)
                if headroom <= 0:
                    best = 20 * math.log10(baseband * half.gm / (half.gdsn + half.gdsp))
                    raise DesignError(f"row gain: at {name} the TIA reaches at most {best:.1f} dB with any RF, "
                                      f"short of the margin of {self.spec['margins']['gain_db']} dB")
                rf = (amplification + 1) / headroom
            needed = max(needed, rf / self.rf_ratio[name])
        return needed

    def with_gain(self, candidate, solved):
        """The candidate with RF at the gain margin and the match made again at that R_BB."""
        for _ in range(2):
            rf = max(self.needed_rf(candidate, solved), candidate.rf)
            candidate = self.candidate(candidate.current, candidate.switch_width, rf)
        return candidate


# the LO chain

# stages whose mismatch moves the pulse edges, scaled together to meet the delay sigma
TIMING_STAGES = ("clock", "nand_clock", "nand_data", "driver")
# rounds of scaling, each from the sigma of the round before
SIGMA_ROUNDS = 4
# the timing stages grow in steps of this share
SCALE_STEP = 0.05
# the [lo] sizes of the stages, and with Cc and Rb those that the power estimate reads
STAGE_KEYS = ("nfet_length", "pfet_length",
              *(f"{stage}_{kind}_width" for stage in design.LO_STAGES for kind in ("nfet", "pfet")))
LO_POWER_KEYS = (*STAGE_KEYS, "cc", "rb_width", "rb_length")


def lo_stages(sizes):
    """Every stage of jerboa_lo as an inverter, and the timing path from a clock pin to lo_k.

    A C2MOS latch's stacks are each taken as one device of half the width, and the NAND's
    two series nfets as one device of their series width. In the path the clock inverter sees
    the clock input of one NAND, though it drives two, so its sigma reads a little low.
    """
    def inverter(nfet, pfet):
        return model.Inverter((nfet, sizes["nfet_length"]), (pfet, sizes["pfet_length"]))

    def stage(name):
        return inverter(sizes[f"{name}_nfet_width"], sizes[f"{name}_pfet_width"])

    chain = {name: stage(name) for name in ("clock", "data_i", "data_q", "driver", "pump_input", "pump", "nand_clock",
                                            "nand_data")}
    for name in ("latch", "follower"):
        chain[name] = inverter(sizes[f"{name}_nfet_width"] / 2, sizes[f"{name}_pfet_width"] / 2)
    clock_n, data_n = sizes["nand_clock_nfet_width"], sizes["nand_data_nfet_width"]
    chain["nand"] = inverter(clock_n * data_n / (clock_n + data_n), sizes["nand_clock_pfet_width"])
    path = [chain["clock"], chain["nand"], chain["driver"]]
    return chain, path


def lo_sizes(sizes):
    """The [lo] sizes that the power estimate reads, each a positive number."""
    if not isinstance(sizes, dict):
        raise DesignError(f"the [lo] sizes must be a table, not {sizes!r}")
    missing = [key for key in LO_POWER_KEYS if key not in sizes]
    if missing:
        raise DesignError(f"the [lo] sizes lack {', '.join(missing)}")
    return {key: model.positive(f"[lo] {key}", sizes[key]) for key in LO_POWER_KEYS}


def lo_node_power(tables, sizes, frequency):
    """C V^2 f of the LO's own nodes at a corner, in uW per block.

    Short-circuit current and the stack nodes inside the latches and NANDs are left out. The
    clocked devices of a latch count as an inverter's input, with their gate-drain capacitance
    twice, though their drains move on only every other clock edge.
    """
    vdd = tables.vdd
    f_lo, f_clock = frequency, 2 * frequency
    chain, _ = lo_stages(sizes)

    def gate(stage):
        return model.input_capacitance(tables, stage, vdd)

    def drain(stage):
        half = vdd / 2
        return sum(width * (tables.lookup(device, "cdb", length, half, half)
                            + tables.lookup(device, "cgd", length, half, half))
                   for device, (width, length) in (("nfet", stage.nfet), ("pfet", stage.pfet)))

    latch, follower = (model.Inverter((sizes[f"{name}_nfet_width"], sizes["nfet_length"]),
                                      (sizes[f"{name}_pfet_width"], sizes["pfet_length"]))
                       for name in ("latch", "follower"))
    rows = {
        # each pin charges its clock inverter and one clocked device of each of the four latches
        "clock inputs": 2 * (gate(chain["clock"]) + gate(latch) + gate(follower)) * f_clock,
        # each clock inverter drives the clock inputs of two NANDs
        "clock inverters": 2 * (drain(chain["clock"]) + 2 * gate(chain["nand_clock"])) * f_clock,
        # a, b, c and e drive a data inverter each, b the data input of latch a, a and c those of the followers
        "divider": (2 * drain(latch) + 2 * drain(follower) + gate(latch) + 2 * gate(follower)
                    + 2 * gate(chain["data_i"]) + 2 * gate(chain["data_q"])) * f_lo,
        # data1 also drives latch b, and data0 and data2 the pump inverters
        "data inverters": (2 * (drain(chain["data_i"]) + drain(chain["data_q"])) + 4 * gate(chain["nand_data"])
                           + gate(latch) + 2 * gate(chain["pump_input"])) * f_lo,
        "gating": 4 * (gate(chain["driver"]) + drain(chain["nand_clock"]) + drain(chain["nand_data"])) * f_lo,
        "drivers": 4 * drain(chain["driver"]) * f_lo,
        # two inverters per pump phase; the bias cell's pump that loads pump_p and pump_n is in its own estimate
        "pump": 2 * (drain(chain["pump_input"]) + gate(chain["pump"]) + drain(chain["pump"])) * f_lo,
    }
    return {name: value * vdd ** 2 * 1e6 for name, value in rows.items()}


def lo_coupling_power(passives, sizes, vdd, gate, wiring, frequency, mim_ratio=1.0):
    """The lo nets into Cc and the switch gates, with their wiring, and the four Rb, in uW.

    Cc is [lo] cc times mim_ratio, the corner's MIM capacitance over that at tt. Each gate
    swings by VDD Cc / (Cc + Cg) about Vb and is high for a quarter of the period.
    """
    cc = sizes["cc"] * 1e-12 * model.positive("mim_ratio", mim_ratio)
    rb = passives.xhigh_po(sizes["rb_width"], sizes["rb_length"])
    return {"gates": model.lo_power(cc, gate, wiring, vdd, frequency) * 1e6,
            "rb": 4 * model.bias_power(vdd * cc / (cc + gate), rb, 0.25) * 1e6}


def lo_estimate(tables, passives, sizes, gate, wiring, frequency, mim_ratio=1.0):
    """The LO's power at a corner in uW per block, for the [lo] sizes of a design file.

    gate is a switch's gate capacitance in F over its swing, and wiring the wiring on each lo
    net in F; the sizer takes [lo] wiring from the specification, and a bench without wiring 0.
    frequency is the LO's in Hz.
    """
    checked = lo_sizes(sizes)
    return {**lo_node_power(tables, checked, frequency),
            **lo_coupling_power(passives, checked, tables.vdd, gate, wiring, frequency, mim_ratio)}


class LoSizer:
    """The LO for a candidate's switches: Cc, Rb and Vb, the timing stages for the I/Q delay sigma, and the power.

    The divider, the data inverters and the pump inverters keep the specification's sizes,
    which divide and set up the data at every corner. The clock inverters, the NANDs and the
    drivers keep the specification's ratios and grow together until the I/Q delay sigma
    meets delay_sigma. The power closure asks for every candidate within the noise margin,
    so the scale for each load and the stages' own power at each corner are kept.
    """

    def __init__(self, spec, sizer):
        self.spec, self.lo, self.sizer = spec, spec["lo"], sizer
        self.typical = sizer.typical
        self.period = 1 / sizer.f0
        drive = spec["drive"]
        self.coupling = (drive["gate_high"] - drive["gate_low"]) / self.typical.tables.vdd
        if not 0 < self.coupling < 1:
            raise DesignError("the gate's swing must be a share of VDD between 0 and 1")
        self.base = {key: self.lo[key] for key in STAGE_KEYS}
        self.timings, self.nodes = {}, {}

    def gate(self, candidate, corner):
        return candidate.switch_width * self.sizer.per_um(corner, "gate", candidate.levels[corner.name])

    def cc(self, candidate):
        """Cc in F that puts the share coupling of the driver's swing on the switch gate at tt."""
        return self.gate(candidate, self.typical) * self.coupling / (1 - self.coupling)

    def load(self, candidate, corner):
        """Each lo net's load: Cc in series with the switch gate, and wiring; Cc follows the corner's MIM."""
        return model.series(self.cc(candidate) * self.sizer.mim_ratio[corner.name], self.gate(candidate, corner)) \
            + self.lo["wiring"] * 1e-12

    def delay_sigma(self, sizes, load):
        """I/Q delay sigma in s at tt, with load on each lo net.

        I takes both edges of its pulses from clock_i and Q from clock_q, so the I/Q error in time
        is s_q - s_i + (p1 + p3 - p0 - p2) / 2, with s the shift of a clock's pulse centre and p
        that of one phase's NAND and driver, each centre the mean of a start and an end edge.
        """
        _, path = lo_stages(sizes)
        found = model.stage_sigmas(self.typical.tables, path, load)
        clock = sum(value ** 2 for edge in model.EDGES for value in found[edge][:1])
        phase = sum(value ** 2 for edge in model.EDGES for value in found[edge][1:])
        return math.sqrt(clock / 2 + phase / 4)

    def scaled(self, scale):
        return {key: round(value * scale, 3) if key.rsplit("_", 2)[0] in TIMING_STAGES and key.endswith("_width")
                else value for key, value in self.base.items()}

    def timing(self, candidate):
        """The timing stages' scale for the candidate's switches, and the I/Q delay sigma in s there."""
        load = self.load(candidate, self.typical)
        if load not in self.timings:
            target = self.lo["delay_sigma"] * 1e-12
            # scales in whole steps, the last that missed and the one tried
            missed, steps = None, round(1 / SCALE_STEP)
            for _ in range(SIGMA_ROUNDS):
                sigma = self.delay_sigma(self.scaled(steps * SCALE_STEP), load)
                if sigma <= target:
                    break
                # sigma falls as the square root of the area
                missed, steps = steps, math.ceil(steps * (sigma / target) ** 2 - 1e-9)
            else:
                raise DesignError(f"the LO's I/Q delay sigma is {sigma * 1e12:.2f} ps after {SIGMA_ROUNDS} rounds "
                                  f"of scaling for {candidate.switch_width:g} um switches, over the "
                                  f"{self.lo['delay_sigma']} ps of [lo] delay_sigma")
            # The drivers' load stays, so sigma falls faster than the square root of the area and
            # the rounds overshoot; halving back finds the least step that meets the target.
            while missed is not None and steps - missed > 1:
                middle = (missed + steps) // 2
                found = self.delay_sigma(self.scaled(middle * SCALE_STEP), load)
                if found <= target:
                    steps, sigma = middle, found
                else:
                    missed = middle
            self.timings[load] = (steps * SCALE_STEP, sigma)
        return self.timings[load]

    def size(self, candidate, scale=None):
        """The [lo] sizes for the candidate's switches, the timing stages at scale or as the delay sigma sets them."""
        if scale is None:
            scale, _ = self.timing(candidate)
        typical, drive = self.typical, self.spec["drive"]
        sizes = self.scaled(scale)
        cc = self.cc(candidate)
        rb = self.lo["rb_settling"] * self.period / (cc + self.gate(candidate, typical))
        width = self.spec["tia"]["rbias_width"]
        swing = drive["gate_high"] - drive["gate_low"]
        sizes.update({
            "cc": cc * 1e12, "rb_width": width,
            "rb_length": math.ceil(typical.passives.xhigh_po_length(width, rb) / 0.005) * 0.005,
            # the gate's mean sits at Vb, a quarter of the period high
            "vb": candidate.levels["tt"] + drive["gate_high"] - 0.75 * swing,
        })
        return sizes

    def power(self, candidate, corner, scale=None):
        """The LO's estimate at a corner in uW per block, for the candidate's switches and the sizes of size."""
        sizes = self.size(candidate, scale)
        key = (corner.name, *(sizes[name] for name in STAGE_KEYS))
        if key not in self.nodes:
            self.nodes[key] = lo_node_power(corner.tables, sizes, self.sizer.f0)
        return {**self.nodes[key],
                **lo_coupling_power(corner.passives, sizes, corner.tables.vdd, self.gate(candidate, corner),
                                    self.lo["wiring"] * 1e-12, self.sizer.f0, self.sizer.mim_ratio[corner.name])}


# the design file

def rounded(value, digits=6):
    if isinstance(value, float):
        return float(f"{value:.{digits}g}")
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item, digits) for item in value]
    return value


def unit_length(spec, typical):
    """Length in um of a res_high_po feedback unit of the specification's resistance at tt."""
    tia = spec["tia"]
    return math.ceil(typical.passives.high_po_length(tia["rf_width"], tia["rf_unit"]) / 0.005 - 1e-9) * 0.005


def feedback(spec, typical, length, rf_min, rf_default):
    """Units, step and default code of the feedback array, for resistances at tt."""
    unit = typical.passives.high_po(spec["tia"]["rf_width"], length)
    min_units = math.ceil(rf_min / unit - 1e-9)
    # the default code sits near the middle of the range, so the codes reach both ways
    step_units = max(1, math.ceil((rf_default - min_units * unit) / (4 * unit) - 1e-9))
    code = max(0, math.ceil((rf_default - min_units * unit) / (step_units * unit) - 1e-9))
    return unit, min_units, step_units, code


def size(spec, corners):
    sizer = Sizer(spec, corners)
    chosen = sizer.with_gain(sizer.search(), solved=True)
    tia = spec["tia"]
    typical = sizer.typical
    rf_min = sizer.least_rf(chosen.halves)
    unit_length = sizer.unit_length
    unit, min_units, step_units, code = feedback(spec, typical, unit_length, rf_min, chosen.rf)
    rf_default = (min_units + code * step_units) * unit
    chosen = sizer.candidate(chosen.current, chosen.switch_width, rf_default)
    # bypass switches at the slowest corner and the lowest boost
    worst = next((corner for corner in corners if corner.name == "ss_cold"), typical)
    per_um = worst.tables.switch_resistance(spec["drive"]["vboost"], chosen.levels[worst.name],
                                            tia["switch_length"], 1.0)
    switch_width, switch_fingers = snapped(per_um / (tia["switch_share"] * step_units * unit), spec["mixer"]["finger"])
    rbias_length = math.ceil(typical.passives.xhigh_po_length(tia["rbias_width"], chosen.rbias))
    fixed = sizer.rf_parasitic(typical, chosen.switch_width, chosen.levels["tt"])
    sizes = {
        "mixer": {"switch_width": chosen.switch_width, "switch_length": spec["mixer"]["switch_length"],
                  "switch_fingers": chosen.switch_fingers, "cbb": chosen.cbb * 1e12, "cin": chosen.cin * 1e12,
                  "cin_parasitic": fixed * 1e12, "cin_units": design.RF_UNITS},
        "tia": {"current": chosen.current * 1e6, "nfet_width": chosen.nfet[0], "nfet_length": tia["nfet_length"],
                "nfet_fingers": chosen.nfet[1], "pfet_width": chosen.pfet[0], "pfet_length": tia["pfet_length"],
                "pfet_fingers": chosen.pfet[1], "cp": chosen.cp * 1e12, "rbias_width": tia["rbias_width"],
                "rbias_length": float(rbias_length), "rf_width": tia["rf_width"], "rf_unit_length": unit_length,
                "rf_min_units": min_units, "rf_step_units": step_units, "default_code": code,
                "switch_width": switch_width, "switch_length": tia["switch_length"], "switch_fingers": switch_fingers,
                "shifter_nfet_width": tia["shifter_nfet"][0], "shifter_nfet_length": tia["shifter_nfet"][1],
                "shifter_pfet_width": tia["shifter_pfet"][0], "shifter_pfet_length": tia["shifter_pfet"][1]},
        "board": {"lin": chosen.lin * 1e9, "lin_q": spec["signal"]["lin_q"], "dc_block": spec["signal"]["dc_block"]},
        "drive": {"gate_high": spec["drive"]["gate_high"], "gate_low": spec["drive"]["gate_low"]},
    }
    predicted = predictions(sizer, chosen, sizes["tia"], unit)
    check(spec, predicted)
    scale, sigma = sizer.lo.timing(chosen)
    sizes["lo"] = sizer.lo.size(chosen)
    sizes["bias"] = bias_sizes(spec, typical, sizes["tia"], chosen.levels[typical.name])
    for corner in corners:
        figures = predicted[corner.name]
        figures["bias_power_uw"] = bias_power(sizer, corner, sizes["bias"], sizes["tia"], chosen.levels[corner.name],
                                              sizes["lo"]["vb"])
        # the bias cell's own estimate in place of its reserve, which the closure still holds
        figures["total_with_lo_uw"] = figures["power_uw"]["total"] - figures["power_uw"]["bias"] \
            + sum(figures["bias_power_uw"].values())
    predicted["tt"]["lo_iq_delay_sigma_ps"] = sigma * 1e12
    predicted["tt"]["lo_iq_sigma_deg"] = 360 * sizer.f0 * sigma
    predicted["tt"]["lo_timing_scale"] = scale
    return rounded(sizes), rounded(predicted, 4)


def bias_sizes(spec, typical, tia, level):
    """The bias cell's sizes: the specification's, with the reference resistor solved at tt.

    The core's wide nfet has its drain on vbp, which sits near the TIA's level at tt.
    """
    bias = {key: kind(spec["bias"][key]) for key, kind in design.BIAS_KEYS.items() if key in spec["bias"]}
    unit = tia["nfet_width"] * bias["core_share"]
    current = tia["current"] * 1e-6 * bias["core_share"]
    resistance = model.constant_gm_resistance(typical.tables, tia["nfet_length"], unit, bias["core_ratio"],
                                              current, level)
    length = typical.passives.xhigh_po_length(bias["reference_width"], resistance)
    bias["reference_length"] = round(length / RESISTOR_GRID) * RESISTOR_GRID
    return bias


def bias_power(sizer, corner, bias, tia, level, vb):
    """The bias cell's power in uW at a corner, by branch.

    Every branch follows the TIA half's current under the sizer's constant-gm projection. The
    pump's drive charges each flying capacitor's plates through VDD once a period, with its top
    plate moving from VDD to VBOOST; the charge it passes to VBOOST comes back to VDD through the
    shunt, less what the sense divider takes, so the estimate counts it once.
    """
    vdd = corner.tables.vdd
    half = sizer.projected(corner, tia["current"] * 1e-6, (tia["nfet_width"], tia["nfet_fingers"]))
    share = bias["core_share"]
    reference = half * share
    unit = tia["nfet_width"] * share
    divider = (bias["divider_below"] + bias["divider_above"]) * corner.passives.xhigh_po(
        pdk.NARROWEST_RESISTOR, bias["divider_unit_length"])
    sense = (bias["sense_below"] + bias["sense_above"]) * corner.passives.xhigh_po(
        pdk.NARROWEST_RESISTOR, bias["sense_unit_length"])
    # VBOOST where the sense tap meets vb
    vboost = vb * (bias["sense_below"] + bias["sense_above"]) / bias["sense_below"]
    flying = corner.passives.mim(bias["flying_side"], bias["flying_side"])
    rows = {
        "core": 2 * reference * vdd,
        "replica": half * bias["replica_pfet_width"] / tia["pfet_width"] * vdd,
        "divider": (vdd - level) / divider * vdd,
        "regulator": reference * bias["tail_width"] / unit * vdd + vboost / sense * vdd,
        "pump": 2 * sizer.f0 * flying * (2 * vdd - vboost) * vdd,
    }
    return {name: value * 1e6 for name, value in rows.items()}


def feedback_resistance(sizer, corner, tia, unit, level, code):
    """RF of a code at a corner: the units at that corner, each bypassed segment across its switch."""
    ratio = sizer.rf_ratio[corner.name]
    switch = corner.tables.switch_resistance(sizer.spec["drive"]["vboost"], level, tia["switch_length"],
                                             tia["switch_width"])
    total = tia["rf_min_units"] * unit * ratio
    for bit in range(3):
        segment = (1 << bit) * tia["rf_step_units"] * unit * ratio
        total += segment if code >> bit & 1 else model.parallel(segment, switch)
    return total


def predictions(sizer, chosen, tia, unit):
    power = sizer.power(chosen)
    noise = sizer.noise_figures(chosen)
    found = {}
    for corner in sizer.corners:
        name = corner.name
        front, half = chosen.fronts[name], chosen.halves[name]
        solution = front.solved(sizer.tone)
        edges = []
        for lo in sizer.band:
            shifted = model.FrontEnd(**{**front.inputs(), "lo_frequency": lo})
            edges.append(20 * math.log10(abs(shifted.solved(lo + sizer.offset).s11)))
        codes = [sizer.gain_of(chosen, name, feedback_resistance(sizer, corner, tia, unit, chosen.levels[name], code),
                               solved=True) for code in range(design.CODES)]
        least = feedback_resistance(sizer, corner, tia, unit, chosen.levels[name], 0)
        found[name] = {
            "s11_db": 20 * math.log10(abs(solution.s11)),
            "s11_band_db": max(edges),
            "zin_re_ohm": solution.z_in.real,
            "zin_im_ohm": solution.z_in.imag,
            "gain_db": codes[tia["default_code"]],
            "gain_by_code_db": codes,
            "gm_ms": half.gm * 1e3,
            "gm_rf_min": half.gm * least,
            "r_bb_ohm": half.r_bb,
            "rsw_ohm": front.rsw,
            "cin_pf": front.cin * 1e12,
            "level_v": chosen.levels[name],
            "switch_turn_on_v": switch_turn_on(sizer.spec, corner, chosen.levels[name]),
            "nf_db": noise.get(name),
            "power_uw": power[name],
            "lo_power_uw": sizer.lo.power(chosen, corner),
            # what a bench that feeds each half the design's current draws
            "tia_power_at_design_current_uw": 4 * chosen.current * corner.tables.vdd * 1e6,
        }
        if found[name]["nf_db"] is None:
            del found[name]["nf_db"]
    return found


def switch_turn_on(spec, corner, level):
    """Gate voltage at which a switch with its source at the baseband level reaches its threshold."""
    vth = corner.tables.lookup("nfet", "vth", spec["mixer"]["switch_length"], spec["drive"]["gate_high"], 0.0, level)
    return level + vth


def check(spec, predicted):
    margins = spec["margins"]
    for name, figures in predicted.items():
        tests = [("s11", figures["s11_db"], margins["s11_db"], max),
                 ("s11", figures["s11_band_db"], margins["s11_band_db"], max),
                 ("gain", figures["gain_db"], margins["gain_db"], min),
                 ("power", figures["power_uw"]["total"], margins["power_uw"], max)]
        if "nf_db" in figures:
            tests.append(("nf", figures["nf_db"], margins["nf_db"], max))
        for row, value, margin, sense in tests:
            if (sense is max and value > margin) or (sense is min and value < margin):
                raise DesignError(f"row {row}: {value:.2f} at {name} misses the sizer's margin of {margin}")
        if figures["gm_rf_min"] < margins["gm_rf_min"] - 1e-9:
            raise DesignError(f"Gm RF_min is {figures['gm_rf_min']:.2f} at {name}, under {margins['gm_rf_min']}")


def write(sizes, predicted, spec, out):
    record = {**sizes, "sizer": {"specification": Path(spec["source"]).name,
                                 "generated": "by make size (python -m jerboa.sizer)"},
              "predicted": predicted}
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    scratch = out.with_name(f".{out.stem}.partial{out.suffix}")
    scratch.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    design.load(scratch)
    os.replace(scratch, out)


def report(predicted):
    names = list(predicted)
    rows = []
    for key, label in (("s11_db", "S11 at the LO (dB)"), ("s11_band_db", "worst S11 at the band's ends (dB)"),
                       ("gain_db", "gain at the default code (dB)"), ("nf_db", "DSB NF (dB)"),
                       ("rsw_ohm", "Rsw with wiring (ohm)"), ("r_bb_ohm", "R_BB (ohm)"), ("gm_ms", "Gm (mS)"),
                       ("gm_rf_min", "Gm RF_min"), ("level_v", "baseband level (V)")):
        rows.append([label, *(f"{predicted[name][key]:.3g}" if key in predicted[name] else "" for name in names)])
    for block in ("tia", "lo", "bias", "total"):
        rows.append([f"power, {block} (uW)", *(f"{predicted[name]['power_uw'][block]:.1f}" for name in names)])
    if all("bias_power_uw" in predicted[name] for name in names):
        rows.append(["bias estimate, all branches (uW)",
                     *(f"{sum(predicted[name]['bias_power_uw'].values()):.1f}" for name in names)])
    if all("total_with_lo_uw" in predicted[name] for name in names):
        rows.append(["total with the LO and bias estimates (uW)",
                     *(f"{predicted[name]['total_with_lo_uw']:.1f}" for name in names)])
    return devices.rst_table(["figure", *names], rows)


# the path bench beside the prediction

GENERATED = ("Generated by make sizer-report (python -m jerboa.sizer --compare build/path) from "
             "build/design/jerboa_rx.json and the runs of make path-corners.")

PATH_FIGURES = ("s11_db", "zin_re_ohm", "zin_im_ohm", "gain_i_db", "gain_q_db", "tia_power_uw", "vcm_v")


def read_figures(path):
    """name = value lines that make path-corners collected, without their path. prefix."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no path bench figures in {path}; run make path-corners")
    printed = devices.read_printed(path, "the path bench")
    figures = {name.removeprefix("path."): value for name, value in printed.items()}
    missing = [name for name in PATH_FIGURES if name not in figures]
    if missing:
        raise DesignError(f"{path} lacks {', '.join(missing)}")
    return figures


UNITS = {"mixer": {"switch_width": "um", "switch_length": "um", "cbb": "pF", "cin": "pF", "cin_parasitic": "pF"},
         "tia": {"current": "uA", "nfet_width": "um", "nfet_length": "um", "pfet_width": "um", "pfet_length": "um",
                 "cp": "pF", "rbias_width": "um", "rbias_length": "um", "rf_width": "um", "rf_unit_length": "um",
                 "switch_width": "um", "switch_length": "um", "shifter_nfet_width": "um",
                 "shifter_nfet_length": "um", "shifter_pfet_width": "um", "shifter_pfet_length": "um"},
         "board": {"lin": "nH", "dc_block": "pF"}, "drive": {"gate_high": "V", "gate_low": "V"}}


def sizes_table(record):
    rows = [[f"{table}.{key}", f"{value:g}", UNITS.get(table, {}).get(key, "")]
            for table in ("mixer", "tia", "board", "drive") for key, value in record[table].items()]
    return devices.rst_table(["size", "value", "unit"], rows)


def comparison(design_path, folder):
    """Prediction and path bench side by side per corner, as a reStructuredText table."""
    record = json.loads(Path(design_path).read_text())
    rows = []
    for name in (corner.name for corner in devices.corners()):
        if name not in record["predicted"]:
            raise DesignError(f"design file {design_path} predicts nothing at {name}")
        predicted = record["predicted"][name]
        found = read_figures(Path(folder) / f"{name}.txt")
        rows.append([name, f"{predicted['s11_db']:.1f}", f"{found['s11_db']:.1f}",
                     f"{predicted['zin_re_ohm']:.1f} {predicted['zin_im_ohm']:+.1f}j",
                     f"{found['zin_re_ohm']:.1f} {found['zin_im_ohm']:+.1f}j",
                     f"{predicted['gain_db']:.1f}", f"{found['gain_i_db']:.1f} / {found['gain_q_db']:.1f}",
                     f"{predicted['tia_power_at_design_current_uw']:.1f}", f"{found['tia_power_uw']:.1f}",
                     f"{predicted['level_v']:.3f}", f"{found['vcm_v']:.3f}"])
    return devices.rst_table(["corner", "S11 model (dB)", "S11 bench (dB)", "Zin model (ohm)", "Zin bench (ohm)",
                              "gain model (dB)", "gain bench I / Q (dB)", "TIA power model (uW)",
                              "TIA power bench (uW)", "level model (V)", "level bench (V)"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jerboa.sizer")
    parser.add_argument("--specification", default=str(SPECIFICATION))
    parser.add_argument("--out", default=str(DESIGN))
    parser.add_argument("--tables", default=str(devices.TABLES))
    parser.add_argument("--limits", default=str(devices.LIMITS))
    parser.add_argument("--kit", default=None)
    parser.add_argument("--compare", default=None, metavar="FOLDER",
                        help="print the design's prediction beside the path bench's figures in FOLDER")
    parser.add_argument("--document", default=None, metavar="FILE",
                        help="with --compare, write both tables to FILE for doc/sizer.rst")
    arguments = parser.parse_args(argv)

    def work():
        if arguments.compare is not None:
            side = comparison(arguments.out, arguments.compare)
            if arguments.document is None:
                print(side, end="")
                return
            record = json.loads(Path(arguments.out).read_text())
            ordered = {corner.name: record["predicted"][corner.name] for corner in devices.corners()}
            Path(arguments.document).write_text(
                f"..\n   {GENERATED}\n\n.. rubric:: Sizes\n\n{sizes_table(record)}\n"
                f".. rubric:: Predicted by the sizer\n\n{report(ordered)}\n"
                f".. rubric:: Prediction beside the path bench\n\n{side}")
            return
        start = time.perf_counter()
        spec = load_specification(arguments.specification, arguments.limits)
        corners = load_corners(pdk.Kit(arguments.kit), arguments.tables, arguments.limits)
        sizes, predicted = size(spec, corners)
        write(sizes, predicted, spec, arguments.out)
        print(report(predicted), end="")
        print(f"sizer: wrote {arguments.out} in {time.perf_counter() - start:.1f} s")

    return command(work)


if __name__ == "__main__":
    sys.exit(main())
