import math
from pathlib import Path

import numpy as np
import pytest

from jerboa import DesignError
from jerboa.benches import GRID_TOLERANCE, phasor, read_record

CASES = Path(__file__).parent / "cases"
VECTORS = ["v(port)", "i(vsense)"]

TONE = 434e6
STEP = 1 / (433e6 * 32)
SAMPLES = 433 * 32


def grid(span=SAMPLES * STEP, start=2.3e-7):
    return start + np.linspace(0, span, SAMPLES + 1)


def tone(time, amplitude, frequency=TONE):
    return abs(amplitude) * np.cos(2 * np.pi * frequency * time + np.angle(amplitude))


# the tone's complex amplitude

def test_pure_tone_is_recovered():
    time = grid()
    amplitude = 0.7 * np.exp(1j * math.radians(40))
    assert phasor(time, tone(time, amplitude), TONE) == pytest.approx(amplitude, abs=1e-12)


def test_two_tones_are_separated():
    time = grid()
    first, second = 0.3 - 0.2j, 0.05 + 0.4j
    record = tone(time, first) + tone(time, second, 1e6) + 0.1
    assert phasor(time, record, TONE) == pytest.approx(first, abs=1e-12)
    assert phasor(time, record, 1e6) == pytest.approx(second, abs=1e-12)


def test_half_period_fails():
    frequency = 10.5 / (SAMPLES * STEP)
    time = grid()
    with pytest.raises(DesignError, match="spans 10.500000 periods"):
        phasor(time, tone(time, 1.0, frequency), frequency)


@pytest.mark.parametrize("share, whole", [(0.5, True), (2.0, False)])
def test_span_tolerance(share, whole):
    time = grid(SAMPLES * STEP + share * GRID_TOLERANCE * STEP)
    record = tone(time, 1.0)
    if whole:
        assert abs(phasor(time, record, TONE)) == pytest.approx(1.0, abs=1e-4)
    else:
        with pytest.raises(DesignError, match="not a whole number"):
            phasor(time, record, TONE)


@pytest.mark.parametrize("share, uniform", [(0.5, True), (2.0, False)])
def test_uneven_time_axis(share, uniform):
    time = grid()
    time[1000] += share * GRID_TOLERANCE * STEP
    record = tone(time, 1.0)
    if uniform:
        assert abs(phasor(time, record, TONE)) == pytest.approx(1.0, abs=1e-4)
    else:
        with pytest.raises(DesignError, match="not uniform"):
            phasor(time, record, TONE)


def test_raw_transient_steps_fail():
    time = np.sort(np.concatenate([grid(), [2.3e-7 + 0.3 * STEP]]))
    with pytest.raises(DesignError, match="not uniform"):
        phasor(time, tone(time, 1.0), TONE)


def test_tone_above_half_the_sample_rate_fails():
    time = grid()
    frequency = 433e6 * 16
    with pytest.raises(DesignError, match="cannot resolve"):
        phasor(time, tone(time, 1.0, frequency), frequency)


def test_unequal_lengths_fail():
    time = grid()
    with pytest.raises(DesignError, match="one value per time point"):
        phasor(time, tone(time, 1.0)[:-1], TONE)


def test_nan_in_record_fails():
    time = grid()
    record = tone(time, 1.0)
    record[5] = np.nan
    with pytest.raises(DesignError, match="not finite"):
        phasor(time, record, TONE)


# wrdata records

def test_record_is_read_by_name():
    time, columns = read_record(CASES / "model_mixer_record.txt", VECTORS, "a test")
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert sorted(columns) == sorted(VECTORS)
    assert list(columns["i(vsense)"]) == [0.0, 1e-3, 0.5e-3]


@pytest.mark.parametrize(
    "case, message",
    [
        ("model_mixer_record_garbled.txt", "cannot be read"),
        ("model_mixer_record_short_line.txt", "cannot be read"),
        ("model_mixer_record_nan.txt", "not finite"),
        ("model_mixer_record_missing_vector.txt", "does not hold the expected vectors"),
    ],
)
def test_bad_record_fails(case, message):
    with pytest.raises(DesignError, match=message):
        read_record(CASES / case, VECTORS, "a test")


def test_missing_record_fails(tmp_path):
    with pytest.raises(DesignError, match="ngspice wrote no absent.txt"):
        read_record(tmp_path / "absent.txt", VECTORS, "a test")
