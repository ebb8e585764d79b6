from pathlib import Path

import pytest

from jerboa import DesignError, design
from jerboa.build import build, main
from jerboa.pdk import Kit

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FIRST = ROOT / "specs" / "first_sizing.toml"


def leftovers(out):
    return sorted(str(path.relative_to(out)) for path in out.rglob("*") if path.is_file())


def test_first_sizing_loads():
    sizes = design.load(FIRST)["mixer"]
    assert sizes["switch_width"] == 40.0 and sizes["switch_fingers"] == 8
    assert sizes["cbb"] == 15.0 and sizes["cin"] == 3.0


def test_build_writes_both_views(tmp_path):
    written = build(FIRST, tmp_path)
    assert sorted(str(path.relative_to(tmp_path)) for path in written) == [
        "gds/jerboa_mixer.gds",
        "netlist/jerboa_mixer.spice",
    ]
    assert leftovers(tmp_path) == ["gds/jerboa_mixer.gds", "netlist/jerboa_mixer.spice"]


@pytest.mark.parametrize(
    "case, message",
    [
        ("design_negative_width.toml", "switch_width must be positive"),
        ("design_string_width.toml", "switch_width must be a number"),
        ("design_nan_cbb.toml", "cbb must be finite"),
        ("design_missing_key.toml", "cin_units is missing"),
        ("design_fractional_fingers.toml", "switch_fingers must be a whole number"),
        ("design_garbled.toml", "not valid TOML"),
    ],
)
def test_bad_design_leaves_nothing(tmp_path, case, message):
    with pytest.raises(DesignError, match=message):
        build(CASES / case, tmp_path)
    assert leftovers(tmp_path) == []


def test_missing_design_file(tmp_path):
    with pytest.raises(DesignError, match="does not exist"):
        build(tmp_path / "absent.toml", tmp_path / "out")
    assert not (tmp_path / "out").exists() or leftovers(tmp_path / "out") == []


def test_unknown_kit(tmp_path):
    with pytest.raises(DesignError, match="kit 'nokit' is not supported"):
        build(FIRST, tmp_path, kit_name="nokit")
    assert leftovers(tmp_path) == []


def test_kit_missing_under_root(tmp_path):
    with pytest.raises(DesignError, match="is not installed"):
        Kit("sky130A", root=tmp_path)


def test_failure_keeps_earlier_views(tmp_path):
    build(FIRST, tmp_path)
    before = {path: path.read_bytes() for path in tmp_path.rglob("*") if path.is_file()}
    with pytest.raises(DesignError):
        build(CASES / "design_negative_width.toml", tmp_path)
    after = {path: path.read_bytes() for path in tmp_path.rglob("*") if path.is_file()}
    assert after == before


def test_command_reports_error(tmp_path, capsys):
    status = main(["--design", str(CASES / "design_string_width.toml"), "--out", str(tmp_path)])
    assert status == 2
    assert "switch_width must be a number" in capsys.readouterr().err
    assert leftovers(tmp_path) == []


def test_finger_width_limit(tmp_path):
    text = FIRST.read_text()
    # 8 fingers of 1.04 um is the narrowest drawable, 1.035 um is just past it
    good = tmp_path / "good.toml"
    good.write_text(text.replace("switch_width = 40.0", "switch_width = 8.32"))
    build(good, tmp_path / "good")
    for width, message in (("8.28", "under 1.04 um"), ("3.32", "under 0.42 um, which the kit does not model")):
        bad = tmp_path / "bad.toml"
        bad.write_text(text.replace("switch_width = 40.0", f"switch_width = {width}"))
        with pytest.raises(DesignError, match=message):
            build(bad, tmp_path / "bad")
        assert leftovers(tmp_path / "bad") == []


def test_length_limit(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text(FIRST.read_text().replace("switch_length = 0.15", "switch_length = 0.145"))
    with pytest.raises(DesignError, match="under the kit's minimum"):
        build(bad, tmp_path / "out")
