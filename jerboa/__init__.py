"""jerboa-sizer: sizing, drawing and sign-off of mixer-first receivers on SKY130."""

import sys
import tomllib
from pathlib import Path

__version__ = "0.1.0"


class DesignError(Exception):
    """A design file or a size that cannot be built."""


def read_toml(path, kind):
    """The contents of a TOML file, or a DesignError that names the kind of file."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{kind} file {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{kind} file {path} is not valid TOML: {error}") from None


def command(work):
    """Exit status of a command line's work: a DesignError becomes one line on stderr and 2."""
    try:
        work()
    except DesignError as error:
        print(f"jerboa: error: {error}", file=sys.stderr)
        return 2
    return 0
