"""Design files: the sizes that the netlist writer and the layout generator share."""

import math
from pathlib import Path

from jerboa import DesignError, read_toml

MIXER_KEYS = {
    "switch_width": float,
    "switch_length": float,
    "switch_fingers": int,
    "cbb": float,
    "cin": float,
    "cin_parasitic": float,
    "cin_units": int,
}

# the mixer layout keeps the rf node symmetric with one unit per arm
RF_UNITS = 4


def number(section, key, value, kind):
    where = f"[{section}] {key}"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where} must be a number, not {value!r}")
    if kind is int and not isinstance(value, int):
        raise DesignError(f"{where} must be a whole number, not {value!r}")
    if not math.isfinite(value):
        raise DesignError(f"{where} must be finite, not {value!r}")
    return kind(value)


def load(path):
    """Reads and checks a design file; every size is present, numeric and in range."""
    path = Path(path)
    data = read_toml(path, "design")
    if "mixer" not in data or not isinstance(data["mixer"], dict):
        raise DesignError(f"design file {path} has no [mixer] table")
    mixer = data["mixer"]
    unknown = sorted(set(mixer) - set(MIXER_KEYS))
    if unknown:
        raise DesignError(f"design file {path}: unknown key(s) in [mixer]: {', '.join(unknown)}")
    sizes = {}
    for key, kind in MIXER_KEYS.items():
        if key not in mixer:
            raise DesignError(f"design file {path}: [mixer] {key} is missing")
        sizes[key] = number("mixer", key, mixer[key], kind)
        if sizes[key] <= 0 and key != "cin_parasitic":
            raise DesignError(f"design file {path}: [mixer] {key} must be positive, not {sizes[key]}")
    if sizes["cin_units"] != RF_UNITS:
        raise DesignError(
            f"design file {path}: [mixer] cin_units must be {RF_UNITS}, one rf capacitor unit in each arm "
            f"of the mixer, not {sizes['cin_units']}"
        )
    if not 0 <= sizes["cin_parasitic"] < sizes["cin"]:
        raise DesignError(f"design file {path}: [mixer] cin_parasitic must lie between 0 and cin")
    return {"mixer": sizes, "source": str(path)}
