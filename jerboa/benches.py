"""Readers and tone measurements for the transient benches."""

import numbers

import numpy as np

from jerboa import DesignError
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
