"""Readers and tone measurements for the transient benches."""

import argparse
import hashlib
import math
import numbers
import os
import re
import sys
from pathlib import Path

import numpy as np

from jerboa import DesignError, build, command, design, netlist, pdk
from jerboa.devices import corners, read_columns, read_printed

# Span and steps must agree to this share of one sample step.
GRID_TOLERANCE = 1e-3


def read_record(path, vectors, where):
    """Time and the named vectors of a wrdata file written with one scale column.

    The deck writes time as its first vector, so the file holds it twice and the
    reader checks it like any other column.
    """
    columns = read_columns(path, ["time", *vectors], where)
    return columns.pop("time"), columns


def write_text(out, text):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def parameter_lines(title, values):
    lines = [title]
    lines += [f".param {name}={value!r}" if isinstance(value, int) else f".param {name}={value:.15g}"
              for name, value in values.items()]
    return "\n".join(lines) + "\n"


def phasor(time, value, frequency):
    """Complex amplitude A of the tone Re(A exp(j 2 pi f t)) in a record of whole periods.

    The record runs from its first sample to its last, on a uniform grid. The ends carry
    half weight, which is the plain DFT bin of a periodic record.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise DesignError(f"a record needs one value per time point, not {value.shape} against {time.shape}")
    if time.size < 3:
        raise DesignError(f"a record of {time.size} points is too short for a tone")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise DesignError("a record holds values that are not finite")
    if isinstance(frequency, bool) or not isinstance(frequency, numbers.Real) or not frequency > 0:
        raise DesignError(f"the tone's frequency must be positive, not {frequency!r}")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / steps.size
    if not step > 0 or np.max(np.abs(steps - step)) > GRID_TOLERANCE * step:
        raise DesignError(f"the record's time axis is not uniform: steps from {steps.min():.6g} "
                          f"to {steps.max():.6g} s (linearize the record first)")
    if frequency * step >= 0.5:
        raise DesignError(f"a sample step of {step:.6g} s cannot resolve a tone at {frequency:.6g} Hz")
    span = time[-1] - time[0]
    periods = round(span * frequency)
    if periods < 1 or abs(span - periods / frequency) > GRID_TOLERANCE * step:
        raise DesignError(f"the record spans {span * frequency:.6f} periods of {frequency:.6g} Hz, "
                          "not a whole number")
    weights = np.ones(time.size)
    weights[[0, -1]] = 0.5
    return 2 * np.sum(weights * value * np.exp(-2j * np.pi * frequency * time)) / steps.size


# the path bench, benches/path.spice

LO = 433e6
# one IF period is this many LO periods, so the tone sits 1 MHz above the LO
IF_PERIODS = 433
TONE = LO * (IF_PERIODS + 1) / IF_PERIODS
OFFSET = TONE - LO
# samples per LO period, eight or more on each period of the 7th harmonic at the port
STEPS = 64
# LO periods before the record. Cp Rb of the TIA is about 10 us, four times as long, but the pfet
# gates start at their operating point and the switching moves the input level by microvolts, so
# two successive IF periods agree within 4e-4 dB at every corner.
SETTLING = 1000
EDGE = 5e-12
RSOURCE = 50.0
# the source's open-circuit amplitude, well inside the TIA's linear range
AMPLITUDE = 2e-3
VBOOST = 1.4
PATH_RECORD = "record.txt"
PORT = ["v(port)", "i(vsense)"]
BASEBAND = ["v(bb0)", "v(bb1)", "v(bb2)", "v(bb3)"]
OUTPUTS = {"i": ("v(outip)", "v(outin)"), "q": ("v(outqp)", "v(outqn)")}
SUPPLY = "i(vtia)"
PATH_VECTORS = [*PORT, *BASEBAND, *(name for pair in OUTPUTS.values() for name in pair), SUPPLY]


def timing(settling, periods, steps):
    """Step, start and stop of a record of whole LO periods after a settling count of them.

    The samples fall half a step off the LO's edges, where the switched nodes step.
    """
    period = 1 / LO
    step = period / steps
    start = settling * period + step / 2
    return {"step": step, "start": start, "stop": start + periods * period}


def path_timing(settling=SETTLING, periods=1):
    """The path bench's record: whole IF periods."""
    return timing(settling, periods * IF_PERIODS, STEPS)


def path_parameters(sizes, current=None, vboost=VBOOST):
    """The .param lines of the path bench for a loaded design, with the design's TIA current unless
    one is given."""
    where = sizes["source"]
    for table in ("tia", "board", "drive"):
        if table not in sizes:
            raise DesignError(f"design file {where} has no [{table}] table, which the path bench needs")
    tia, board, drive = sizes["tia"], sizes["board"], sizes["drive"]
    lin = board["lin"] * 1e-9
    values = {
        "lo": LO,
        "lo_period": 1 / LO,
        "lo_width": 1 / (4 * LO) - EDGE,
        "edge": EDGE,
        "tone": TONE,
        "amplitude": AMPLITUDE,
        "rsource": RSOURCE,
        "lin": lin,
        # series loss of Lin for its Q at the LO
        "rlin": 2 * math.pi * LO * lin / board["lin_q"],
        "dc_block": board["dc_block"] * 1e-12,
        "gate_high": drive["gate_high"],
        "gate_low": drive["gate_low"],
        "current": tia["current"] * 1e-6 if current is None else current,
        "nfet_width": tia["nfet_width"],
        "nfet_length": tia["nfet_length"],
        "nfet_fingers": tia["nfet_fingers"],
        "pfet_width": tia["pfet_width"],
        "pfet_length": tia["pfet_length"],
        "pfet_fingers": tia["pfet_fingers"],
        "vboost": vboost,
        **{f"code{bit}": (tia["default_code"] >> bit) & 1 for bit in range(3)},
        **path_timing(),
    }
    return parameter_lines(f"* path bench parameters from {Path(where).name}, written by jerboa.benches", values)


def write_path_parameters(design_path, out):
    return write_text(out, path_parameters(design.load(design_path)))


def mean(time, value):
    """Average over a periodic record, the ends at half weight."""
    weights = np.ones(np.size(time))
    weights[[0, -1]] = 0.5
    return float(np.sum(weights * value) / np.sum(weights))


def decibels(ratio):
    return 20 * math.log10(ratio)


def port_impedance(time, columns):
    """Zin at the tone from the port voltage and the current into the board."""
    voltage, current = (phasor(time, columns[name], TONE) for name in PORT)
    if current == 0:
        raise DesignError("the record carries no current at the tone into the port")
    return voltage / current


def signal_figures(time, columns, baseband=BASEBAND):
    """S11, Zin, the I and Q gains and the baseband level from a record of whole IF periods."""
    # whole IF periods are whole tone periods too, so the IF phasors check the span first
    outputs = {name: phasor(time, columns[plus] - columns[minus], OFFSET) for name, (plus, minus) in OUTPUTS.items()}
    z_in = port_impedance(time, columns)
    reflection = (z_in - RSOURCE) / (z_in + RSOURCE)
    available = AMPLITUDE / 2
    return {
        "s11_db": decibels(abs(reflection)),
        "zin_re_ohm": z_in.real,
        "zin_im_ohm": z_in.imag,
        "gain_i_db": decibels(abs(outputs["i"]) / available),
        "gain_q_db": decibels(abs(outputs["q"]) / available),
        "vcm_v": mean(time, sum(columns[name] for name in baseband) / len(baseband)),
    }


def path_figures(time, columns, vdd):
    """The path bench's figures from a record of whole IF periods."""
    figures = signal_figures(time, columns)
    level = figures.pop("vcm_v")
    return {**figures, "tia_power_uw": -vdd * mean(time, columns[SUPPLY]) * 1e6, "vcm_v": level}


def path_report(folder, vdd):
    """The lines that the path bench's post-script prints, from the record in folder."""
    where = f"the path bench in {folder}"
    time, columns = read_record(Path(folder) / PATH_RECORD, PATH_VECTORS, where)
    figures = path_figures(time, columns, vdd)
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


# the lo bench of jerboa_lo alone, benches/lo_cell.spice

CLOCK = 2 * LO
CLOCK_EDGE = 30e-12
# LO periods before the record. The gates settle to Vb through Rb in about 9 LO periods; after 60 their
# mean lies within 1 mV of Vb and the crossings lie within 0.02 ps of those after 120 (tt).
LO_SETTLING = 60
LO_PERIODS = 20
# Samples per LO period, 9 ps apart, which is also the simulator's largest step. Against a run at 1 ps
# the crossings moved by 0.16 ps at most; a simulator step of 36 ps moved them by 1.1 ps.
LO_STEPS = 256
# baseband level without the sizer's prediction
LEVEL = 0.55
PERIOD_TOLERANCE = 0.005
DUTY_RANGE = (0.15, 0.35)
PHASES = 4
LO_RECORD = "record.txt"
LO_OUTPUTS = [f"v(lo{phase})" for phase in range(PHASES)]
LO_GATES = [f"v(g{phase})" for phase in range(PHASES)]
# Net charges from the supply and out of each clock source since the record's start, which the
# simulator integrates on its own steps, and the first rise of each clock source.
SUPPLY_CHARGE = "supply_charge"
CLOCK_CHARGES = {"clock_p_charge": 1 / (2 * CLOCK), "clock_n_charge": 0.0}
LO_VECTORS = [*LO_OUTPUTS, *LO_GATES, SUPPLY_CHARGE, *CLOCK_CHARGES]


def lo_timing(settling=LO_SETTLING, periods=LO_PERIODS):
    """The lo benches' record: whole LO periods."""
    return timing(settling, periods, LO_STEPS)


def baseband_level(data, where):
    """The sizer's baseband level at tt, or LEVEL in a design that holds no prediction."""
    level = data.get("predicted", {})
    for key in ("tt", "level_v"):
        if not isinstance(level, dict):
            raise DesignError(f"design file {where}: the predicted figures are not tables of corners")
        if key not in level:
            return LEVEL
        level = level[key]
    if isinstance(level, bool) or not isinstance(level, numbers.Real) or not 0 < level < 1.8:
        raise DesignError(f"design file {where}: the predicted tt level_v must be a level in volts, not {level!r}")
    return float(level)


def lo_parameters(sizes, level):
    """The .param lines of the cell's lo bench for a loaded design and its baseband level."""
    where = sizes["source"]
    if "lo" not in sizes:
        raise DesignError(f"design file {where} has no [lo] table, which the lo bench needs")
    values = {
        "clock_period": 1 / CLOCK,
        "clock_width": 1 / (2 * CLOCK) - CLOCK_EDGE,
        "clock_edge": CLOCK_EDGE,
        "level": level,
        "vb": sizes["lo"]["vb"],
        **lo_timing(),
    }
    return parameter_lines(f"* lo_cell bench parameters from {Path(where).name}, written by jerboa.benches", values)


def write_lo_parameters(design_path, out):
    sizes = design.load(design_path)
    return write_text(out, lo_parameters(sizes, baseband_level(design.read(design_path), design_path)))


def crossings(time, value, level):
    """Rising and falling times through level, linear between samples.

    A crossing belongs to the interval that ends on or past the level, so a record of
    whole periods holds one of each per period whatever its start.
    """
    above = value >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])

    def instants(index):
        share = (level - value[index]) / (value[index + 1] - value[index])
        return time[index] + share * (time[index + 1] - time[index])

    return instants(rising), instants(falling)


def phase_lag(amplitude):
    return -math.degrees(np.angle(amplitude))


def wrapped(degrees):
    return (degrees + 180) % 360 - 180


def average_current(time, charge):
    """Mean current over a record from a charge that the simulator integrated on its own steps."""
    return float((charge[-1] - charge[0]) / (time[-1] - time[0]))


def delivered_current(time, charge, first_rise):
    """Mean current that a clock source delivers, from its net charge over each of its high halves.

    A clock driver's supply gives the charge that flows out while the driver pulls up, from the
    start of a rising edge to the start of the next fall, and nothing while it pulls down. The
    simulator's current rings from step to step, so clipping it at zero would count the ringing.
    Each half starts and ends half a record step before its edges, on the plateau, because the
    charge moves within picoseconds of an edge's start and an interpolation across it loses 11%.
    """
    period = 1 / CLOCK
    lead = (time[-1] - time[0]) / (time.size - 1) / 2
    first = math.ceil((time[0] + lead - first_rise) / period - 1e-9)
    last = math.floor((time[-1] + lead - first_rise - period / 2) / period + 1e-9)
    if last < first:
        raise DesignError("the record holds no whole high half of the clock")
    starts = first_rise - lead + period * np.arange(first, last + 1)
    pushed = np.interp(starts + period / 2, time, charge) - np.interp(starts, time, charge)
    return float(np.sum(pushed) / (starts.size * period))


def supply_power(time, columns, vdd):
    """VDD times the supply's mean current and each clock input's delivered current over the record.

    A clock input counts as the current its source delivers (design review, finding 11).
    """
    delivered = sum(delivered_current(time, columns[name], rise) for name, rise in CLOCK_CHARGES.items())
    return vdd * (average_current(time, columns[SUPPLY_CHARGE]) + delivered)


def phase_edges(time, columns, outputs, periods, vdd, tolerance=PERIOD_TOLERANCE):
    """Rising and falling VDD/2 crossings of each phase over a record of whole LO periods.

    Every phase must cross VDD/2 once each way in every period, at the LO period, and the
    phases must rise in turn; else the LO has not divided and no figure stands.
    """
    period = 1 / LO
    span = time[-1] - time[0]
    if abs(span * LO - periods) > 1e-6 * periods:
        raise DesignError(f"the record spans {span * LO:.4f} LO periods, not {periods}")
    rises, falls = [], []
    for phase, name in enumerate(outputs):
        rising, falling = crossings(time, columns[name], vdd / 2)
        if rising.size != periods or falling.size != periods:
            raise DesignError(f"lo{phase} crosses VDD/2 rising {rising.size} and falling {falling.size} times "
                              f"in {periods} LO periods, not once each per period")
        for edge, instants in (("rising", rising), ("falling", falling)):
            intervals = np.diff(instants)
            worst = intervals[np.argmax(np.abs(intervals - period))]
            if abs(worst - period) > tolerance * period:
                raise DesignError(f"lo{phase} has a period of {worst * 1e12:.1f} ps between {edge} edges, "
                                  f"not {period * 1e12:.1f} ps within {tolerance:.1%}")
        rises.append(rising)
        falls.append(falling)

    # the rising edges take the phases in turn
    order = np.concatenate([np.full(periods, phase) for phase in range(PHASES)])
    order = order[np.argsort(np.concatenate(rises), kind="stable")]
    wrong = np.flatnonzero(np.diff(order) % PHASES != 1)
    if wrong.size:
        raise DesignError(f"lo{order[wrong[0] + 1]} rises after lo{order[wrong[0]]}; "
                          "the phases must rise in the order lo0, lo1, lo2, lo3")
    return rises, falls


def lo_figures(time, columns, vdd, outputs=LO_OUTPUTS, charges=True):
    """The lo bench's figures from a record of LO_PERIODS whole LO periods.

    Besides the checks of phase_edges, every pulse must have a duty inside DUTY_RANGE, so that a runt
    pulse's wide gap is never a pass. A pulse wider than the range stands where the gaps show an
    overlap, which fails the gap. The power needs the charges of the LO alone, so a bench of the
    whole front end records none.
    """
    period = 1 / LO
    rises, falls = phase_edges(time, columns, outputs, LO_PERIODS, vdd)
    duties, gaps, wide = [], [], []
    for phase in range(PHASES):
        rising, falling = rises[phase], falls[phase]
        # each rise with the fall that ends its pulse, where that lies in the record
        ends = np.searchsorted(falling, rising, side="right")
        whole = ends < falling.size
        starts, stops = rising[whole], falling[ends[whole]]
        duty = (stops - starts) / period
        narrow = duty[duty < DUTY_RANGE[0]]
        if narrow.size:
            raise DesignError(f"lo{phase} has a duty of {narrow[0]:.1%}, outside {DUTY_RANGE[0]:.0%} "
                              f"to {DUTY_RANGE[1]:.0%}")
        wide += [(phase, value) for value in duty[duty > DUTY_RANGE[1]][:1]]
        duties.append(float(np.mean(duty)))
        following = rises[(phase + 1) % PHASES]
        nexts = np.searchsorted(following, starts, side="right")
        paired = nexts < following.size
        gaps.extend(following[nexts[paired]] - stops[paired])
    if not gaps:
        raise DesignError("the lo record holds no pulse followed by the next phase's rise")
    if wide and min(gaps) >= 0:
        phase, value = wide[0]
        raise DesignError(f"lo{phase} has a duty of {value:.1%}, outside {DUTY_RANGE[0]:.0%} "
                          f"to {DUTY_RANGE[1]:.0%}, with no overlap to show for it")

    lags = [phase_lag(phasor(time, columns[name], LO)) for name in outputs]
    errors = [wrapped(lags[(phase + 1) % PHASES] - lags[phase] - 360 / PHASES) for phase in range(PHASES)]
    figures = {
        "gap_ps": min(gaps) * 1e12,
        **{f"duty_pct_{phase}": 100 * duty for phase, duty in enumerate(duties)},
        "lo_phase_error_deg": max(errors, key=abs),
    }
    if charges:
        figures["power_uw"] = supply_power(time, columns, vdd) * 1e6
    return figures


def setup_and_hold(lo_rising, data, clock, data_high=True, clock_rising=True, pulses=LO_PERIODS):
    """Setup and hold of one phase's data at each of its pulses, as two arrays in s.

    data and clock are the rising and falling crossings of the data node and of the gating clock.
    Setup runs from the data reaching its active level to the clock edge that starts the pulse,
    hold from the clock edge that ends the pulse to the data leaving its active level. A negative
    figure means that the data, not the clock, set that edge of the pulse.
    """
    enabling, releasing = data if data_high else data[::-1]
    starting, ending = clock if clock_rising else clock[::-1]
    setups, holds = [], []
    for rise in lo_rising:
        enabled, started = enabling[enabling <= rise], starting[starting <= rise]
        if enabled.size == 0 or started.size == 0:
            continue
        released, ended = releasing[releasing > enabled[-1]], ending[ending > started[-1]]
        if released.size == 0 or ended.size == 0:
            continue
        setups.append(started[-1] - enabled[-1])
        holds.append(released[0] - ended[0])
    if len(setups) < pulses - 2:
        raise DesignError(f"only {len(setups)} pulses have their data and clock edges in the record")
    return np.array(setups), np.array(holds)


def lo_cell_report(folder, vdd):
    """The lines that the cell's lo bench prints, from the record in folder."""
    where = f"the lo_cell bench in {folder}"
    time, columns = read_record(Path(folder) / LO_RECORD, LO_VECTORS, where)
    figures = lo_figures(time, columns, vdd)
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def iq_error(time, columns, names=LO_OUTPUTS):
    """I/Q phase error in degrees from the fundamentals of phase 0 - phase 2 and phase 1 - phase 3."""
    in_phase = phasor(time, columns[names[0]] - columns[names[2]], LO)
    quadrature = phasor(time, columns[names[1]] - columns[names[3]], LO)
    return wrapped(phase_lag(quadrature) - phase_lag(in_phase) - 90)


def drive_error(time, columns, turn_on, gates=LO_GATES):
    """I/Q phase error in degrees from the fundamentals of each gate's drive above the switch's turn-on level."""
    drives = {}
    for name in gates:
        drives[name] = np.maximum(columns[name] - turn_on, 0.0)
        if not np.any(drives[name] > 0):
            raise DesignError(f"{name} never rises above the switches' turn-on level of {turn_on:.4g} V")
    return iq_error(time, drives, gates)


def turn_on_level(data, where):
    """The sizer's turn-on level of the switch gates at tt."""
    try:
        level = data["predicted"]["tt"]["switch_turn_on_v"]
    except (KeyError, TypeError):
        raise DesignError(f"design file {where} holds no predicted tt switch_turn_on_v") from None
    if isinstance(level, bool) or not isinstance(level, numbers.Real) or not 0 < level < 1.8:
        raise DesignError(f"design file {where}: switch_turn_on_v must be a level in volts, not {level!r}")
    return float(level)


def mismatch_summary(folder, turn_on):
    """Mean and sigma of the I/Q error and the least gap over the samples of a signoff sim run.

    The I/Q error is taken from the gates' drive above turn_on, and also from the lo nets.
    """
    records = sorted(Path(folder).glob("spec/lo_cell/*_sample_*/" + LO_RECORD))
    if len(records) < 2:
        raise DesignError(f"{folder} holds {len(records)} mismatch samples of the lo_cell bench, not two or more")
    errors, lo_errors, gaps = [], [], []
    for record in records:
        where = f"the lo_cell bench sample in {record.parent}"
        time, columns = read_record(record, LO_VECTORS, where)
        errors.append(drive_error(time, columns, turn_on))
        lo_errors.append(iq_error(time, columns))
        printed = read_printed(record.parent / "post.log", where)
        if "gap_ps" not in printed:
            raise DesignError(f"{where} printed no gap_ps")
        gaps.append(printed["gap_ps"])
    return {"samples": len(errors), "turn_on_v": turn_on,
            "iq_mean_deg": float(np.mean(errors)), "iq_sigma_deg": float(np.std(errors, ddof=1)),
            "lo_iq_mean_deg": float(np.mean(lo_errors)), "lo_iq_sigma_deg": float(np.std(lo_errors, ddof=1)),
            "least_gap_ps": min(gaps)}


# the bias bench, benches/bias.spice

# LO periods of the supply ramp, of the settling that the other benches allow, and of the window
# at the end of the run where the levels are measured
BIAS_RAMP = 20
BIAS_SETTLING = 1000
BIAS_CHECK = 50
BIAS_STEPS = 16
VBOOST_WINDOW = (1.4, 1.7)
# a reference below this current has not started
IREF_STARTED = 1e-6
# how close to their final means Vb and the reference current must come to count as settled
VB_SETTLED = 5e-3
IREF_SETTLED = 0.02
BIAS_RECORD = "record.txt"
BIAS_VBOOST, BIAS_VB, BIAS_VBP = "v(vboost)", "v(vb)", "v(vbp)"
BIAS_SUPPLY = SUPPLY_CHARGE
# the replica of a TIA half on vbp, on a supply of its own
BIAS_LOAD = "i(vtia)"
BIAS_REFERENCE = "@m.xbias.xnreference.msky130_fd_pr__nfet_01v8_lvt[id]"
# the charge through the pull-up of each pump phase's last inverter in the LO, and the regulator's
# shunt from VBOOST into VDD
BIAS_PUMPS = ("pump_p_charge", "pump_n_charge")
BIAS_SHUNT = "@m.xbias.xshunt.msky130_fd_pr__pfet_01v8_lvt[id]"
BIAS_VECTORS = [BIAS_VBOOST, BIAS_VB, BIAS_VBP, BIAS_SUPPLY, BIAS_LOAD, BIAS_REFERENCE, *BIAS_PUMPS, BIAS_SHUNT]


def bias_timing():
    """The bias bench's record: every sample from the start of the supply ramp."""
    period = 1 / LO
    return {"step": period / BIAS_STEPS, "stop": (BIAS_SETTLING + BIAS_CHECK) * period,
            "ramp": BIAS_RAMP * period}


def bias_parameters(sizes, level):
    """The .param lines of the bias benches for a loaded design and its baseband level."""
    where = sizes["source"]
    for table in ("lo", "tia", "bias"):
        if table not in sizes:
            raise DesignError(f"design file {where} has no [{table}] table, which the bias bench needs")
    tia = sizes["tia"]
    timing = bias_timing()
    values = {
        "edge": CLOCK_EDGE,
        "ramp": timing["ramp"],
        "step": timing["step"],
        "stop": timing["stop"],
        "clock_period": 1 / CLOCK,
        "clock_width": 1 / (2 * CLOCK) - CLOCK_EDGE,
        "level": level,
        **{f"code{bit}": (tia["default_code"] >> bit) & 1 for bit in range(3)},
        **{f"{kind}_{key}": tia[f"{kind}_{key}"] for kind in ("nfet", "pfet") for key in ("width", "length", "fingers")},
    }
    return parameter_lines(f"* bias bench parameters from {Path(where).name}, written by jerboa.benches", values)


def write_bias_parameters(design_path, out):
    text = bias_parameters(design.load(design_path), baseband_level(design.read(design_path), design_path))
    return write_text(out, text)


def settled_at(time, value, low, high):
    """The time after which value stays within low to high, or None when its last sample lies outside."""
    outside = np.flatnonzero((value < low) | (value > high))
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == value.size - 1:
        return None
    return float(time[outside[-1] + 1])


def latest(settling):
    """Name and time of the quantity that settles last, from a table of settling times."""
    name = max(settling, key=settling.get)
    return name, settling[name]


def bias_figures(time, columns, vdd):
    """The bias bench's figures from a record of the whole run."""
    period = 1 / LO
    timing = bias_timing()
    if abs(time[0]) > timing["step"] or abs(time[-1] - timing["stop"]) > GRID_TOLERANCE * timing["step"]:
        raise DesignError(f"the bias record spans {time[0] * LO:.3f} to {time[-1] * LO:.3f} LO periods, "
                          f"not 0 to {BIAS_SETTLING + BIAS_CHECK}")
    window = time >= time[-1] - BIAS_CHECK * period
    reference = mean(time[window], columns[BIAS_REFERENCE][window])
    if reference < IREF_STARTED:
        raise DesignError(f"the reference has not started: it carries {reference * 1e6:.3g} uA at the end of the run")
    vboost = columns[BIAS_VBOOST]
    low, high = VBOOST_WINDOW
    final = vboost[window]
    if final.min() < low or final.max() > high:
        raise DesignError(f"VBOOST lies at {final.min():.3f} to {final.max():.3f} V at the end of the run, "
                          f"outside {low} to {high} V")
    vb = mean(time[window], columns[BIAS_VB][window])
    settling = {
        "vboost": settled_at(time, vboost, low, high),
        "vb": settled_at(time, columns[BIAS_VB], vb - VB_SETTLED, vb + VB_SETTLED),
        "iref": settled_at(time, columns[BIAS_REFERENCE], reference * (1 - IREF_SETTLED),
                           reference * (1 + IREF_SETTLED)),
    }
    unsettled = [name for name, at in settling.items() if at is None]
    if unsettled:
        raise DesignError(f"{', '.join(unsettled)} has not settled by the end of the run")
    # The cell's supply is net of the shunt's return into VDD. The pump's drive comes from the LO's
    # supply through the pull-ups of the pump phases' last inverters.
    pump = vdd * sum(average_current(time[window], columns[name][window]) for name in BIAS_PUMPS)
    name, last = latest(settling)
    if last > BIAS_SETTLING * period:
        raise DesignError(f"{name} settles {last * LO:.1f} LO periods after the start, "
                          f"past the {BIAS_SETTLING} that the benches allow")
    return {
        "iref_ua": reference * 1e6,
        "tia_ua": -mean(time[window], columns[BIAS_LOAD][window]) * 1e6,
        "vb_v": vb,
        "vbp_v": mean(time[window], columns[BIAS_VBP][window]),
        "vboost_v": mean(time[window], final),
        "vboost_ripple_mv": (final.max() - final.min()) * 1e3,
        "vboost_settle_periods": settling["vboost"] * LO,
        "settle_periods": last * LO,
        "shunt_ua": mean(time[window], columns[BIAS_SHUNT][window]) * 1e6,
        "pump_uw": pump * 1e6,
        "power_uw": (vdd * average_current(time[window], columns[BIAS_SUPPLY][window]) + pump) * 1e6,
    }


def bias_report(folder, vdd):
    """The lines that the bias bench's post-script prints, from the record in folder."""
    where = f"the bias bench in {folder}"
    time, columns = read_record(Path(folder) / BIAS_RECORD, BIAS_VECTORS, where)
    figures = bias_figures(time, columns, vdd)
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


# the rx, lo and iq benches of jerboa_rx, benches/rx.spice, lo.spice and iq.spice on benches/front_end.spice

# LO periods before the rx record, which is one IF period. From the start near the running state
# every figure lay within 0.12 dB and 0.1 degrees of its value after 200 periods at the five corners.
RX_SETTLING = 40
RX_STEPS = 64
# the simulator's largest step, in record steps
RX_LARGEST_STEP = 2
# LO periods before the lo and iq records, at LO_STEPS a period. Against 20 periods the gap moved by
# 0.1 ps and the I/Q error from the gates by 0.01 degrees at tt.
FRONT_END_LO_SETTLING = 10
# The gates start this share of their swing below Vb, where a 22% pulse leaves the mean of each on Vb.
# The lo bench's pulses are 19 to 24% wide over the corners.
GATE_SHARE = 0.22
# how far Vb and VBOOST may move over the rx record, from the mean of its first tenth to that of its
# last; at these drifts the figures lay within 0.12 dB of a run settled five times as long
VB_DRIFT = 20e-3
VBOOST_DRIFT = 25e-3
DRIFT_SHARE = 0.1
# The rx record asks only that the LO divides. Its simulator steps of up to 72 ps leave the crossings
# of the slow edges at sf_cold up to 13 ps from one period to the next.
RX_PERIOD_TOLERANCE = 0.02
# the I and Q gains of one front end may differ by this much
GAIN_MATCH_DB = 1.0
RX_RECORD = "record.txt"
RX_BASEBAND = [f"v(xrx.bb{phase})" for phase in range(PHASES)]
RX_CHARGES = [SUPPLY_CHARGE, *CLOCK_CHARGES]
RX_LEVELS = {"vboost": "v(xrx.vboost)", "vb": "v(xrx.vb)"}
RX_PHASES = [f"v(xrx.lo{phase})" for phase in range(PHASES)]
RX_GATES = [f"v(xrx.g{phase})" for phase in range(PHASES)]
RX_VECTORS = [*PORT, *RX_BASEBAND, *(name for pair in OUTPUTS.values() for name in pair), *RX_CHARGES,
              *RX_LEVELS.values(), *RX_PHASES]
FRONT_END_LO_VECTORS = [*RX_PHASES, *RX_GATES]


def rx_timing():
    """The rx bench's record, one whole IF period, and the simulator's largest step."""
    found = timing(RX_SETTLING, IF_PERIODS, RX_STEPS)
    return {**found, "largest_step": RX_LARGEST_STEP * found["step"]}


def front_end_values(sizes):
    """The board, clock, code and start of benches/front_end.spice for a loaded design."""
    where = sizes["source"]
    for table in ("tia", "board", "drive", "bias"):
        if table not in sizes:
            raise DesignError(f"design file {where} has no [{table}] table, which the benches of jerboa_rx need")
    board, drive, bias = sizes["board"], sizes["drive"], sizes["bias"]
    lin = board["lin"] * 1e-9
    return {
        "tone": TONE,
        "rsource": RSOURCE,
        "lin": lin,
        "rlin": 2 * math.pi * LO * lin / board["lin_q"],
        "dc_block": board["dc_block"] * 1e-12,
        "clock_period": 1 / CLOCK,
        "clock_width": 1 / (2 * CLOCK) - CLOCK_EDGE,
        "clock_edge": CLOCK_EDGE,
        **{f"code{bit}": (sizes["tia"]["default_code"] >> bit) & 1 for bit in range(3)},
        "gate_offset": GATE_SHARE * (drive["gate_high"] - drive["gate_low"]),
        # the clamp balances where its tap of VBOOST meets Vb
        "boost_ratio": (bias["sense_below"] + bias["sense_above"]) / bias["sense_below"],
    }


def rx_parameters(sizes):
    """The .param lines of the rx bench for a loaded design."""
    values = {**front_end_values(sizes), "amplitude": AMPLITUDE, **rx_timing()}
    return parameter_lines(f"* rx bench parameters from {Path(sizes['source']).name}, written by jerboa.benches",
                           values)


def front_end_lo_parameters(sizes):
    """The .param lines of the lo and iq benches of jerboa_rx for a loaded design, with RF terminated."""
    values = {**front_end_values(sizes), "amplitude": 0.0, **lo_timing(settling=FRONT_END_LO_SETTLING)}
    return parameter_lines(f"* lo and iq bench parameters from {Path(sizes['source']).name}, "
                           "written by jerboa.benches", values)


def write_rx_parameters(design_path, out):
    return write_text(out, rx_parameters(design.load(design_path)))


def write_front_end_lo_parameters(design_path, out):
    return write_text(out, front_end_lo_parameters(design.load(design_path)))


def drift(value):
    """Mean of the last DRIFT_SHARE of a record less that of its first."""
    count = max(1, int(len(value) * DRIFT_SHARE))
    return float(np.mean(value[-count:]) - np.mean(value[:count]))


def rx_settled(time, columns, vdd):
    """Fails by name unless VBOOST, Vb and the divider have settled over the rx record."""
    vboost = columns[RX_LEVELS["vboost"]]
    low, high = VBOOST_WINDOW
    if vboost.min() < low or vboost.max() > high:
        raise DesignError(f"VBOOST has not settled: it spans {vboost.min():.3f} to {vboost.max():.3f} V over "
                          f"the record, outside {low} to {high} V")
    for name, limit in (("vboost", VBOOST_DRIFT), ("vb", VB_DRIFT)):
        moved = drift(columns[RX_LEVELS[name]])
        if abs(moved) > limit:
            label = "VBOOST" if name == "vboost" else "Vb"
            raise DesignError(f"{label} has not settled: it moves by {moved * 1e3:+.1f} mV over the record, "
                              f"past {limit * 1e3:.0f} mV")
    try:
        phase_edges(time, columns, RX_PHASES, IF_PERIODS, vdd, RX_PERIOD_TOLERANCE)
    except DesignError as error:
        raise DesignError(f"the divider has not settled: {error}") from None


def rx_figures(time, columns, vdd):
    """The rx bench's figures from a record of one whole IF period."""
    rx_settled(time, columns, vdd)
    figures = signal_figures(time, columns, RX_BASEBAND)
    gains = {name: figures[f"gain_{name}_db"] for name in OUTPUTS}
    if abs(gains["i"] - gains["q"]) > GAIN_MATCH_DB:
        raise DesignError(f"the I and Q gains differ by {gains['i'] - gains['q']:+.2f} dB, "
                          f"past {GAIN_MATCH_DB} dB ({gains['i']:.2f} and {gains['q']:.2f} dB)")
    figures["gain_db"] = min(gains.values())
    outputs = {name: phasor(time, columns[plus] - columns[minus], OFFSET) for name, (plus, minus) in OUTPUTS.items()}
    # The tone lies above the LO, so a Q phase that lags by d degrees of the LO leads at the IF by d.
    figures["phase_error_deg"] = wrapped(phase_lag(outputs["i"]) - phase_lag(outputs["q"]) - 90)
    figures["power_uw"] = supply_power(time, columns, vdd) * 1e6
    figures.update({f"{name}_v": mean(time, columns[vector]) for name, vector in RX_LEVELS.items()})
    figures.update({f"{name}_drift_mv": drift(columns[vector]) * 1e3 for name, vector in RX_LEVELS.items()})
    return figures


def rx_report(folder, vdd):
    """The lines that the rx bench's post-script prints, from the record in folder."""
    where = f"the rx bench in {folder}"
    time, columns = read_record(Path(folder) / RX_RECORD, RX_VECTORS, where)
    return [f"{name} = {value:.6g}" for name, value in rx_figures(time, columns, vdd).items()]


def lo_report(folder, vdd):
    """The lines that the lo bench of jerboa_rx prints, from the record in folder."""
    where = f"the lo bench in {folder}"
    time, columns = read_record(Path(folder) / LO_RECORD, FRONT_END_LO_VECTORS, where)
    figures = lo_figures(time, columns, vdd, outputs=RX_PHASES, charges=False)
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def iq_report(folder, vdd, turn_on):
    """The lines that the iq bench prints for one mismatch sample: the I/Q error from the gates'
    drive above turn_on, and the least gap."""
    where = f"the iq bench in {folder}"
    time, columns = read_record(Path(folder) / LO_RECORD, FRONT_END_LO_VECTORS, where)
    gap = lo_figures(time, columns, vdd, outputs=RX_PHASES, charges=False)["gap_ps"]
    error = drive_error(time, columns, turn_on, RX_GATES)
    return [f"phase_error_deg = {error:.6g}", f"gap_ps = {gap:.6g}"]


# the path bench with the LO's own gate waves, benches/path_gates.spice

# LO periods at the end of the lo record whose gate waves are averaged into one period
WAVE_PERIODS = 10


def gate_waves(time, columns):
    """One LO period of each gate's wave, averaged over the last WAVE_PERIODS periods of an lo record,
    as (times from 0 to the period, volts) with the period's ends equal."""
    period = 1 / LO
    steps = LO_STEPS
    if time.size != LO_PERIODS * steps + 1:
        raise DesignError(f"the lo record holds {time.size} points, not {LO_PERIODS * steps + 1}")
    phase = np.mod(time[-WAVE_PERIODS * steps - 1:-1], period)
    order = np.argsort(phase[:steps])
    waves = {}
    for gate, name in enumerate(RX_GATES):
        value = columns[name][-WAVE_PERIODS * steps - 1:-1].reshape(WAVE_PERIODS, steps).mean(axis=0)
        at, level = phase[:steps][order], value[order]
        start = np.interp(0.0, at, level, period=period)
        waves[f"g{gate}"] = (np.concatenate([[0.0], at, [period]]), np.concatenate([[start], level, [start]]))
    return waves


def pulse_waves(sizes, level):
    """The path bench's own gate pulses over one LO period, at the sizer's levels over level."""
    period = 1 / LO
    drive = sizes["drive"]
    low, high = level + drive["gate_low"], level + drive["gate_high"]
    width = 1 / (4 * LO) - EDGE
    waves = {}
    for gate in range(PHASES):
        start = gate * period / 4
        bends = np.array([start, start + EDGE, start + EDGE + width, start + 2 * EDGE + width])
        at, value = np.mod(bends, period), np.array([low, high, high, low])
        # a corner on the period's start, whatever the rounding, stands at 0
        at[(at < 1e-6 * period) | (at > (1 - 1e-6) * period)] = 0.0
        order = np.argsort(at)
        at, value = at[order], value[order]
        ends = np.interp(0.0, at, value, period=period) if at[0] > 0 else value[0]
        if at[0] > 0:
            at, value = np.concatenate([[0.0], at]), np.concatenate([[ends], value])
        waves[f"g{gate}"] = (np.concatenate([at, [period]]), np.concatenate([value, [ends]]))
    return waves


def gate_wave_lines(waves, source):
    lines = [f"* the switch gates' waves over one LO period from {source}, written by jerboa.benches"]
    for gate, (at, level) in waves.items():
        points = " ".join(f"{instant:.9g} {volts:.6f}" for instant, volts in zip(at, level))
        lines.append(f"vgate{gate[1:]} {gate} 0 pwl({points}) r=0")
    return "\n".join(lines) + "\n"


def write_path_gates(design_path, out_folder, lo_folder=None, bias_folder=None):
    """build/design/gate_waves.spice and path_gates.param for benches/path_gates.spice.

    Given an lo run and a bias run, the gates take the lo run's waves and the TIA current and VBOOST
    those of the bias run. Without them the bench runs the path bench's own pulses, so that it runs
    after make alone.
    """
    sizes = design.load(design_path)
    if (lo_folder is None) != (bias_folder is None):
        raise DesignError("the path_gates bench takes an lo run and a bias run together, or neither")
    if lo_folder is None:
        level = baseband_level(design.read(design_path), design_path)
        waves = gate_wave_lines(pulse_waves(sizes, level), f"the path bench's pulses over {level:.4g} V")
        text = path_parameters(sizes)
    else:
        where = f"the lo run in {lo_folder}"
        time, columns = read_record(Path(lo_folder) / LO_RECORD, FRONT_END_LO_VECTORS, where)
        # waves of an LO that does not divide would give the path bench pulses it never makes
        typical = next(corner for corner in corners() if corner.name == "tt")
        lo_figures(time, columns, typical.vdd, outputs=RX_PHASES, charges=False)
        bias = read_printed(Path(bias_folder) / "post.log", f"the bias run in {bias_folder}")
        for name in ("tia_ua", "vboost_v"):
            if name not in bias:
                raise DesignError(f"the bias run in {bias_folder} printed no {name}")
        waves = gate_wave_lines(gate_waves(time, columns), where)
        text = path_parameters(sizes, current=bias["tia_ua"] * 1e-6, vboost=bias["vboost_v"])
    out_folder = Path(out_folder)
    return (write_text(out_folder / "gate_waves.spice", waves), write_text(out_folder / "path_gates.param", text))


# the rx bench at tt against the cells' own benches, tests/cases/front_end_check.txt

# the figures of each bench's post.log that the comparison takes
CHECK_FIGURES = {
    "rx": ("power_uw", "s11_db", "gain_db"),
    "lo_cell": ("power_uw",),
    "bias": ("power_uw", "tia_ua"),
    "path_gates": ("s11_db", "gain_i_db", "gain_q_db"),
}
# the decks whose runs the check holds, beside the design and its netlists
CHECK_DECKS = ("rx.spice", "lo.spice", "front_end.spice", "lo_cell.spice", "bias.spice", "bias_load.spice",
               "path_gates.spice", "path_board.spice")
BENCHES = Path(__file__).resolve().parent.parent / "benches"
# TIA halves of the front end, two in each jerboa_tia
TIA_HALVES = 4
POWER_MATCH = 0.05
SIGNAL_MATCH_DB = 1.0


def check_figures(folders, where):
    """The figures of CHECK_FIGURES from each bench's run folder, named BENCH.FIGURE."""
    found = {}
    for bench, names in CHECK_FIGURES.items():
        if bench not in folders:
            raise DesignError(f"{where} names no run of the {bench} bench")
        printed = read_printed(Path(folders[bench]) / "post.log", f"the {bench} run of {where}")
        for name in names:
            if name not in printed:
                raise DesignError(f"the {bench} run of {where} printed no {name}")
            found[f"{bench}.{name}"] = printed[name]
    return found


def front_end_check(figures, vdd):
    """The rx bench's power against the sum of its cells' benches, as a share, and its S11 and gain
    less those of the path bench driven by the LO's own gate waves, in dB."""
    parts = figures["lo_cell.power_uw"] + figures["bias.power_uw"] + TIA_HALVES * vdd * figures["bias.tia_ua"]
    return {
        "cells_power_uw": parts,
        "power_share": figures["rx.power_uw"] / parts - 1,
        "s11_db": figures["rx.s11_db"] - figures["path_gates.s11_db"],
        "gain_db": figures["rx.gain_db"] - min(figures["path_gates.gain_i_db"], figures["path_gates.gain_q_db"]),
    }


def check_inputs(design_path, kit_name=None):
    """A digest of what the check's runs stand on: the design file, the netlists written from it and
    the benches' decks, so that a check made before any of them changed does not pass for them."""
    digest = hashlib.sha256(Path(design_path).read_bytes())
    sizes, kit = design.load(design_path), pdk.Kit(kit_name)
    for cell in (*build.CELLS, *build.SCHEMATICS):
        digest.update(netlist.WRITERS[cell](sizes, kit).encode())
    for deck in CHECK_DECKS:
        digest.update((BENCHES / deck).read_bytes())
    return digest.hexdigest()


def write_front_end_check(folders, out, design_path):
    figures = check_figures(folders, "the front-end check")
    lines = ["* generated by python -m jerboa.benches front-end-check from the runs named below, at tt",
             *(f"* {bench}: {Path(folder)}" for bench, folder in folders.items()),
             f"* inputs: {check_inputs(design_path)}",
             *(f"{name} = {value:.6g}" for name, value in figures.items())]
    return write_text(out, "\n".join(lines) + "\n")


def read_front_end_check(path, design_path=None):
    """The figures of a written front-end check; comment lines start with '*'. Given a design, the
    check must have been made on it and on the netlists and decks of this checkout."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"there is no front-end check at {path}")
    values = read_printed(path, "the front-end check", comment="*")
    inputs = re.findall(r"(?m)^\* inputs: (\S+)$", path.read_text())
    if design_path is not None and inputs != [check_inputs(design_path)]:
        raise DesignError(f"{path} was made on other inputs than {design_path}, its netlists and the decks "
                          "of this checkout; run make front-end-check")
    missing = [f"{bench}.{name}" for bench, names in CHECK_FIGURES.items() for name in names
               if f"{bench}.{name}" not in values]
    if missing:
        raise DesignError(f"{path} lacks {', '.join(missing)}")
    return values


def supply(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DesignError(f"the supply must be a number of volts, not {text!r}") from None
    if not value > 0:
        raise DesignError(f"the supply must be positive, not {value}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jerboa.benches")
    commands = parser.add_subparsers(dest="what", required=True)
    writers = {"parameters": ("path", write_path_parameters), "rx-parameters": ("rx", write_rx_parameters),
               "lo-parameters": ("lo and iq", write_front_end_lo_parameters),
               "lo-cell-parameters": ("lo_cell", write_lo_parameters), "bias-parameters": ("bias", write_bias_parameters)}
    for name, (bench, _) in writers.items():
        writer = commands.add_parser(name, help=f"write the {bench} bench's .param file for a design")
        writer.add_argument("design")
        writer.add_argument("out")
    reports = {"path": path_report, "rx": rx_report, "lo": lo_report, "lo_cell": lo_cell_report, "bias": bias_report,
               "iq": iq_report}
    for bench in reports:
        post = commands.add_parser(bench, help=f"print the {bench} bench's figures from a run's folder")
        post.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
        post.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
        if bench == "iq":
            post.add_argument("--design", required=True, help="the design file that gives the switches' turn-on level")
    waves = commands.add_parser("path-gates", help="write the gate waves and parameters of the path_gates bench")
    waves.add_argument("design")
    waves.add_argument("--lo", help="the lo bench's run folder at tt; without it, the path bench's pulses")
    waves.add_argument("--bias", help="the bias bench's run folder at tt")
    waves.add_argument("--out", required=True, help="the folder of the two files")
    check = commands.add_parser("front-end-check",
                                help="write the rx bench's figures at tt beside those of the cells' own benches")
    for bench in CHECK_FIGURES:
        check.add_argument(f"--{bench.replace('_', '-')}", required=True, help=f"the {bench} bench's run folder at tt")
    check.add_argument("--out", required=True)
    check.add_argument("--design", required=True, help="the design file that the runs were made on")
    mismatch = commands.add_parser("mismatch",
                                   help="print the I/Q error over the mismatch samples of a signoff sim run of lo_cell")
    mismatch.add_argument("folder")
    mismatch.add_argument("--design", required=True, help="the design file that gives the switches' turn-on level")
    arguments = parser.parse_args(argv)

    def work():
        if arguments.what == "path-gates":
            for written in write_path_gates(arguments.design, arguments.out, arguments.lo, arguments.bias):
                print(f"wrote {written}")
            return
        if arguments.what == "front-end-check":
            folders = {bench: getattr(arguments, bench) for bench in CHECK_FIGURES}
            print(f"wrote {write_front_end_check(folders, arguments.out, arguments.design)}")
            return
        if arguments.what == "mismatch":
            turn_on = turn_on_level(design.read(arguments.design), arguments.design)
            summary = mismatch_summary(arguments.folder, turn_on)
            print("\n".join(f"{name} = {value:.6g}" for name, value in summary.items()))
            return
        if arguments.what in writers:
            print(f"wrote {writers[arguments.what][1](arguments.design, arguments.out)}")
            return
        if arguments.folder is None:
            raise DesignError(f"the {arguments.what} post-script needs a run folder, or $SIGNOFF_DIR")
        if arguments.vdd is None:
            raise DesignError(f"the {arguments.what} post-script needs --vdd, or $SIGNOFF_VDD")
        extra = []
        if arguments.what == "iq":
            extra = [turn_on_level(design.read(arguments.design), arguments.design)]
        print("\n".join(reports[arguments.what](arguments.folder, supply(arguments.vdd), *extra)))

    return command(work)


if __name__ == "__main__":
    sys.exit(main())
