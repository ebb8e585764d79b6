"""Readers and tone measurements for the transient benches."""

import argparse
import math
import numbers
import os
import sys
from pathlib import Path

import numpy as np

from jerboa import DesignError, command, design
from jerboa.devices import read_columns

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


def path_timing(settling=SETTLING, periods=1):
    """Step, start and stop of the transient; samples fall half a step off the switching instants."""
    period = 1 / LO
    step = period / STEPS
    start = settling * period + step / 2
    return {"step": step, "start": start, "stop": start + periods * IF_PERIODS * period}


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
    parameters = commands.add_parser("parameters", help="write the path bench's .param file for a design")
    parameters.add_argument("design")
    parameters.add_argument("out")
    post = commands.add_parser("path", help="print the path bench's figures from a run's folder")
    post.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    post.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)

    def work():
        if arguments.what == "parameters":
            print(f"wrote {write_path_parameters(arguments.design, arguments.out)}")
            return
        if arguments.folder is None:
            raise DesignError("the path post-script needs a run folder, or $SIGNOFF_DIR")
        if arguments.vdd is None:
            raise DesignError("the path post-script needs --vdd, or $SIGNOFF_VDD")
        print("\n".join(path_report(arguments.folder, supply(arguments.vdd))))

    return command(work)


if __name__ == "__main__":
    sys.exit(main())
