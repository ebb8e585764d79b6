import json
import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from jerboa import DesignError, devices, pdk, spice
from jerboa.devices import DEVICES

CASES = Path(__file__).parent / "cases"
CORNERS = [corner.name for corner in devices.corners()]

# off the grid in Vgs, Vds and Vsb; lengths are never interpolated
POINTS = {
    "nfet": [(0.18, 0.5137, 0.4213, 0.1337), (0.15, 0.9313, 0.0137, 0.5512)],
    "pfet": [(0.5, 0.5611, 0.3789, 0.0571), (0.35, 0.9123, 0.6312, 0.2431)],
}


@pytest.fixture(scope="module")
def kit():
    return pdk.Kit()


@pytest.fixture(scope="module")
def tables():
    return {name: devices.load(name) for name in CORNERS}


@pytest.fixture(scope="module")
def measured(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    points = [(DEVICES[name], *point) for name, listed in POINTS.items() for point in listed]

    def run(corner):
        return corner.name, devices.second_simulation(kit, corner, points, folder / corner.name)

    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        results = dict(pool.map(run, devices.corners()))
    return {corner: list(zip(points, found)) for corner, found in results.items()}


# the tables against a second simulation

@pytest.mark.parametrize("corner", CORNERS)
def test_off_grid_points_against_a_direct_simulation(tables, measured, corner):
    # ID and gm within 2%; the other figures, whose sense and definition this checks, within 1%
    for (device, length, vgs, vds, vsb), reference in measured[corner]:
        for name in devices.FIGURES:
            looked_up = tables[corner].lookup(device.name, name, length, vgs, vds, vsb)
            limit = 0.02 if name in ("id", "gm") else 0.01
            assert reference[name] > 0, f"{device.name} {name} at {corner}: {reference[name]}"
            assert looked_up == pytest.approx(reference[name], rel=limit, abs=0), (
                f"{device.name} {name} at {corner}, L {length} vgs {vgs} vds {vds} vsb {vsb}")


def test_strong_inversion_transconductance_is_the_terminal_one(tables, measured):
    # BSIM4's own gds at this point reads 6% high; a table of it would fail here
    (device, length, vgs, vds, vsb), reference = measured["tt"][1]
    assert device.name == "nfet"
    assert tables["tt"].lookup("nfet", "gds", length, vgs, vds, vsb) == pytest.approx(reference["gds"], rel=0.01, abs=0)


def test_strong_inversion_capacitance_is_the_terminal_one(tables, measured):
    # BSIM4's own figures put this pfet's Cgd 20% low
    (device, length, vgs, vds, vsb), reference = measured["ff_hot"][3]
    assert device.name == "pfet"
    assert tables["ff_hot"].lookup("pfet", "cgd", length, vgs, vds, vsb) == pytest.approx(
        reference["cgd"], rel=0.01, abs=0)


def test_series_resistance_is_the_kits(tables):
    # rsh nrs on each side, with rsh and nrs as the kit's subcircuits give them for W = 10 um, nf = 2
    sheet = {"nfet": 89.1 * 2 / 10 + 443.5, "pfet": 361 * 2 / 10 + 1489}
    for corner in CORNERS:
        for device, listed in tables[corner].record["series_ohm_um"].items():
            for value in listed:
                assert value == pytest.approx(sheet[device] * 0.14 / 10 * devices.WIDTH, rel=1e-3)


def test_accuracy_study_runs(tmp_path):
    worst, reported, skipped = devices.accuracy(count=1, seed=7, scratch=tmp_path)
    assert skipped >= 0
    for device in DEVICES:
        for region in devices.REGIONS:
            for name in ("id", "cgg", "vth"):
                assert worst[(device, name, region)] < 0.02, (device, name, region)
    assert set(reported) <= set(worst)
    assert ("nfet", "vth", "weak") not in reported


def test_bsim4_figures_differ_from_the_terminal_ones(measured):
    # the reason the tables hold terminal figures, at the two strong-inversion points
    (device, *_), found = measured["tt"][1]
    assert device.name == "nfet" and found["reported"]["gds"] > 1.04 * found["gds"]
    (device, *_), found = measured["ff_hot"][3]
    assert device.name == "pfet" and found["reported"]["cgd"] < 0.85 * found["cgd"]


# hand calculations

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_weak_inversion_stays_below_one_over_n_ut(tables, corner, device):
    table = tables[corner]
    thermal = devices.Corner(corner, "tt", table.temp, table.vdd).thermal_voltage
    arrays = table.arrays
    gates = arrays[f"{device}.vgs"]
    drain = int(np.flatnonzero(np.abs(arrays[f"{device}.vds"] - 0.5) < 1e-9)[0])
    checked = 0
    for slot, length in enumerate(arrays[f"{device}.length"]):
        current = arrays[f"{device}.id"][slot, 0, :, drain]
        transconductance = arrays[f"{device}.gm"][slot, 0, :, drain]
        threshold = arrays[f"{device}.vth"][slot, 0, :, drain]
        # Short lvt pfets at ff_hot have a threshold near 0.1 V and no weak inversion
        # above Vgs = 0; the leakage floor lies far below 1e-13 A/um.
        weak = (gates <= threshold - 0.1) & (current > 1e-13)
        if weak.sum() < 3:
            continue
        checked += 1
        # slope factor from the table's own current, between neighbouring grid points
        slope = np.diff(np.log(current)) / np.diff(gates)
        middle = weak[:-1] & weak[1:]
        factor = 1 / (thermal * slope[middle])
        least = factor.min()
        assert 1.0 < least < 2.0, f"{device} L {length} at {corner}: n = {least:.3f}"
        ratio = transconductance[weak] / current[weak]
        where = f"{device} L {length} at {corner}"
        assert ratio.max() <= 1.03 / (least * thermal), f"{where}: gm/ID {ratio.max():.2f} over 1/(n UT)"
        # gm/ID at the midpoints against the slope of ln ID, which also catches a gm too small
        midpoints = 0.5 * (ratio[:-1] + ratio[1:])
        assert np.allclose(midpoints, slope[middle][:len(midpoints)], rtol=0.05), where
    assert checked >= 2, f"{device} at {corner}: fewer than two lengths reach weak inversion on the grid"


@pytest.mark.parametrize("corner", CORNERS)
def test_switch_resistance_against_gds_at_small_vds(tables, corner):
    table = tables[corner]
    resistance = table.switch_resistance(gate=1.5, source=0.55, length=0.15, width=40)
    # the switch table reads Vds / ID at 10 mV, half-way to which gds is looked up
    conductance = table.lookup("nfet", "gds", length=0.15, vgs=0.95, vds=0.005, vsb=0.55)
    assert resistance == pytest.approx(1 / (conductance * 40), rel=0.03)
    assert table.switch_resistance(1.5, 0.55, 0.15, 10) == pytest.approx(4 * resistance, rel=1e-12)


def test_switch_resistance_falls_with_gate_and_rises_with_source(tables):
    table = tables["tt"]
    assert table.switch_resistance(1.6, 0.55, 0.15) < table.switch_resistance(1.4, 0.55, 0.15)
    assert table.switch_resistance(1.5, 0.65, 0.15) > table.switch_resistance(1.5, 0.45, 0.15)


def test_derived_figures(tables):
    table = tables["tt"]
    point = ("nfet", 0.5, 0.55, 0.5, 0.0)
    gm = table.lookup(*point[:1], "gm", *point[1:])
    assert table.lookup("nfet", "gm_id", *point[1:]) == pytest.approx(gm / table.lookup("nfet", "id", *point[1:]))
    assert table.lookup("nfet", "gm_gds", *point[1:]) == pytest.approx(gm / table.lookup("nfet", "gds", *point[1:]))
    assert table.lookup("nfet", "ft", *point[1:]) == pytest.approx(
        gm / (2 * math.pi * table.lookup("nfet", "cgg", *point[1:])))
    with pytest.raises(DesignError, match="gm_id of nfet at tt is undefined at vds = 0 V"):
        table.lookup("nfet", "gm_id", 0.5, 0.55, 0.0, 0.0)


# corner order

@pytest.mark.parametrize("device", DEVICES)
def test_corner_order_of_the_tables(tables, device):
    currents = {}
    for corner in devices.corners():
        currents.setdefault(corner.process, tables[corner.name].lookup(device, "id", DEVICES[device].lengths[0],
                                                                       **devices.ORDER_BIAS))
    devices.corner_order(currents, device)
    swapped = dict(currents, ss=currents["ff"], ff=currents["ss"])
    with pytest.raises(DesignError, match="does not rise from ss"):
        devices.corner_order(swapped, device)


@pytest.mark.parametrize("values", [(1.0, 2.0, 2.0), (2.0, 1.0, 3.0), (1.0, 3.0, 2.0), (3.0, 2.0, 1.0)])
def test_corner_order_refuses_every_wrong_order(values):
    with pytest.raises(DesignError, match="does not rise"):
        devices.corner_order(dict(zip(("ss", "tt", "ff"), values)), "nfet")


def test_corner_order_needs_its_corners_and_numbers():
    devices.corner_order({"ss": 1.0, "tt": 1.0000001, "ff": 2.0}, "nfet")
    with pytest.raises(DesignError, match="no ff corner"):
        devices.corner_order({"ss": 1.0, "tt": 2.0}, "nfet")
    with pytest.raises(DesignError, match="not a number"):
        devices.corner_order({"ss": 1.0, "tt": float("nan"), "ff": 2.0}, "nfet")


# the corners and the kit

def test_corners_come_from_the_limits(tables):
    listed = devices.corners()
    assert [(corner.name, corner.process, corner.temp) for corner in listed] == [
        ("tt", "tt", 27), ("ss_cold", "ss", -40), ("ff_hot", "ff", 85), ("sf_cold", "sf", -40), ("fs_hot", "fs", 85)]
    for corner in listed:
        record = tables[corner.name].record
        assert record["corner"] == {"name": corner.name, "process": corner.process, "temp": corner.temp,
                                    "vdd": corner.vdd}
        assert record["ngspice"].startswith("ngspice-")
        assert record["models"].endswith("sky130.lib.spice")


@pytest.mark.parametrize(
    "case, message",
    [
        ("limits_garbled.toml", "not valid TOML"),
        ("limits_no_corner.toml", "lists no"),
        ("limits_bad_process.toml", "process 'xx' is not one of"),
        ("limits_string_temp.toml", "temp must be a number"),
        ("limits_missing_vdd.toml", "has no vdd"),
    ],
)
def test_bad_limits(case, message):
    with pytest.raises(DesignError, match=message):
        devices.corners(CASES / case)


def test_missing_limits(tmp_path):
    with pytest.raises(DesignError, match="does not exist"):
        devices.corners(tmp_path / "absent.toml")


def test_wrong_kit_name(tmp_path):
    with pytest.raises(DesignError, match="kit 'nokit' is not supported"):
        devices.build(tmp_path, kit_name="nokit")
    assert list(tmp_path.iterdir()) == []


def test_supply_off_the_grid():
    with pytest.raises(DesignError, match="not a whole number of 0.025 V steps"):
        devices.grid(devices.Corner("odd", "tt", 27, 1.01))


# lookups outside the tables and damaged files

@pytest.mark.parametrize(
    "point, message",
    [
        ({"vgs": 1.8 + 1e-6}, "vgs = 1.8 V is outside the table's range 0 to 1.8 V"),
        ({"vgs": -0.001}, "vgs = -0.001 V is outside"),
        ({"vds": 1.001}, "vds = 1.001 V is outside the table's range 0 to 1 V"),
        ({"vsb": 0.801}, "vsb = 0.801 V is outside the table's range 0 to 0.8 V"),
        ({"vsb": -0.001}, "vsb = -0.001 V is outside"),
        ({"length": 0.3}, "length = 0.3 um is not one of the table's lengths"),
    ],
)
def test_lookup_outside_the_grid(tables, point, message):
    arguments = {"length": 0.15, "vgs": 0.5, "vds": 0.5, "vsb": 0.0, **point}
    with pytest.raises(DesignError, match=message):
        tables["tt"].lookup("nfet", "id", **arguments)


def test_lookup_at_the_edges_of_the_grid(tables):
    table = tables["tt"]
    assert table.lookup("nfet", "id", 1.0, 1.8, 1.0, 0.8) > 0
    assert table.lookup("pfet", "id", 0.35, 0.0, 0.0, 0.0) == pytest.approx(0, abs=1e-15)
    with pytest.raises(DesignError, match="source = 0.29 V is outside"):
        table.switch_resistance(1.5, 0.29, 0.15)
    with pytest.raises(DesignError, match="gate = 1.81 V is outside"):
        table.switch_resistance(1.81, 0.5, 0.15)


def test_unknown_device_and_quantity(tables):
    with pytest.raises(DesignError, match="no device 'nfet_hv'"):
        tables["tt"].lookup("nfet_hv", "id", 0.15, 0.5, 0.5)
    with pytest.raises(DesignError, match="no quantity 'gmm'"):
        tables["tt"].lookup("nfet", "gmm", 0.15, 0.5, 0.5)


def copy_tables(tmp_path, corner="tt"):
    for suffix in ("npz", "json"):
        shutil.copy(devices.TABLES / f"{corner}.{suffix}", tmp_path / f"{corner}.{suffix}")
    return tmp_path


def test_missing_table(tmp_path):
    with pytest.raises(DesignError, match="no device table .*tt.npz; run make tables"):
        devices.Tables("tt", tmp_path)


def test_garbled_table(tmp_path):
    copy_tables(tmp_path)
    (tmp_path / "tt.npz").write_bytes(b"not a table\n")
    with pytest.raises(DesignError, match="cannot be read"):
        devices.Tables("tt", tmp_path)


def test_table_short_of_a_quantity(tmp_path):
    copy_tables(tmp_path)
    with np.load(tmp_path / "tt.npz") as data:
        arrays = {name: data[name] for name in data.files if name != "pfet.cdb"}
    np.savez(tmp_path / "tt.npz", **arrays)
    with pytest.raises(DesignError, match="holds no pfet.cdb"):
        devices.Tables("tt", tmp_path)


def test_table_with_a_damaged_array(tmp_path):
    copy_tables(tmp_path)
    with np.load(tmp_path / "tt.npz") as data:
        arrays = {name: data[name] for name in data.files}
    arrays["nfet.gm"] = arrays["nfet.gm"][:, :, :-1]
    np.savez(tmp_path / "tt.npz", **arrays)
    with pytest.raises(DesignError, match="nfet.gm is damaged"):
        devices.Tables("tt", tmp_path)


@pytest.mark.parametrize("record", ['{"corner": {"name": "tt", "vdd": 1.0}}', '["tt"]',
                                    '{"corner": {"name": "tt", "temp": "warm", "vdd": 1.0}}'])
def test_record_without_its_corner(tmp_path, record):
    copy_tables(tmp_path)
    (tmp_path / "tt.json").write_text(record)
    with pytest.raises(DesignError, match="does not name its corner"):
        devices.Tables("tt", tmp_path)


def test_table_of_another_corner(tmp_path):
    copy_tables(tmp_path)
    for suffix in ("npz", "json"):
        (tmp_path / f"tt.{suffix}").rename(tmp_path / f"ss_cold.{suffix}")
    with pytest.raises(DesignError, match="made for another corner"):
        devices.Tables("ss_cold", tmp_path)


# ngspice's output

@pytest.mark.parametrize(
    "case, message",
    [
        ("wrdata_garbled.txt", "cannot be read"),
        ("wrdata_other_vectors.txt", "does not hold the expected vectors"),
        ("wrdata_nan.txt", "not finite"),
    ],
)
def test_bad_wrdata(case, message):
    with pytest.raises(DesignError, match=message):
        devices.read_columns(CASES / case, ["v(g)", "v(d)"], "a test")


def test_missing_wrdata(tmp_path):
    with pytest.raises(DesignError, match="ngspice wrote no absent.txt"):
        devices.read_columns(tmp_path / "absent.txt", ["v(g)"], "a test")


def test_garbled_print():
    with pytest.raises(DesignError, match="a line that cannot be read"):
        devices.read_printed(CASES / "printed_garbled.txt", "a test")


def test_short_sweep(tmp_path):
    corner = devices.corners()[0]
    shutil.copytree(devices.TABLES / "runs" / f"{corner.name}-nfet", tmp_path / "run")
    devices.sweep_tables(tmp_path / "run", DEVICES["nfet"], corner, devices.grid(corner))
    path = tmp_path / "run" / "sweep3-1.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-5]))
    with pytest.raises(DesignError, match="has 3572 points, not 3577"):
        devices.sweep_tables(tmp_path / "run", DEVICES["nfet"], corner, devices.grid(corner))


def test_sweep_without_calibration(tmp_path):
    corner = devices.corners()[0]
    shutil.copytree(devices.TABLES / "runs" / f"{corner.name}-pfet", tmp_path / "run")
    (tmp_path / "run" / "calibration.txt").unlink()
    with pytest.raises(DesignError, match="ngspice wrote no calibration.txt"):
        devices.sweep_tables(tmp_path / "run", DEVICES["pfet"], corner, devices.grid(corner))


# interpolation

def test_cubic_is_exact_on_an_uneven_axis():
    points = np.array([0.0, 0.1, 0.25, 0.3, 0.7, 1.0])
    values = 2 - points + 3 * points ** 2 - 4 * points ** 3
    for x in (0.05, 0.27, 0.5, 0.99):
        found = devices.interpolate(values, [devices.stencil(points, x, "x", "V", "a test")], linear=True)
        assert found == pytest.approx(2 - x + 3 * x ** 2 - 4 * x ** 3, abs=1e-12)


def test_logarithm_is_exact_for_an_exponential():
    points = np.linspace(0, 1, 11)
    found = devices.interpolate(np.exp(7 * points), [devices.stencil(points, 0.437, "x", "V", "a test")])
    assert found == pytest.approx(math.exp(7 * 0.437), rel=1e-12)


def test_logarithm_along_the_gate_with_a_zero_current_column():
    # I = exp(7 vgs) vds, zero at vds = 0 as a current is; vds is the last axis
    gates, drains = np.linspace(0, 1, 11), np.array([0.0, 0.005, 0.01, 0.015, 0.02])
    values = np.exp(7 * gates)[:, None] * drains[None, :]
    stencils = [devices.stencil(gates, 0.437, "vgs", "V", "t"), devices.stencil(drains, 0.0083, "vds", "V", "t")]
    found = devices.interpolate(values, stencils, last_linear=True)
    assert found == pytest.approx(math.exp(7 * 0.437) * 0.0083, rel=1e-12)


def test_grid_points_and_short_axes():
    points = np.array([0.0, 0.5])
    assert devices.interpolate(np.array([1.0, 3.0]), [devices.stencil(points, 0.25, "x", "V", "t")], True) == 2.0
    three = np.array([0.0, 1.0, 2.0])
    assert devices.interpolate(three ** 2, [devices.stencil(three, 1.5, "x", "V", "t")], True) == pytest.approx(2.25)
    assert devices.interpolate(three ** 2, [devices.stencil(three, 1.0, "x", "V", "t")]) == 1.0
    with pytest.raises(DesignError, match="x = 2.001 V is outside"):
        devices.stencil(three, 2.001, "x", "V", "t")


# mismatch

@pytest.fixture(scope="module")
def mismatch():
    return devices.load_mismatch()


@pytest.mark.parametrize("device", DEVICES)
def test_mismatch_against_the_kits_coefficient(kit, mismatch, device):
    # the kit's _mm sections draw delvto = sw_mm_vth0 N(0, 1) / sqrt(W L), in V and um
    coefficient = pdk.model_parameters(kit)[f"sw_mm_vth0_sky130_fd_pr__{device}_01v8_lvt"]
    assert mismatch["avt_v_um"][device] == pytest.approx(coefficient, rel=0.10)
    rows = [row for row in mismatch["rows"] if row["device"] == device]
    assert len(rows) == len(devices.MISMATCH_SIZES[device])
    for row in rows:
        expected = coefficient / math.sqrt(row["area"])
        # three standard errors of a sigma from this many samples
        allowed = 3 / math.sqrt(2 * (row["samples"] - 1))
        assert abs(row["sigma_vth"] / expected - 1) <= allowed, row



def test_current_mismatch_below_threshold(mismatch):
    # Below threshold the current follows exp(-dVth gm/ID). Above it a threshold shift
    # also moves the mobility's field term, so the current is less sensitive than gm/ID
    # says; the lvt pfet at 0.55 V is there already and is left out.
    checked = 0
    for row in mismatch["rows"]:
        for entry in row["id"]:
            if entry["gm_id"] < 15:
                continue
            checked += 1
            assert entry["sigma_relative"] == pytest.approx(entry["gm_id"] * row["sigma_vth"], rel=0.15), row
    assert checked >= len(devices.MISMATCH_SIZES["nfet"])


def test_mismatch_runs_repeat(kit, tmp_path):
    corner = {corner.name: corner for corner in devices.corners()}[devices.MISMATCH_CORNER]
    run = devices.mismatch_runs()[0]
    spice.run(devices.mismatch_deck(kit, corner, run), tmp_path, "a repeated mismatch run")
    earlier = devices.TABLES / "runs" / f"mismatch-{run[0]}-{run[1]}"
    for name in ("bias0.txt", "bias1.txt"):
        assert (tmp_path / name).read_text() == (earlier / name).read_text()


def test_sigma_of_a_size(mismatch):
    avt = mismatch["avt_v_um"]["pfet"]
    assert devices.sigma_vth("pfet", 4, 0.5) == pytest.approx(avt / math.sqrt(2))
    with pytest.raises(DesignError, match="has no area"):
        devices.sigma_vth("pfet", 0, 0.5)


@pytest.mark.parametrize(
    "text, message",
    [
        ("not json", "cannot be read"),
        ('{"rows": [], "avt_v_um": {"nfet": 0.005, "pfet": 0.01}}', "holds no rows"),
        ('{"rows": [{}], "avt_v_um": {"nfet": -0.005, "pfet": 0.01}}', "A_VT of the nfet is -0.005"),
        ('{"rows": [{}], "avt_v_um": {"nfet": 0.005}}', "cannot be read: 'pfet'"),
    ],
)
def test_bad_mismatch_table(tmp_path, text, message):
    (tmp_path / "mismatch.json").write_text(text)
    with pytest.raises(DesignError, match=message):
        devices.load_mismatch(tmp_path)


def test_missing_mismatch_table(tmp_path):
    with pytest.raises(DesignError, match="no mismatch table"):
        devices.load_mismatch(tmp_path)


def test_report_lists_every_size():
    text = devices.report()
    rows = [line.split() for line in text.splitlines()]
    for name, sizes in devices.MISMATCH_SIZES.items():
        listed = [row[1] for row in rows if len(row) == 8 and row[0] == name]
        assert listed == [f"{width:g}/{length:g}" for width, length in sizes]
        lengths = [row[1] for row in rows if len(row) == 7 and row[0] == name]
        assert lengths == [f"{length:g}" for length in DEVICES[name].lengths]
    assert [row[0] for row in rows if len(row) == 7 and row[1] == "V"] == ["1.1", "1.5"]
    assert "A_VT of the pfet" in text


def test_rst_table_lines_up():
    text = devices.rst_table(["a", "long header"], [["wide cell", "1"]])
    assert text.splitlines() == ["=========  ===========", "a          long header", "=========  ===========",
                                 "wide cell  1", "=========  ==========="]


def test_plots(tmp_path):
    from jerboa import plots

    written = plots.plot(out=tmp_path)
    assert [path.name for path in written] == ["gm_id.png", "gm_gds.png", "ft.png", "switch.png", "mismatch.png"]
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_metadata_is_json(tables):
    for corner in CORNERS:
        record = json.loads((devices.TABLES / f"{corner}.json").read_text())
        assert record["grid_v"]["vds"][-1] == 1.0 and record["finger_um"] == devices.FINGER
