import json
import math
import re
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


def test_power_closure_holds_the_lo_estimate(sized):
    # the LO's own estimate at every corner in place of its reserve
    record, _ = sized
    reserve = tomllib.loads(SPECIFICATION.read_text())["reserve"]
    assert set(reserve) == {"bias_uw"}
    for corner, figures in record["predicted"].items():
        power = figures["power_uw"]
        assert set(power) == {"tia", "lo", "bias", "total"}, corner
        assert power["lo"] == pytest.approx(sum(figures["lo_power_uw"].values()), abs=0.1), corner
        assert power["total"] == pytest.approx(power["tia"] + power["lo"] + power["bias"], abs=0.1), corner
        assert figures["total_with_lo_uw"] == pytest.approx(
            power["total"] - power["bias"] + sum(figures["bias_power_uw"].values()), abs=0.1), corner


# the same inputs give the same file

def test_same_specification_same_design(tmp_path):
    spec = narrowed(tmp_path)
    outs = [tmp_path / "first.json", tmp_path / "second.json"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        assert list(pool.map(lambda out: run(spec, out), outs)) == [0, 0]
    assert outs[0].read_bytes() == outs[1].read_bytes()


# margins out of reach

@pytest.fixture(scope="module")
def narrowed_design(tmp_path_factory):
    """The sizer's design for the specification of one current and one switch width."""
    folder = tmp_path_factory.mktemp("narrowed")
    out = folder / "design.json"
    assert run(narrowed(folder), out) == 0
    return json.loads(out.read_text())


def test_power_margin_just_past_reach(tmp_path, capsys, narrowed_design):
    out = tmp_path / "design.json"
    best = max(figures["power_uw"]["total"] for figures in narrowed_design["predicted"].values())
    assert run(narrowed(tmp_path, "tight.toml", margins__power_uw=round(best - 0.5, 1)), out) == 2
    error = capsys.readouterr().err
    assert "row power" in error and f"{best:.1f} uW" in error
    assert not out.exists() and not list(tmp_path.glob(".*partial*"))


def test_power_row_names_the_total_with_the_lo(tmp_path, capsys, narrowed_design):
    predicted = narrowed_design["predicted"]
    worst = max(predicted, key=lambda corner: predicted[corner]["power_uw"]["total"])
    power = predicted[worst]["power_uw"]
    lo = sum(predicted[worst]["lo_power_uw"].values())
    out = tmp_path / "design.json"
    assert run(narrowed(tmp_path, "tiny.toml", margins__power_uw=50.0), out) == 2
    error = capsys.readouterr().err
    found = re.search(r"row power: the least worst-corner power is ([0-9.]+) uW at (\w+), ([0-9.]+) uW of it "
                      r"the LO's estimate, past the margin of 50.0 uW", error)
    assert found, error
    assert found[2] == worst
    assert float(found[1]) == pytest.approx(power["tia"] + lo + power["bias"], abs=0.2)
    assert float(found[3]) == pytest.approx(lo, abs=0.2)
    # the LO's estimate, not the 110 uW reserve of the first closure
    assert float(found[3]) > 120
    assert not out.exists()


def test_tight_lo_sigma_grows_the_power_past_the_margin(tmp_path, capsys, narrowed_design):
    # the closure takes the LO with its timing stages scaled for the candidate
    lo = max(sum(figures["lo_power_uw"].values()) for figures in narrowed_design["predicted"].values())
    out = tmp_path / "design.json"
    assert run(narrowed(tmp_path, lo__delay_sigma=2.0), out) == 2
    found = re.search(r"row power: .* ([0-9.]+) uW of it the LO's estimate", capsys.readouterr().err)
    assert found and float(found[1]) > 1.5 * lo
    assert not out.exists()


def test_lo_out_of_reach_in_the_search(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sizer.LoSizer, "delay_sigma", lambda self, sizes, load: 10e-12)
    out = tmp_path / "design.json"
    assert run(narrowed(tmp_path), out) == 2
    error = capsys.readouterr().err
    assert "no sizing within the noise margin has an LO that can be sized" in error
    assert f"after {sizer.SIGMA_ROUNDS} rounds of scaling" in error
    assert not out.exists()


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
    ({"reserve__lo_uw": 110.0}, "unknown key(s) in [reserve]: lo_uw"),
    ({"lo__driver_stages": 2}, "unknown key(s) in [lo]: driver_stages"),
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
def corners():
    return sizer.load_corners(pdk.Kit())


@pytest.fixture(scope="module")
def lo_setting(corners):
    spec = sizer.load_specification()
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
    for stage in ("latch", "follower", "data_i", "data_q", "pump_input", "pump"):
        assert lo[f"{stage}_nfet_width"] == spec["lo"][f"{stage}_nfet_width"], stage


def test_lo_timing_stages_grow_for_a_tighter_sigma(lo_setting):
    spec, big, chosen = lo_setting
    loose = sizer.LoSizer(with_lo(spec, delay_sigma=10.0), big)
    sizes = loose.size(chosen)
    scale, sigma = loose.timing(chosen)
    assert scale == 1.0 and sizes["driver_pfet_width"] == spec["lo"]["driver_pfet_width"]
    target = 0.8 * sigma
    tight = sizer.LoSizer(with_lo(spec, delay_sigma=target * 1e12), big)
    grown = tight.size(chosen)
    grown_scale, grown_sigma = tight.timing(chosen)
    # The drivers' load stays, so the sigma falls faster than the square root of the area: at
    # most 1 / 0.8^2 of the area, and the least step of scale whose sigma is under the target.
    assert 1.0 < grown_scale <= math.ceil(1 / 0.8 ** 2 / sizer.SCALE_STEP) * sizer.SCALE_STEP
    assert grown_sigma <= target
    assert tight.delay_sigma(tight.scaled(grown_scale - sizer.SCALE_STEP), tight.load(chosen, big.typical)) > target
    for stage in sizer.TIMING_STAGES:
        for kind in ("nfet", "pfet"):
            key = f"{stage}_{kind}_width"
            assert grown[key] == pytest.approx(spec["lo"][key] * grown_scale, abs=1e-3), key
    for stage in ("latch", "follower", "data_i", "data_q", "pump_input", "pump"):
        assert grown[f"{stage}_pfet_width"] == spec["lo"][f"{stage}_pfet_width"], stage
    # Cc, Rb and Vb follow the switches, not the timing stages
    for key in ("cc", "rb_length", "vb"):
        assert grown[key] == sizes[key], key


def test_lo_sigma_out_of_reach_fails(lo_setting, monkeypatch):
    spec, big, chosen = lo_setting
    lo = sizer.LoSizer(spec, big)
    # a sigma that no area moves
    tried = []

    def stuck(sizes, load):
        tried.append(sizes["driver_nfet_width"])
        return 10e-12

    monkeypatch.setattr(lo, "delay_sigma", stuck)
    with pytest.raises(DesignError, match=f"after {sizer.SIGMA_ROUNDS} rounds of scaling"):
        lo.timing(chosen)
    assert len(tried) == sizer.SIGMA_ROUNDS and tried == sorted(tried) and tried[-1] > tried[0]


def test_search_takes_the_least_power_with_the_lo(tmp_path, corners):
    spec = sizer.load_specification(narrowed(tmp_path, tia__currents=[17.0, 18.0, 1.0],
                                             mixer__switch_widths=[20.0, 25.0, 5.0]))
    big = sizer.Sizer(spec, corners)
    chosen = big.search()
    powers = {}
    for current in spec["tia"]["currents"]:
        for width in spec["mixer"]["switch_widths"]:
            candidate = big.with_gain(big.candidate(current * 1e-6, width), solved=False)
            if max(big.noise_figures(candidate).values()) <= spec["margins"]["nf_db"]:
                powers[current, width] = big.worst_power(candidate)[0]
                # the unscaled timing stages are a floor under the power
                assert big.worst_power(candidate, lo_scale=1.0)[0] <= powers[current, width] + 1e-9
    assert len(powers) >= 2
    assert (round(chosen.current * 1e6, 6), chosen.switch_width) == min(powers, key=powers.get)


# the LO's power estimate

def test_lo_estimate_of_the_design_file_matches_the_closure(sized, lo_setting):
    record, _ = sized
    _, big, _ = lo_setting
    wiring = big.spec["lo"]["wiring"] * 1e-12
    for corner in big.corners:
        figures = record["predicted"][corner.name]
        gate = record["mixer"]["switch_width"] * big.per_um(corner, "gate", figures["level_v"])
        found = sizer.lo_estimate(corner.tables, corner.passives, record["lo"], gate, wiring, big.f0,
                                  big.mim_ratio[corner.name])
        assert set(found) == set(figures["lo_power_uw"]), corner.name
        for block, value in figures["lo_power_uw"].items():
            assert found[block] == pytest.approx(value, rel=2e-3, abs=0.01), (corner.name, block)


def test_lo_estimate_wiring_and_garbled_sizes(sized, lo_setting):
    record, _ = sized
    _, big, _ = lo_setting
    tt = big.typical
    gate, wiring, frequency = 20e-15, 30e-15, 433e6
    bare = sizer.lo_estimate(tt.tables, tt.passives, record["lo"], gate, 0.0, frequency)
    wired = sizer.lo_estimate(tt.tables, tt.passives, record["lo"], gate, wiring, frequency)
    assert sum(wired.values()) - sum(bare.values()) == pytest.approx(
        4 * wiring * tt.tables.vdd ** 2 * frequency * 1e6, rel=1e-9)
    assert {block: value for block, value in wired.items() if block != "gates"} == \
        {block: value for block, value in bare.items() if block != "gates"}
    for change, message in (({"latch_nfet_width": "0.6"}, "latch_nfet_width must be a number"),
                            ({"cc": -0.1}, "cc must be positive"),
                            ({"rb_length": math.nan}, "rb_length must be finite")):
        with pytest.raises(DesignError, match=re.escape(message)):
            sizer.lo_estimate(tt.tables, tt.passives, {**record["lo"], **change}, gate, 0.0, frequency)
    missing = {key: value for key, value in record["lo"].items() if key != "pump_pfet_width"}
    with pytest.raises(DesignError, match="lack pump_pfet_width"):
        sizer.lo_estimate(tt.tables, tt.passives, missing, gate, 0.0, frequency)
    with pytest.raises(DesignError, match="driver capacitance must not be negative"):
        sizer.lo_estimate(tt.tables, tt.passives, record["lo"], gate, -1e-15, frequency)


def test_lo_clock_inputs_by_hand(sized, lo_setting):
    # Each pin drives its clock inverter and one clocked device of each of the four latches. By
    # hand we take each device's Cgg at VDD/2 from the tables; the estimate adds the Miller
    # charge of the gate-drain capacitance on top, so it may read higher by a part, never twice.
    record, _ = sized
    _, big, _ = lo_setting
    lo, tables = record["lo"], big.typical.tables
    vdd = tables.vdd
    per_pin = sum(lo[f"{stage}_{kind}_width"] * tables.lookup(kind, "cgg", lo[f"{kind}_length"], vdd / 2, vdd / 2)
                  for stage in ("clock", "latch", "follower") for kind in ("nfet", "pfet"))
    hand = 2 * per_pin * vdd ** 2 * 2 * big.f0 * 1e6
    row = record["predicted"]["tt"]["lo_power_uw"]["clock inputs"]
    assert hand < row < 1.5 * hand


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
