from pathlib import Path

import pytest

from jerboa import DesignError, benches

CASES = Path(__file__).parent / "cases"
# written by make front-end-check from runs at tt on the sizer's design
CHECK = CASES / "front_end_check.txt"
VDD = 1.0

FIGURES = {"rx.power_uw": 240.0, "rx.s11_db": -18.0, "rx.gain_db": 25.0, "lo_cell.power_uw": 150.0,
           "bias.power_uw": 20.0, "bias.tia_ua": 17.5, "path_gates.s11_db": -18.5,
           "path_gates.gain_i_db": 25.5, "path_gates.gain_q_db": 24.6}


def written(tmp_path, figures=FIGURES, extra=()):
    path = tmp_path / "check.txt"
    lines = ["* a made-up check", *(f"{name} = {value}" for name, value in figures.items()), *extra]
    path.write_text("\n".join(lines) + "\n")
    return path


# the committed comparison at tt

def test_rx_power_against_the_cells(sized_design):
    found = benches.front_end_check(benches.read_front_end_check(CHECK, sized_design), VDD)
    assert abs(found["power_share"]) <= benches.POWER_MATCH, found


def test_rx_gain_against_the_path_bench(sized_design):
    found = benches.front_end_check(benches.read_front_end_check(CHECK, sized_design), VDD)
    assert abs(found["gain_db"]) <= benches.SIGNAL_MATCH_DB, found


def test_rx_s11_against_the_path_bench(sized_design):
    found = benches.front_end_check(benches.read_front_end_check(CHECK, sized_design), VDD)
    assert abs(found["s11_db"]) <= benches.SIGNAL_MATCH_DB, found


# the comparison itself

def test_sum_takes_four_tia_halves(tmp_path):
    found = benches.front_end_check(benches.read_front_end_check(written(tmp_path)), VDD)
    assert found["cells_power_uw"] == pytest.approx(150.0 + 20.0 + 4 * 17.5)
    assert found["power_share"] == pytest.approx(240.0 / 240.0 - 1)


@pytest.mark.parametrize("power, inside", [(240.0 * 1.049, True), (240.0 * 1.051, False), (240.0 * 0.951, True),
                                           (240.0 * 0.949, False), (480.0, False), (120.0, False)])
def test_power_share_just_inside_and_past_five_percent(tmp_path, power, inside):
    figures = {**FIGURES, "rx.power_uw": power}
    found = benches.front_end_check(benches.read_front_end_check(written(tmp_path, figures)), VDD)
    assert (abs(found["power_share"]) <= benches.POWER_MATCH) == inside


@pytest.mark.parametrize("gain_i, gain_q", [(25.5, 24.6), (24.6, 25.5)])
def test_path_gain_is_the_lower_of_i_and_q(tmp_path, gain_i, gain_q):
    figures = {**FIGURES, "path_gates.gain_i_db": gain_i, "path_gates.gain_q_db": gain_q}
    found = benches.front_end_check(benches.read_front_end_check(written(tmp_path, figures)), VDD)
    assert found["gain_db"] == pytest.approx(25.0 - 24.6)


def test_sign_of_the_differences(tmp_path):
    found = benches.front_end_check(benches.read_front_end_check(written(tmp_path)), VDD)
    assert found["s11_db"] == pytest.approx(0.5)


# files that cannot be read

def test_check_on_other_inputs_fails(tmp_path, sized_design):
    with pytest.raises(DesignError, match="made on other inputs"):
        benches.read_front_end_check(written(tmp_path, extra=["* inputs: " + "0" * 64]), sized_design)


def test_check_without_its_inputs_fails(tmp_path, sized_design):
    with pytest.raises(DesignError, match="made on other inputs"):
        benches.read_front_end_check(written(tmp_path), sized_design)


def test_missing_check_fails(tmp_path):
    with pytest.raises(DesignError, match="no front-end check"):
        benches.read_front_end_check(tmp_path / "absent.txt")


def test_missing_figure_fails(tmp_path):
    figures = {name: value for name, value in FIGURES.items() if name != "bias.tia_ua"}
    with pytest.raises(DesignError, match="lacks bias.tia_ua"):
        benches.read_front_end_check(written(tmp_path, figures))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(DesignError, match="cannot be read"):
        benches.read_front_end_check(written(tmp_path, extra=["rx.power_uw = lots"]))


def test_writer_needs_every_run(tmp_path):
    (tmp_path / "post.log").write_text("power_uw = 1\ns11_db = 1\ngain_db = 1\ntia_ua = 1\n")
    with pytest.raises(DesignError, match="no run of the path_gates bench"):
        benches.check_figures({"rx": tmp_path, "lo_cell": tmp_path, "bias": tmp_path}, "a test")


def test_writer_needs_every_figure(tmp_path):
    for bench in benches.CHECK_FIGURES:
        (tmp_path / bench).mkdir()
        names = benches.CHECK_FIGURES[bench]
        (tmp_path / bench / "post.log").write_text("".join(f"{name} = 1\n" for name in names if name != "tia_ua"))
    with pytest.raises(DesignError, match="printed no tia_ua"):
        benches.check_figures({bench: tmp_path / bench for bench in benches.CHECK_FIGURES}, "a test")
