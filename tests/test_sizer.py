import json
import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jerboa import DesignError, design, devices, model, pdk, sizer

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPECIFICATION = ROOT / "specs" / "jerboa_rx.toml"


def toml_text(data):
    lines = []
    for table, values in data.items():
        lines.append(f"[{table}]")
        for key, value in values.items():
            lines.append(f"{key} = {json.dumps(value)}")
    return "\n".join(lines) + "\n"


def narrowed(tmp_path, name="spec.toml", **changes):
    """The specification with one current and one switch width, and any other changes."""
    data = tomllib.loads(SPECIFICATION.read_text())
    data["tia"]["currents"] = [17.0, 17.0, 1.0]
    data["mixer"]["switch_widths"] = [20.0, 20.0, 5.0]
    for path, value in changes.items():
        table, key = path.split("__")
        data[table][key] = value
    out = tmp_path / name
    out.write_text(toml_text(data))
    return out


def run(spec, out, *extra):
    return sizer.main(["--specification", str(spec), "--out", str(out), *extra])


@pytest.fixture(scope="module")
def sized(sized_design):
    return json.loads(sized_design.read_text()), sized_design


# the default design

def test_default_design_loads_with_every_table(sized):
    record, path = sized
    loaded = design.load(path)
    assert set(loaded) >= {"mixer", "tia", "board", "drive"}
    assert set(record["predicted"]) == {corner.name for corner in devices.corners()}


def test_gm_rf_min_at_every_corner(sized):
    # design review finding 7
    record, _ = sized
    for corner, figures in record["predicted"].items():
        assert figures["gm_rf_min"] >= 3, corner


def test_default_design_meets_its_margins(sized):
    record, _ = sized
    margins = tomllib.loads(SPECIFICATION.read_text())["margins"]
    for corner, figures in record["predicted"].items():
        assert figures["s11_db"] <= margins["s11_db"], corner
        assert figures["s11_band_db"] <= margins["s11_band_db"], corner
        assert figures["gain_db"] >= margins["gain_db"], corner
        assert figures["power_uw"]["total"] <= margins["power_uw"], corner
        assert figures["gain_by_code_db"] == sorted(figures["gain_by_code_db"]), corner
        assert figures["gain_by_code_db"][record["tia"]["default_code"]] == figures["gain_db"]


def test_power_closes_at_the_worst_corner(sized):
    # design review finding 5: the constant-gm bias raises the TIA current most at ff_hot
    record, _ = sized
    totals = {corner: figures["power_uw"]["total"] for corner, figures in record["predicted"].items()}
    assert max(totals, key=totals.get) == "ff_hot"
    tia = {corner: figures["power_uw"]["tia"] for corner, figures in record["predicted"].items()}
    assert tia["ff_hot"] > 1.3 * tia["tt"]


# the same inputs give the same file

def test_same_specification_same_design(tmp_path):
    spec = narrowed(tmp_path)
    outs = [tmp_path / "first.json", tmp_path / "second.json"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        assert list(pool.map(lambda out: run(spec, out), outs)) == [0, 0]
    assert outs[0].read_bytes() == outs[1].read_bytes()


# margins out of reach

def test_power_margin_just_past_reach(tmp_path, capsys):
    out = tmp_path / "design.json"
    assert run(narrowed(tmp_path), out) == 0
    best = max(figures["power_uw"]["total"] for figures in json.loads(out.read_text())["predicted"].values())
    capsys.readouterr()
    out.unlink()
    assert run(narrowed(tmp_path, "tight.toml", margins__power_uw=round(best - 0.5, 1)), out) == 2
    error = capsys.readouterr().err
    assert "row power" in error and f"{best:.1f} uW" in error
    assert not out.exists() and not list(tmp_path.glob(".*partial*"))


def test_gain_margin_past_reach(tmp_path, capsys):
    out = tmp_path / "design.json"
    assert run(narrowed(tmp_path, margins__gain_db=60.0), out) == 2
    assert "row gain" in capsys.readouterr().err
    assert not out.exists()


def test_noise_margin_past_reach(tmp_path, capsys):
    out = tmp_path / "design.json"
    assert run(narrowed(tmp_path, margins__nf_db=5.0), out) == 2
    error = capsys.readouterr().err
    assert "row nf" in error and "the best was" in error
    assert not out.exists()


# worst corners, in both orders

def half(gm):
    return model.TiaHalf(gmn=gm, gmp=0.0, gdsn=1e-6, gdsp=1e-6, cgg_p=0.0, cp=0.0, rf=1e4)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_rf_takes_the_weakest_corner(order):
    gms = {"a": 0.6e-3, "b": 0.4e-3}
    fake = sizer.Sizer.__new__(sizer.Sizer)
    fake.spec = {"margins": {"gm_rf_min": 3.0}}
    fake.rf_ratio = {"a": 1.0, "b": 1.0}
    assert fake.least_rf({name: half(gms[name]) for name in order}) == pytest.approx(3 / 0.4e-3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_check_names_the_corner_that_misses(order):
    spec = {"margins": {"s11_db": -13.0, "s11_band_db": -10.0, "gain_db": 22.0, "nf_db": 12.0, "gm_rf_min": 3.0,
                        "power_uw": 380.0}}
    good = {"s11_db": -20.0, "s11_band_db": -12.0, "gain_db": 24.0, "gm_rf_min": 4.0, "power_uw": {"total": 300.0}}
    figures = {"a": good, "b": {**good, "gain_db": 21.9}}
    with pytest.raises(DesignError, match="row gain: 21.90 at b"):
        sizer.check(spec, {name: figures[name] for name in order})


def test_check_takes_a_case_just_inside():
    spec = {"margins": {"s11_db": -13.0, "s11_band_db": -10.0, "gain_db": 22.0, "nf_db": 12.0, "gm_rf_min": 3.0,
                        "power_uw": 380.0}}
    figures = {"s11_db": -13.0, "s11_band_db": -10.0, "gain_db": 22.0, "gm_rf_min": 3.0, "nf_db": 12.0,
               "power_uw": {"total": 380.0}}
    sizer.check(spec, {"a": figures})
    with pytest.raises(DesignError, match="row power"):
        sizer.check(spec, {"a": {**figures, "power_uw": {"total": 380.1}}})


# inputs that cannot be read

def test_missing_and_garbled_specifications(tmp_path, capsys):
    out = tmp_path / "design.json"
    assert run(tmp_path / "none.toml", out) == 2
    assert "does not exist" in capsys.readouterr().err
    assert run(CASES / "sizer_garbled.toml", out) == 2
    assert "not valid TOML" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("change, message", [
    ({"margins__gain_db": "22"}, "must be a finite number"),
    ({"tia__currents": [40.0, 10.0, 1.0]}, "must rise"),
    ({"tia__pfet_length": 0.3}, "at least 0.35"),
    ({"signal__band": [440.0, 450.0]}, "band must hold"),
    ({"tia__coupling": 1.0}, "between 0 and 1"),
    ({"bias__core_ratio": 4.5}, "[bias] core_ratio must be a whole number"),
])
def test_specification_values_refused(tmp_path, capsys, change, message):
    out = tmp_path / "design.json"
    assert run(narrowed(tmp_path, **change), out) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_specification_without_a_table(tmp_path, capsys):
    data = tomllib.loads(SPECIFICATION.read_text())
    del data["reserve"]
    spec = tmp_path / "spec.toml"
    spec.write_text(toml_text(data))
    assert run(spec, tmp_path / "design.json") == 2
    assert "no [reserve] table" in capsys.readouterr().err


def test_missing_tables(tmp_path, capsys):
    out = tmp_path / "design.json"
    assert run(narrowed(tmp_path), out, "--tables", str(tmp_path / "none")) == 2
    assert "run make tables" in capsys.readouterr().err
    assert not out.exists()


def test_wrong_kit(tmp_path, capsys):
    out = tmp_path / "design.json"
    assert run(narrowed(tmp_path), out, "--kit", "nokit") == 2
    assert "nokit" in capsys.readouterr().err
    assert not out.exists()


def test_feedback_units_in_both_directions():
    typical = next(corner for corner in sizer.load_corners(__import__("jerboa").pdk.Kit()) if corner.name == "tt")
    spec = sizer.load_specification()
    length = sizer.unit_length(spec, typical)
    unit, least, step, code = sizer.feedback(spec, typical, length, 7000.0, 11000.0)
    assert least * unit >= 7000.0 > (least - 1) * unit
    assert (least + code * step) * unit >= 11000.0 > (least + (code - 1) * step) * unit
    # a wide span takes larger steps and keeps the default code in the middle of the range
    unit, least, step, code = sizer.feedback(spec, typical, length, 7000.0, 7000.0 + 40 * unit)
    assert step == 10 and code == 4
    assert sizer.feedback(spec, typical, length, 7000.0, 6000.0)[3] == 0
    assert math.isclose(typical.passives.high_po(spec["tia"]["rf_width"], length), unit)


# the path bench beside the prediction

def test_path_figures_are_read():
    figures = sizer.read_figures(CASES / "path_figures.txt")
    assert figures["gain_q_db"] == 24.2 and figures["tia_power_uw"] == 68.2


@pytest.mark.parametrize("case, message", [("path_figures_missing.txt", "lacks tia_power_uw"),
                                           ("path_figures_garbled.txt", "cannot be read"),
                                           ("none.txt", "run make path-corners")])
def test_path_figures_refused(case, message):
    with pytest.raises(DesignError, match=message):
        sizer.read_figures(CASES / case)


def test_comparison_needs_every_corner(sized, tmp_path):
    _, path = sized
    folder = tmp_path / "path"
    folder.mkdir()
    (folder / "tt.txt").write_text((CASES / "path_figures.txt").read_text())
    with pytest.raises(DesignError, match="ss_cold.txt"):
        sizer.comparison(path, folder)
    for corner in devices.corners():
        (folder / f"{corner.name}.txt").write_text((CASES / "path_figures.txt").read_text())
    table = sizer.comparison(path, folder)
    assert "24.1 / 24.2" in table and len(table.splitlines()) == 4 + len(devices.corners())


# the LO's timing stages

@pytest.fixture(scope="module")
def lo_setting():
    spec = sizer.load_specification()
    corners = sizer.load_corners(__import__("jerboa").pdk.Kit())
    chosen = type("Chosen", (), {"switch_width": 20.0, "levels": {corner.name: 0.55 for corner in corners}})()
    return spec, sizer.Sizer(spec, corners), chosen


def with_lo(spec, **changes):
    return {**spec, "lo": {**spec["lo"], **changes}}


def test_default_lo_meets_its_delay_sigma(sized):
    record, _ = sized
    figures = record["predicted"]["tt"]
    spec = sizer.load_specification()
    assert figures["lo_iq_delay_sigma_ps"] <= spec["lo"]["delay_sigma"]
    assert figures["lo_iq_sigma_deg"] == pytest.approx(360 * 433e6 * figures["lo_iq_delay_sigma_ps"] * 1e-12, rel=1e-3)
    lo = record["lo"]
    for stage in sizer.TIMING_STAGES:
        assert lo[f"{stage}_nfet_width"] == pytest.approx(spec["lo"][f"{stage}_nfet_width"] * figures["lo_timing_scale"],
                                                          abs=1e-3)
    assert lo["latch_nfet_width"] == spec["lo"]["latch_nfet_width"]


def test_lo_timing_stages_grow_for_a_tighter_sigma(lo_setting):
    spec, big, chosen = lo_setting
    loose = sizer.LoSizer(with_lo(spec, delay_sigma=10.0), big, chosen)
    sizes = loose.size()
    assert loose.scale == 1.0 and sizes["driver_pfet_width"] == spec["lo"]["driver_pfet_width"]
    tight = sizer.LoSizer(with_lo(spec, delay_sigma=0.8 * loose.iq_sigma * 1e12), big, chosen)
    grown = tight.size()
    # about 1 / 0.8^2 of the area, and the sigma just under its target
    assert 1.4 <= tight.scale <= 1.8
    assert tight.iq_sigma <= 0.8 * loose.iq_sigma < 1.1 * tight.iq_sigma
    assert grown["nor_nfet_width"] == pytest.approx(spec["lo"]["nor_nfet_width"] * tight.scale, abs=1e-3)
    assert grown["data_nfet_width"] == spec["lo"]["data_nfet_width"]


def test_lo_sigma_out_of_reach_fails(lo_setting, monkeypatch):
    spec, big, chosen = lo_setting
    lo = sizer.LoSizer(spec, big, chosen)
    # a sigma that no area moves
    monkeypatch.setattr(lo, "delay_sigma", lambda sizes: 10e-12)
    with pytest.raises(DesignError, match=f"after {sizer.SIGMA_ROUNDS} rounds of scaling"):
        lo.size()
    assert lo.scale > 1


# the switches' turn-on level

def test_turn_on_level_against_the_switch_table(sized):
    # The switch table comes from its own ngspice sweep, apart from the threshold in the device
    # tables. At the turn-on level a switch conducts several times less than fully on, and
    # 100 mV lower it is about out of reach.
    record, _ = sized
    spec = sizer.load_specification()
    length, high = spec["mixer"]["switch_length"], spec["drive"]["gate_high"]
    levels = {}
    for name, figures in record["predicted"].items():
        tables = devices.load(name)
        level, turn_on = figures["level_v"], figures["switch_turn_on_v"]
        levels[name] = turn_on - level
        at_turn_on = tables.switch_resistance(turn_on, level, length)
        assert 5 < at_turn_on / tables.switch_resistance(level + high, level, length) < 20, name
        assert tables.switch_resistance(turn_on - 0.1, level, length) / at_turn_on > 4, name
    assert levels["ss_cold"] > levels["tt"] > levels["ff_hot"]
    assert 0.55 < levels["tt"] < 0.8


# the bias cell

def test_reference_resistor_solved_at_tt(sized):
    record, _ = sized
    bias, tia = record["bias"], record["tia"]
    tt = next(corner for corner in sizer.load_corners(pdk.Kit()) if corner.name == "tt")
    resistance = tt.passives.xhigh_po(bias["reference_width"], bias["reference_length"])
    found = model.constant_gm_current(tt.tables, tia["nfet_length"], tia["nfet_width"] * bias["core_share"],
                                      bias["core_ratio"], resistance, record["predicted"]["tt"]["level_v"])
    # within the rounding of the length to 10 nm
    assert found == pytest.approx(tia["current"] * 1e-6 * bias["core_share"], rel=2e-3)


class Projection:
    """A sizer with a fixed TIA current at every corner, for the bias estimate."""

    def __init__(self, half):
        self.half = half
        self.f0 = 433e6
        self.spec = {}

    def projected(self, corner, current, nfet):
        return self.half


def test_bias_power_by_hand():
    tt = next(corner for corner in sizer.load_corners(pdk.Kit()) if corner.name == "tt")
    bias = {"core_share": 0.2, "divider_below": 20, "divider_above": 9, "divider_unit_length": 9.3,
            "sense_below": 9, "sense_above": 8, "sense_unit_length": 60.0, "flying_side": 2.5,
            "replica_pfet_width": 14.1, "tail_width": 1.5}
    tia = {"current": 17.0, "nfet_width": 15.0, "nfet_fingers": 3, "pfet_width": 50.0}
    rows = sizer.bias_power(Projection(17e-6), tt, bias, tia, 0.55, 0.855)
    unit = tt.passives.xhigh_po(0.35, 9.3)
    sense = tt.passives.xhigh_po(0.35, 60.0)
    assert rows["core"] == pytest.approx(2 * 3.4, rel=1e-9)
    assert rows["replica"] == pytest.approx(17 * 14.1 / 50, rel=1e-9)
    assert rows["divider"] == pytest.approx(0.45 / (29 * unit) * 1e6, rel=1e-9)
    # the tail is half the reference, and VBOOST sits at 0.855 * 17 / 9 = 1.615 V
    assert rows["regulator"] == pytest.approx(1.7 + 1.615 / (17 * sense) * 1e6, rel=1e-9)
    assert rows["pump"] == pytest.approx(2 * 433e6 * tt.passives.mim(2.5, 2.5) * (2 - 1.615) * 1e6, rel=1e-9)
