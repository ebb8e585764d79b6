from pathlib import Path

import pytest

from jerboa import DesignError, design
from jerboa.build import build, main
from jerboa.pdk import Kit

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FIRST = ROOT / "tests" / "cases" / "first_sizing.toml"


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
    # 8 fingers of 1.04 um is the narrowest drawable, 1.035 um is just past it
    good = tmp_path / "good.toml"
    design.resize(FIRST, {"switch_width": 8.32}, good)
    build(good, tmp_path / "good")
    for width, message in ((8.28, "under 1.04 um"), (3.32, "under 0.42 um, which the kit does not model")):
        bad = tmp_path / "bad.toml"
        design.resize(FIRST, {"switch_width": width}, bad)
        with pytest.raises(DesignError, match=message):
            build(bad, tmp_path / "bad")
        assert leftovers(tmp_path / "bad") == []


def test_length_limit(tmp_path):
    bad = tmp_path / "bad.toml"
    design.resize(FIRST, {"switch_length": 0.145}, bad)
    with pytest.raises(DesignError, match="under the kit's minimum"):
        build(bad, tmp_path / "out")


# resized copies

def test_resize_keeps_comments_and_other_sizes(tmp_path):
    sizes = design.resize(FIRST, {"switch_width": 20, "switch_fingers": 4}, tmp_path / "copy.toml")
    original = design.load(FIRST)["mixer"]
    assert sizes["mixer"] == {**original, "switch_width": 20.0, "switch_fingers": 4}
    copied = (tmp_path / "copy.toml").read_text().splitlines()
    assert copied[:3] == FIRST.read_text().splitlines()[:3]
    assert "switch_width = 20.0        # um, per switch" in copied


def test_resize_of_an_unknown_size(tmp_path):
    with pytest.raises(DesignError, match="no size 'switch_area'"):
        design.resize(FIRST, {"switch_area": 4.0}, tmp_path / "copy.toml")
    assert not (tmp_path / "copy.toml").exists()


def test_resize_of_a_size_the_file_lacks(tmp_path):
    with pytest.raises(DesignError, match="holds 0 lines of \\[mixer\\] cin_units"):
        design.resize(CASES / "design_missing_key.toml", {"cin_units": 4}, tmp_path / "copy.toml")


@pytest.mark.parametrize("key, value, message", [("switch_fingers", 4.5, "whole number"),
                                                 ("switch_fingers", "8", "must be a number"),
                                                 ("switch_width", float("nan"), "finite")])
def test_resize_of_a_garbled_value(tmp_path, key, value, message):
    with pytest.raises(DesignError, match=message):
        design.resize(FIRST, {key: value}, tmp_path / "copy.toml")


def test_resize_command(tmp_path, capsys):
    out = tmp_path / "copy.toml"
    assert design.main(["resize", str(FIRST), str(out), "cbb=10", "switch_fingers=4"]) == 0
    assert design.load(out)["mixer"]["cbb"] == 10.0
    assert design.main(["resize", str(FIRST), str(out), "switch_fingers=four"]) == 2
    assert "switch_fingers must be a whole number, not 'four'" in capsys.readouterr().err
