"""The LO power and mismatch study of doc/lo.rst: each candidate in a copy of the project."""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def candidates(path):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        mismatch = words[-1] == "mc"
        changes = dict(word.split("=", 1) for word in (words[1:-1] if mismatch else words[1:]))
        yield words[0], changes, mismatch


def with_lo(text, changes):
    """The specification with some [lo] values changed; every other table stays as it is."""
    head, separator, rest = text.partition("\n[lo]\n")
    if not separator:
        raise SystemExit("the specification has no [lo] table")
    for key, value in changes.items():
        rest, count = re.subn(rf"^{re.escape(key)} = [^ \n]+", f"{key} = {value}", rest, flags=re.M)
        if count != 1:
            raise SystemExit(f"[lo] {key} is not in the specification")
    return head + separator + rest


def run(name, changes, mismatch, out):
    copy = out / name
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git"))
    (copy / "build").mkdir()
    for kept in ("venv", "tables"):
        (copy / "build" / kept).symlink_to(ROOT / "build" / kept)
    spec = copy / "specs" / "jerboa_rx.toml"
    spec.write_text(with_lo(spec.read_text(), changes))
    subprocess.run(["make", "-s", "size", "views"], cwd=copy, check=True, capture_output=True)
    corners = subprocess.run(["make", "-s", "lo-corners"], cwd=copy, capture_output=True, text=True)
    found = {"name": name, "changes": changes, "corners_pass": corners.returncode == 0, "corners": {}}
    for path in sorted((copy / "build" / "lo").glob("*.txt")):
        found["corners"][path.stem] = dict(line.split(" = ") for line in path.read_text().splitlines())
    # lo-corners passes on any gap its post prints, so an overlap is caught here
    if found["corners_pass"]:
        gaps = [float(figures["lo.gap_ps"]) for figures in found["corners"].values()]
        found["least_gap_ps"] = min(gaps)
        found["corners_pass"] = found["least_gap_ps"] >= 0
    found["lo_timing_scale"] = json.loads((copy / "build" / "design" / "jerboa_rx.json").read_text())[
        "predicted"]["tt"].get("lo_timing_scale")
    if mismatch and found["corners_pass"]:
        folder = copy / "build" / "signoff" / "lo_mismatch"
        subprocess.run(["signoff", "sim", "signoff/jerboa_rx.toml", "lo", "--schematic", "--corner", "tt",
                        "--samples", "30", "-j", "8", "--out", str(folder)], cwd=copy, capture_output=True)
        summary = subprocess.run([str(ROOT / "build" / "venv" / "bin" / "python"), "-m", "jerboa.benches", "iq",
                                  str(folder), "--design", "build/design/jerboa_rx.json"], cwd=copy, capture_output=True, text=True,
                                 env={"PYTHONPATH": str(copy), "PATH": "/usr/bin:/bin"})
        found["mismatch"] = summary.stdout.strip() or summary.stderr.strip()
    return found


def main(listing, out):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "summary.jsonl", "w") as summary:
        for name, changes, mismatch in candidates(listing):
            found = run(name, changes, mismatch, out)
            print(json.dumps(found), file=summary, flush=True)
            print(name, "passes every corner" if found["corners_pass"] else "fails a corner",
                  f"least gap {found.get('least_gap_ps', 'none')} ps,",
                  found.get("mismatch", "").replace("\n", ", "))


if __name__ == "__main__":
    main(*sys.argv[1:])
