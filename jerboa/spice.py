"""Batch ngspice runs in a folder of their own."""

import re
import shutil
import subprocess
from pathlib import Path

from jerboa import DesignError

# The kit's own start-up file asks for HSPICE compatibility, under which W is the
# total width of a multi-finger device. signoff's benches run with the same setting.
INIT = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa")

# a guard against a hung ngspice, not a limit on the work
TIMEOUT = 600


def version():
    ngspice = executable()
    finished = subprocess.run([ngspice, "--version"], capture_output=True, text=True, timeout=60)
    match = re.search(r"ngspice-\S+", finished.stdout)
    if finished.returncode != 0 or not match:
        raise DesignError(f"cannot read the version of {ngspice}")
    return match.group(0)


def executable():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise DesignError("ngspice is not on PATH")
    return ngspice


def run(deck, folder, where, timeout=TIMEOUT, allowed=()):
    """Runs deck in folder with our start-up file and returns what ngspice printed.

    Anything on the error stream, a line naming an error, a non-zero exit or a time-out fails.
    allowed holds patterns of error-stream lines that a caller expects, such as a kit's own warning.
    """
    ngspice = executable()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    (folder / "deck.cir").write_text(deck)
    try:
        finished = subprocess.run([ngspice, "-b", "deck.cir"], cwd=folder, capture_output=True,
                                  text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise DesignError(f"ngspice did not finish {where} within {timeout} s") from None
    (folder / "ngspice.out").write_text(finished.stdout + finished.stderr)
    # ngspice warns on its error stream of netlist lines that it drops
    complaints = [line.strip() for line in finished.stderr.splitlines()
                  if line.strip() and not any(re.search(pattern, line) for pattern in allowed)]
    if complaints:
        raise DesignError(f"ngspice complained about {where}: {' / '.join(complaints[:3])}")
    for line in finished.stdout.splitlines():
        if re.search(r"\berror\b|simulation\(s\) aborted|timestep too small", line, re.I):
            raise DesignError(f"ngspice reported an error on {where}: {line.strip()}")
    if finished.returncode != 0:
        raise DesignError(f"ngspice exited with {finished.returncode} on {where}")
    return finished.stdout
