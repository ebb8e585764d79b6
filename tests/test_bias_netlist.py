import json
import re
from pathlib import Path

import pytest

from jerboa import DesignError, design, devices, model, pdk, spice
from jerboa.netlist import WRITERS

from test_lo_netlist import by_name
from test_tia_netlist import GMIN_STEPPING, corner_files, instances, kit_subcircuits

CASES = Path(__file__).parent / "cases"
DESIGN = CASES / "design_bias.json"
CELL = "jerboa_bias"
PORTS = ["pump_p", "pump_n", "vbp", "vb", "vboost", "vdd", "vss"]
RX_PORTS = ["rf", "clk_p", "clk_n", "out_ip", "out_in", "out_qp", "out_qn", "code0", "code1", "code2", "vdd", "vss"]
# the reference is running once it carries this much
STARTED = 1e-6


@pytest.fixture(scope="module")
def kit():
    return pdk.Kit()


@pytest.fixture(scope="module")
def sized():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def netlist(sized, kit):
    return WRITERS[CELL](sized, kit)


def test_subckt_line(netlist):
    lines = pdk.logical_lines(netlist)
    assert [line.split() for line in lines if line.lower().startswith(".subckt")] == [[".subckt", CELL, *PORTS]]
    assert lines[-1] == f".ends {CELL}"


def test_every_instance_is_a_kit_subcircuit(netlist, kit):
    found = instances(netlist)
    names = kit_subcircuits(kit)
    for name, _, model_name, parameters in found:
        assert name.startswith("x") and model_name in names, name
        assert "m" not in parameters and "mult" not in parameters, name
    assert len({name for name, *_ in found}) == len(found)


def test_core_copies_a_tia_half(netlist, sized):
    found = by_name(instances(netlist))
    tia, bias = sized["tia"], sized["bias"]
    share = bias["core_share"]
    for name in ("xmirror_diode", "xmirror_copy"):
        parameters = found[name][2]
        assert float(parameters["w"]) == pytest.approx(tia["pfet_width"] * share)
        assert float(parameters["l"]) == tia["pfet_length"]
    reference, wide = found["xnreference"][2], found["xwide"][2]
    assert float(reference["w"]) == pytest.approx(tia["nfet_width"] * share)
    assert float(wide["w"]) == pytest.approx(float(reference["w"]) * bias["core_ratio"])
    assert int(wide["nf"]) == int(reference["nf"]) * bias["core_ratio"]
    # the diode pfet's gate is vbp, and the wide nfet carries the resistor in its source
    assert found["xmirror_diode"][0][:2] == ["vbp", "vbp"]
    assert found["xwide"][0][:3] == ["vbp", "core", "source"]
    assert found["xrset"][0][:2] == ["source", "vss"]


def test_vb_divider(netlist, sized):
    found = instances(netlist)
    units = [nodes for name, nodes, _, _ in found if name.startswith("xdivider")]
    bias = sized["bias"]
    assert len(units) == bias["divider_below"] + bias["divider_above"]
    chain = [units[0][0]] + [nodes[1] for nodes in units]
    assert chain[0] == "level" and chain[-1] == "vdd" and chain[bias["divider_below"]] == "vb"
    assert all(units[index][1] == units[index + 1][0] for index in range(len(units) - 1))


def test_pump_switch_wells(netlist):
    found = by_name(instances(netlist))
    for side in ("p", "n"):
        # output pfets with their n-well on vboost, charge nfets in a p-well on vdd
        assert found[f"xout_{side}"][0][2:] == ["vboost", "vboost"]
        assert found[f"xcharge_{side}"][0][3] == "vdd"


def test_vboost_regulator(netlist, sized):
    found = instances(netlist)
    named = by_name(found)
    bias = sized["bias"]
    units = [nodes for name, nodes, _, _ in found if name.startswith("xsense")]
    assert len(units) == bias["sense_below"] + bias["sense_above"]
    chain = [units[0][0]] + [nodes[1] for nodes in units]
    assert chain[0] == "vboost" and chain[-1] == "vss" and chain[bias["sense_above"]] == "sense"
    # the sense side's current flows from the diode on vboost, which the shunt mirrors into vdd
    assert named["xpair_sense"][0][:3] == ["mirror", "sense", "tail"]
    assert named["xpair_reference"][0][:3] == ["vdd", "vb", "tail"]
    assert named["xtail"][0][:3] == ["tail", "core", "vss"]
    assert named["xmirror"][0] == ["mirror", "mirror", "vboost", "vboost"]
    assert named["xshunt"][0] == ["vdd", "mirror", "vboost", "vboost"]
    shunt, diode = named["xshunt"][2], named["xmirror"][2]
    assert int(shunt["nf"]) == bias["shunt_fingers"]
    assert float(shunt["w"]) == pytest.approx(float(diode["w"]) * bias["shunt_fingers"])
    assert shunt["l"] == diode["l"]


def test_writer_needs_the_bias_table(sized, kit):
    with pytest.raises(DesignError, match=r"no \[bias\] table"):
        WRITERS[CELL]({key: value for key, value in sized.items() if key != "bias"}, kit)


def test_rx_composes_every_cell(sized, kit):
    text = WRITERS["jerboa_rx"](sized, kit)
    lines = pdk.logical_lines(text)
    assert [line.split() for line in lines if line.lower().startswith(".subckt")] == [[".subckt", "jerboa_rx", *RX_PORTS]]
    found = instances(text)
    assert sorted(model for _, _, model, _ in found) == sorted(
        ["jerboa_lo", "jerboa_mixer", "jerboa_tia", "jerboa_tia", "jerboa_bias"])
    nets = {node for _, nodes, _, _ in found for node in nodes}
    assert {f"lo{phase}" for phase in range(4)} | {f"g{phase}" for phase in range(4)} <= nets
    with pytest.raises(DesignError, match=r"no \[bias\] table"):
        WRITERS["jerboa_rx"]({key: value for key, value in sized.items() if key != "bias"}, kit)


# operating point at every corner, with a replica TIA half on vbp

def op_deck(kit, corner, extra, sizes):
    tia = sizes["tia"]
    lines = [f"* {CELL} operating point at {corner.name}", kit.corner_library(corner.process)]
    lines += [f".include {path}" for path in extra]
    lines += [
        f".temp {corner.temp:g}",
        f".include {CELL}.spice",
        f"vdd vdd 0 dc {corner.vdd:g}",
        "vtia tiavdd 0 dc {:g}".format(corner.vdd),
        "vpumpp pump_p 0 dc 0",
        "vpumpn pump_n 0 dc 0",
        f"xbias pump_p pump_n vbp vb vboost vdd 0 {CELL}",
        f"xreplicap replica vbp tiavdd tiavdd {pdk.DEVICES['pfet_lvt']} L={tia['pfet_length']} W={tia['pfet_width']} "
        f"nf={tia['pfet_fingers']}",
        f"xreplican replica replica 0 0 {pdk.DEVICES['nfet_lvt']} L={tia['nfet_length']} W={tia['nfet_width']} "
        f"nf={tia['nfet_fingers']}",
        ".control",
        "op",
        "print i(vtia) v(vb) v(xbias.level) @m.xbias.xnreference.msky130_fd_pr__nfet_01v8_lvt[id]",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def operating_point(kit, corner, folder, sizes, extra):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}.spice").write_text(WRITERS[CELL](sizes, kit))
    printed = spice.run(op_deck(kit, corner, extra, sizes), folder, f"the {CELL} operating point at {corner.name}",
                        allowed=GMIN_STEPPING)
    values = dict(re.findall(r"(?m)^(\S+)\s*=\s*(\S+)$", printed))
    try:
        return {"tia": -float(values["i(vtia)"]), "vb": float(values["v(vb)"]),
                "level": float(values["v(xbias.level)"]),
                "reference": float(values["@m.xbias.xnreference.msky130_fd_pr__nfet_01v8_lvt[id]"])}
    except KeyError as missing:
        raise DesignError(f"the {CELL} operating point at {corner.name} printed no {missing}") from None


@pytest.mark.parametrize("corner", [corner.name for corner in devices.corners()])
def test_reference_runs_at_every_corner(sized, kit, tmp_path, corner):
    found = operating_point(kit, next(item for item in devices.corners() if item.name == corner), tmp_path,
                            sized, corner_files(kit)[corner])
    assert found["reference"] > STARTED
    # the TIA half carries 1 / core_share times the reference, within the mirror's Vds error
    assert found["tia"] == pytest.approx(found["reference"] / sized["bias"]["core_share"], rel=0.3)
    share = sized["bias"]["divider_below"] / (sized["bias"]["divider_below"] + sized["bias"]["divider_above"])
    assert found["vb"] == pytest.approx(found["level"] + share * (1.0 - found["level"]), abs=2e-3)


def test_typical_levels_against_the_sizer(sized, kit, tmp_path):
    # the sizer's design current and Vb at tt, from the tables and the LO sizer
    predicted = json.loads(DESIGN.read_text())["predicted"]["tt"]
    tt = next(item for item in devices.corners() if item.name == "tt")
    found = operating_point(kit, tt, tmp_path, sized, corner_files(kit)["tt"])
    assert found["tia"] == pytest.approx(sized["tia"]["current"] * 1e-6, rel=0.05)
    assert found["level"] == pytest.approx(predicted["level_v"], abs=0.01)
    assert found["vb"] == pytest.approx(sized["lo"]["vb"], abs=0.01)


# the reference current against the constant-gm condition from the device tables

def test_reference_against_the_constant_gm_condition(sized, kit, tmp_path):
    tt = next(item for item in devices.corners() if item.name == "tt")
    bias, tia = sized["bias"], sized["tia"]
    resistance = pdk.Passives(kit, "tt", tt.temp).xhigh_po(bias["reference_width"], bias["reference_length"])
    found = operating_point(kit, tt, tmp_path, sized, corner_files(kit)["tt"])
    # the unit nfet is a diode near 0.45 V; the wide one's drain sits on vbp, near 0.57 V
    predicted = model.constant_gm_current(devices.load("tt"), tia["nfet_length"],
                                          tia["nfet_width"] * bias["core_share"], bias["core_ratio"], resistance, 0.5)
    assert found["reference"] == pytest.approx(predicted, rel=0.2)
