"""Readers and tone measurements for the transient benches."""

import argparse
import math
import numbers
import os
import sys
from pathlib import Path

import numpy as np

from jerboa import DesignError, command, design
from jerboa.devices import read_columns, read_printed

# Span and steps must agree to this share of one sample step.
GRID_TOLERANCE = 1e-3


def read_record(path, vectors, where):
    """Time and the named vectors of a wrdata file written with one scale column.

    The deck writes time as its first vector, so the file holds it twice and the
    reader checks it like any other column.
    """
    columns = read_columns(path, ["time", *vectors], where)
    return columns.pop("time"), columns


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


def path_parameters(sizes):
    """The .param lines of the path bench for a loaded design."""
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
        "current": tia["current"] * 1e-6,
        "nfet_width": tia["nfet_width"],
        "nfet_length": tia["nfet_length"],
        "nfet_fingers": tia["nfet_fingers"],
        "pfet_width": tia["pfet_width"],
        "pfet_length": tia["pfet_length"],
        "pfet_fingers": tia["pfet_fingers"],
        "vboost": VBOOST,
        **{f"code{bit}": (tia["default_code"] >> bit) & 1 for bit in range(3)},
        **path_timing(),
    }
    lines = [f"* path bench parameters from {Path(where).name}, written by jerboa.benches"]
    lines += [f".param {name}={value!r}" if isinstance(value, int) else f".param {name}={value:.15g}"
              for name, value in values.items()]
    return "\n".join(lines) + "\n"


def write_path_parameters(design_path, out):
    out = Path(out)
    text = path_parameters(design.load(design_path))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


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


def path_figures(time, columns, vdd):
    """The path bench's figures from a record of whole IF periods."""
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
        "tia_power_uw": -vdd * mean(time, columns[SUPPLY]) * 1e6,
        "vcm_v": mean(time, sum(columns[name] for name in BASEBAND) / len(BASEBAND)),
    }


def path_report(folder, vdd):
    """The lines that the path bench's post-script prints, from the record in folder."""
    where = f"the path bench in {folder}"
    time, columns = read_record(Path(folder) / PATH_RECORD, PATH_VECTORS, where)
    figures = path_figures(time, columns, vdd)
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


# the preview of the composed front end, benches/rx_preview.spice

PREVIEW_BASEBAND = [f"v(xrx.bb{phase})" for phase in range(4)]
PREVIEW_SUPPLY = "i(vrx)"
PREVIEW_CLOCKS = ["i(vclkp)", "i(vclkn)"]
PREVIEW_LEVELS = {"vboost_v": "v(xrx.vboost)", "vb_v": "v(xrx.vb)"}
PREVIEW_VECTORS = [*PORT, *PREVIEW_BASEBAND, *(name for pair in OUTPUTS.values() for name in pair), PREVIEW_SUPPLY,
                   *PREVIEW_CLOCKS, *PREVIEW_LEVELS.values()]


def preview_report(folder, vdd):
    """The path bench's figures of the composed front end, with its whole power and its bias levels.

    The power counts each clock input as VDD times the current its source delivers (design review,
    finding 11).
    """
    where = f"the rx preview in {folder}"
    time, columns = read_record(Path(folder) / PATH_RECORD, PREVIEW_VECTORS, where)
    renamed = {**columns, **dict(zip(BASEBAND, (columns[name] for name in PREVIEW_BASEBAND))),
               SUPPLY: columns[PREVIEW_SUPPLY]}
    figures = path_figures(time, renamed, vdd)
    del figures["tia_power_uw"]
    delivered = sum(mean(time, np.maximum(-columns[name], 0.0)) for name in PREVIEW_CLOCKS)
    figures["power_uw"] = vdd * (mean(time, -columns[PREVIEW_SUPPLY]) + delivered) * 1e6
    figures.update({name: mean(time, columns[vector]) for name, vector in PREVIEW_LEVELS.items()})
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


# the lo bench, benches/lo.spice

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
LO_SUPPLY = "i(vlo)"
CLOCK_SOURCES = ["i(vclkp)", "i(vclkn)"]
LO_VECTORS = [*LO_OUTPUTS, *LO_GATES, LO_SUPPLY, *CLOCK_SOURCES]


def lo_timing(settling=LO_SETTLING, periods=LO_PERIODS):
    """The lo bench's record: whole LO periods."""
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
    """The .param lines of the lo bench for a loaded design and its baseband level."""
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
    lines = [f"* lo bench parameters from {Path(where).name}, written by jerboa.benches"]
    lines += [f".param {name}={value:.15g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def write_lo_parameters(design_path, out):
    out = Path(out)
    sizes = design.load(design_path)
    text = lo_parameters(sizes, baseband_level(design.read(design_path), design_path))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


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


def lo_figures(time, columns, vdd):
    """The lo bench's figures from a record of LO_PERIODS whole LO periods.

    Every phase must cross VDD/2 once each way in every period, at the LO period and
    with a duty inside DUTY_RANGE, and the phases must rise in turn; else no figure stands.
    """
    period = 1 / LO
    span = time[-1] - time[0]
    if abs(span * LO - LO_PERIODS) > 1e-6 * LO_PERIODS:
        raise DesignError(f"the lo record spans {span * LO:.4f} LO periods, not {LO_PERIODS}")
    rises, falls = [], []
    for phase, name in enumerate(LO_OUTPUTS):
        rising, falling = crossings(time, columns[name], vdd / 2)
        if rising.size != LO_PERIODS or falling.size != LO_PERIODS:
            raise DesignError(f"lo{phase} crosses VDD/2 rising {rising.size} and falling {falling.size} times "
                              f"in {LO_PERIODS} LO periods, not once each per period")
        for edge, instants in (("rising", rising), ("falling", falling)):
            intervals = np.diff(instants)
            worst = intervals[np.argmax(np.abs(intervals - period))]
            if abs(worst - period) > PERIOD_TOLERANCE * period:
                raise DesignError(f"lo{phase} has a period of {worst * 1e12:.1f} ps between {edge} edges, "
                                  f"not {period * 1e12:.1f} ps within {PERIOD_TOLERANCE:.1%}")
        rises.append(rising)
        falls.append(falling)

    # the rising edges take the phases in turn
    order = np.concatenate([np.full(LO_PERIODS, phase) for phase in range(PHASES)])
    order = order[np.argsort(np.concatenate(rises), kind="stable")]
    wrong = np.flatnonzero(np.diff(order) % PHASES != 1)
    if wrong.size:
        raise DesignError(f"lo{order[wrong[0] + 1]} rises after lo{order[wrong[0]]}; "
                          "the phases must rise in the order lo0, lo1, lo2, lo3")

    duties, gaps = [], []
    for phase in range(PHASES):
        rising, falling = rises[phase], falls[phase]
        # each rise with the fall that ends its pulse, where that lies in the record
        ends = np.searchsorted(falling, rising, side="right")
        whole = ends < falling.size
        starts, stops = rising[whole], falling[ends[whole]]
        duty = (stops - starts) / period
        outside = duty[(duty < DUTY_RANGE[0]) | (duty > DUTY_RANGE[1])]
        if outside.size:
            raise DesignError(f"lo{phase} has a duty of {outside[0]:.1%}, outside {DUTY_RANGE[0]:.0%} "
                              f"to {DUTY_RANGE[1]:.0%}")
        duties.append(float(np.mean(duty)))
        following = rises[(phase + 1) % PHASES]
        nexts = np.searchsorted(following, starts, side="right")
        paired = nexts < following.size
        gaps.extend(following[nexts[paired]] - stops[paired])
    if not gaps:
        raise DesignError("the lo record holds no pulse followed by the next phase's rise")

    lags = [phase_lag(phasor(time, columns[name], LO)) for name in LO_OUTPUTS]
    errors = [wrapped(lags[(phase + 1) % PHASES] - lags[phase] - 360 / PHASES) for phase in range(PHASES)]
    delivered = [np.maximum(-columns[name], 0.0) for name in CLOCK_SOURCES]
    power = vdd * (mean(time, -columns[LO_SUPPLY]) + sum(mean(time, current) for current in delivered))
    return {
        "gap_ps": min(gaps) * 1e12,
        **{f"duty_pct_{phase}": 100 * duty for phase, duty in enumerate(duties)},
        "lo_phase_error_deg": max(errors, key=abs),
        "power_uw": power * 1e6,
    }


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


def lo_report(folder, vdd):
    """The lines that the lo bench's post-script prints, from the record in folder."""
    where = f"the lo bench in {folder}"
    time, columns = read_record(Path(folder) / LO_RECORD, LO_VECTORS, where)
    figures = lo_figures(time, columns, vdd)
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def iq_error(time, columns, names=LO_OUTPUTS):
    """I/Q phase error in degrees from the fundamentals of phase 0 - phase 2 and phase 1 - phase 3."""
    in_phase = phasor(time, columns[names[0]] - columns[names[2]], LO)
    quadrature = phasor(time, columns[names[1]] - columns[names[3]], LO)
    return wrapped(phase_lag(quadrature) - phase_lag(in_phase) - 90)


def drive_error(time, columns, turn_on):
    """I/Q phase error in degrees from the fundamentals of each gate's drive above the switch's turn-on level."""
    drives = {}
    for name in LO_GATES:
        drives[name] = np.maximum(columns[name] - turn_on, 0.0)
        if not np.any(drives[name] > 0):
            raise DesignError(f"{name} never rises above the switches' turn-on level of {turn_on:.4g} V")
    return iq_error(time, drives, LO_GATES)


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
    records = sorted(Path(folder).glob("spec/lo/*_sample_*/" + LO_RECORD))
    if len(records) < 2:
        raise DesignError(f"{folder} holds {len(records)} mismatch samples of the lo bench, not two or more")
    errors, lo_errors, gaps = [], [], []
    for record in records:
        where = f"the lo bench sample in {record.parent}"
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
BIAS_SUPPLY = "i(vbias)"
# the replica of a TIA half on vbp, on a supply of its own
BIAS_LOAD = "i(vtia)"
BIAS_REFERENCE = "@m.xbias.xnreference.msky130_fd_pr__nfet_01v8_lvt[id]"
# the pump phases' current into the bias cell, and the regulator's shunt from VBOOST into VDD
BIAS_PUMPS = ("i(vpumpp)", "i(vpumpn)")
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
    lines = [f"* bias bench parameters from {Path(where).name}, written by jerboa.benches"]
    lines += [f".param {name}={value:.15g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def write_bias_parameters(design_path, out):
    out = Path(out)
    text = bias_parameters(design.load(design_path), baseband_level(design.read(design_path), design_path))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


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
    # The cell's supply is net of the shunt's return into VDD. The pump inverters draw from the LO's
    # supply what they deliver into the flying capacitors, and nothing back.
    pump = vdd * sum(mean(time[window], np.maximum(columns[name][window], 0.0)) for name in BIAS_PUMPS)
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
        "power_uw": (vdd * mean(time[window], -columns[BIAS_SUPPLY][window]) + pump) * 1e6,
    }


def bias_report(folder, vdd):
    """The lines that the bias bench's post-script prints, from the record in folder."""
    where = f"the bias bench in {folder}"
    time, columns = read_record(Path(folder) / BIAS_RECORD, BIAS_VECTORS, where)
    figures = bias_figures(time, columns, vdd)
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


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
    for name, bench in (("parameters", "path"), ("lo-parameters", "lo"), ("bias-parameters", "bias")):
        writer = commands.add_parser(name, help=f"write the {bench} bench's .param file for a design")
        writer.add_argument("design")
        writer.add_argument("out")
    for bench in ("path", "lo", "bias", "preview"):
        post = commands.add_parser(bench, help=f"print the {bench} bench's figures from a run's folder")
        post.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
        post.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    mismatch = commands.add_parser("iq", help="print the I/Q error over the mismatch samples of a signoff sim run")
    mismatch.add_argument("folder")
    mismatch.add_argument("--design", required=True, help="the design file that gives the switches' turn-on level")
    arguments = parser.parse_args(argv)
    writers = {"parameters": write_path_parameters, "lo-parameters": write_lo_parameters,
               "bias-parameters": write_bias_parameters}
    reports = {"path": path_report, "lo": lo_report, "bias": bias_report, "preview": preview_report}

    def work():
        if arguments.what == "iq":
            turn_on = turn_on_level(design.read(arguments.design), arguments.design)
            summary = mismatch_summary(arguments.folder, turn_on)
            print("\n".join(f"{name} = {value:.6g}" for name, value in summary.items()))
            return
        if arguments.what in writers:
            print(f"wrote {writers[arguments.what](arguments.design, arguments.out)}")
            return
        if arguments.folder is None:
            raise DesignError(f"the {arguments.what} post-script needs a run folder, or $SIGNOFF_DIR")
        if arguments.vdd is None:
            raise DesignError(f"the {arguments.what} post-script needs --vdd, or $SIGNOFF_VDD")
        print("\n".join(reports[arguments.what](arguments.folder, supply(arguments.vdd))))

    return command(work)


if __name__ == "__main__":
    sys.exit(main())
