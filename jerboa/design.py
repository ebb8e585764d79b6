"""Design files: the sizes that the netlist writer and the layout generator share."""

import argparse
import math
import re
from pathlib import Path

from jerboa import DesignError, command, read_toml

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


def resize(path, changes, out):
    """Writes a copy of a design file at out with some [mixer] sizes changed, and reads it back.

    The copy keeps the file's comments and every other line as they are.
    """
    path, out = Path(path), Path(out)
    read_toml(path, "design")
    text = path.read_text()
    section = re.search(r"^\[mixer\][^\n]*\n(.*?)(?=^\[|\Z)", text, re.M | re.S)
    if not section:
        raise DesignError(f"design file {path} has no [mixer] table")
    body = section.group(1)
    for key, value in changes.items():
        if key not in MIXER_KEYS:
            raise DesignError(f"a design has no size {key!r}; [mixer] holds {', '.join(MIXER_KEYS)}")
        value = number("mixer", key, value, MIXER_KEYS[key])
        body, count = re.subn(rf"^(\s*{key}\s*=\s*)[^#\n]*?(\s*(?:#.*)?)$", rf"\g<1>{value!r}\g<2>", body,
                              flags=re.M)
        if count != 1:
            raise DesignError(f"design file {path} holds {count} lines of [mixer] {key}, not one")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text[:section.start(1)] + body + text[section.end(1):])
    return load(out)


def size_value(text):
    """key=value of the command line, the value read as a number."""
    key, separator, value = text.partition("=")
    if not separator or key not in MIXER_KEYS:
        raise DesignError(f"a size is written key=value with a key of [mixer], not {text!r}")
    try:
        return key, MIXER_KEYS[key](value)
    except ValueError:
        kind = "a whole number" if MIXER_KEYS[key] is int else "a number"
        raise DesignError(f"{key} must be {kind}, not {value!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jerboa.design")
    commands = parser.add_subparsers(dest="what", required=True)
    resizing = commands.add_parser("resize", help="write a copy of a design file with other sizes")
    resizing.add_argument("design")
    resizing.add_argument("out")
    resizing.add_argument("sizes", nargs="+", metavar="key=value")
    arguments = parser.parse_args(argv)

    def work():
        resize(arguments.design, dict(size_value(text) for text in arguments.sizes), arguments.out)

    return command(work)


if __name__ == "__main__":
    raise SystemExit(main())
