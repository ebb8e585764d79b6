"""Design files: the sizes that the netlist writer and the layout generator share."""

import argparse
import json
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

# um, pF, uA; the feedback resistor of a half is rf_min_units + code rf_step_units units
TIA_KEYS = {
    "current": float,
    "nfet_width": float,
    "nfet_length": float,
    "nfet_fingers": int,
    "pfet_width": float,
    "pfet_length": float,
    "pfet_fingers": int,
    "cp": float,
    "rbias_width": float,
    "rbias_length": float,
    "rf_width": float,
    "rf_unit_length": float,
    "rf_min_units": int,
    "rf_step_units": int,
    "default_code": int,
    "switch_width": float,
    "switch_length": float,
    "switch_fingers": int,
    "shifter_nfet_width": float,
    "shifter_nfet_length": float,
    "shifter_pfet_width": float,
    "shifter_pfet_length": float,
}
CODES = 8
# um, pF and V; every stage is an inverter, a C2MOS latch or a NAND of lvt devices at nfet_length
# and pfet_length
LO_STAGES = ("clock", "latch", "follower", "data_i", "data_q", "nand_clock", "nand_data", "driver", "pump_input", "pump")
LO_KEYS = {
    "nfet_length": float,
    "pfet_length": float,
    **{f"{stage}_{kind}_width": float for stage in LO_STAGES for kind in ("nfet", "pfet")},
    "cc": float,
    "rb_width": float,
    "rb_length": float,
    "vb": float,
}

# parts on the board in front of the rf pin: Lin in nH with its quality factor, the DC block in pF
BOARD_KEYS = {"lin": float, "lin_q": float, "dc_block": float}

# um and counts. The reference core is a copy of a TIA half at core_share of its widths; its wide
# nfet is core_ratio unit nfets, and Vb sits divider_below of divider_below + divider_above
# resistor units from the replica level towards VDD.
BIAS_KEYS = {
    "core_share": float,
    "core_ratio": int,
    "reference_width": float,
    "reference_length": float,
    "replica_pfet_width": float,
    "replica_pfet_fingers": int,
    "replica_nfet_width": float,
    "divider_unit_length": float,
    "divider_below": int,
    "divider_above": int,
    "decoupling_side": float,
    "flying_side": float,
    "charge_width": float,
    "output_width": float,
    "reservoir_side": float,
    "sense_unit_length": float,
    "sense_below": int,
    "sense_above": int,
    "pair_width": float,
    "tail_width": float,
    "mirror_width": float,
    "shunt_fingers": int,
}

# switch gate levels in V over the baseband level, until the LO sizer owns them
DRIVE_KEYS = {"gate_high": float, "gate_low": float}
# tables that a design file may hold besides the sizes
RECORDS = ("sizer", "predicted")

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


def read(path):
    """The tables of a design file, TOML written by hand or JSON written by the sizer."""
    path = Path(path)
    if path.suffix != ".json":
        return read_toml(path, "design")
    if not path.is_file():
        raise DesignError(f"design file {path} does not exist")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"design file {path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise DesignError(f"design file {path} holds no tables")
    return data


def section(path, data, name, keys, optional=False):
    if name not in data:
        if optional:
            return None
        raise DesignError(f"design file {path} has no [{name}] table")
    table = data[name]
    if not isinstance(table, dict):
        raise DesignError(f"design file {path}: [{name}] is not a table")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise DesignError(f"design file {path}: unknown key(s) in [{name}]: {', '.join(unknown)}")
    sizes = {}
    for key, kind in keys.items():
        if key not in table:
            raise DesignError(f"design file {path}: [{name}] {key} is missing")
        sizes[key] = number(name, key, table[key], kind)
    return sizes


def positive(path, name, sizes, allowed=()):
    """Every size of a table above zero, but for the keys allowed to be zero."""
    for key, value in sizes.items():
        if value <= 0 and key not in allowed:
            raise DesignError(f"design file {path}: [{name}] {key} must be positive, not {value}")
    return sizes


def load(path):
    """Reads and checks a design file; every size is present, numeric and in range."""
    path = Path(path)
    data = read(path)
    unknown = sorted(set(data) - {"mixer", "tia", "board", "drive", "lo", "bias", *RECORDS})
    if unknown:
        raise DesignError(f"design file {path}: unknown table(s) {', '.join(unknown)}")
    sizes = positive(path, "mixer", section(path, data, "mixer", MIXER_KEYS), ("cin_parasitic",))
    if sizes["cin_units"] != RF_UNITS:
        raise DesignError(
            f"design file {path}: [mixer] cin_units must be {RF_UNITS}, one rf capacitor unit in each arm "
            f"of the mixer, not {sizes['cin_units']}"
        )
    if not 0 <= sizes["cin_parasitic"] < sizes["cin"]:
        raise DesignError(f"design file {path}: [mixer] cin_parasitic must lie between 0 and cin")
    design = {"mixer": sizes, "source": str(path)}
    tia = section(path, data, "tia", TIA_KEYS, optional=True)
    if tia is not None:
        positive(path, "tia", tia, ("default_code",))
        if not 0 <= tia["default_code"] < CODES:
            raise DesignError(f"design file {path}: [tia] default_code must lie from 0 to {CODES - 1}")
        design["tia"] = tia
    board = section(path, data, "board", BOARD_KEYS, optional=True)
    if board is not None:
        design["board"] = positive(path, "board", board)
    lo = section(path, data, "lo", LO_KEYS, optional=True)
    if lo is not None:
        positive(path, "lo", lo)
        design["lo"] = lo
    bias = section(path, data, "bias", BIAS_KEYS, optional=True)
    if bias is not None:
        positive(path, "bias", bias)
        if not 0 < bias["core_share"] <= 1:
            raise DesignError(f"design file {path}: [bias] core_share must lie above 0 and at most 1")
        design["bias"] = bias
    drive = section(path, data, "drive", DRIVE_KEYS, optional=True)
    if drive is not None:
        if not drive["gate_low"] < drive["gate_high"]:
            raise DesignError(f"design file {path}: [drive] gate_low must lie below gate_high")
        design["drive"] = drive
    return design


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
