import pytest

from jerboa import devices, pdk, spice

# (process, temperature, res, cap) of the specification's corners that move the passives
CORNERS = [("tt", 27, "nom", "nom"), ("ss", -40, "high", "high"), ("ff", 85, "low", "low")]
SIZES = {"mim": (30.0, 20.0), "high": (0.69, 1.5), "xhigh": (0.35, 800.0)}


def deck(kit, process, temp, res, cap):
    lines = [f"* passives at {process} {temp} C, res {res}, cap {cap}", kit.corner_library(process)]
    for kind, value in (("res", res), ("cap", cap)):
        if value != "nom":
            lines.append(f".include {kit.tech}/combined/continuous/parameters_{kind}_{value}.spice")
    w, l = SIZES["mim"]
    lines += [f".temp {temp}", "vm m 0 dc 0 ac 1", f"xmim m 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}"]
    w, l = SIZES["high"]
    lines += ["vh h 0 0.01", f"xhigh h 0 0 sky130_fd_pr__res_high_po w={w} l={l}"]
    w, l = SIZES["xhigh"]
    lines += ["vx x 0 0.01", f"xxhigh x 0 0 sky130_fd_pr__res_xhigh_po w={w} l={l}"]
    lines += [".control", "set numdgt=12", "op", "print i(vh) i(vx) > op.txt", "ac lin 1 1e6 1e6",
              "let capacitance = -imag(i(vm)) / (2 * pi * 1e6)", "print capacitance > ac.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("process, temp, res, cap", CORNERS)
def test_passives_against_the_kit_models(tmp_path, process, temp, res, cap):
    kit = pdk.Kit()
    spice.run(deck(kit, process, temp, res, cap), tmp_path, f"the passives at {process}")
    op = devices.read_printed(tmp_path / "op.txt", "the passives")
    ac = devices.read_printed(tmp_path / "ac.txt", "the passives")
    passives = pdk.Passives(kit, process, temp, res, cap)
    assert passives.high_po(*SIZES["high"]) == pytest.approx(0.01 / -op["i(vh)"], rel=0.01)
    assert passives.xhigh_po(*SIZES["xhigh"]) == pytest.approx(0.01 / -op["i(vx)"], rel=0.01)
    assert passives.mim(*SIZES["mim"]) == pytest.approx(ac["capacitance"], rel=0.01)


def test_mim_side_inverts_the_capacitance():
    passives = pdk.Passives(pdk.Kit(), "tt", 27)
    assert passives.mim(passives.mim_side(2e-12), passives.mim_side(2e-12)) == pytest.approx(2e-12, rel=1e-12)


def test_unknown_resistor_corner():
    with pytest.raises(pdk.DesignError, match="res corner 'typical'"):
        pdk.corner_parameters(pdk.Kit(), "tt", res="typical")


def test_physical_xhigh_po_follows_its_temperature_coefficient():
    kit = pdk.Kit()
    cold, warm = pdk.Passives(kit, "tt", -40), pdk.Passives(kit, "tt", 25)
    # the body dominates a long resistor, with tc1 = -1.47e-3 - 5e-7 rs = -2.47e-3 per K at rs = 2000
    ratio = cold.xhigh_po(0.35, 800.0, physical=True) / warm.xhigh_po(0.35, 800.0, physical=True)
    assert ratio == pytest.approx(1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2, rel=2e-3)
    assert cold.xhigh_po(0.35, 800.0) == warm.xhigh_po(0.35, 800.0)
