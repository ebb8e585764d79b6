import cmath
import math

import numpy as np
import pytest

from jerboa import DesignError, devices, model

THERMAL = 4 * model.BOLTZMANN * (27 + model.ZERO_CELSIUS)


def pulse_train_coefficients(phases):
    """Fourier coefficients of one switch's 1/M duty pulse train, by FFT of its samples."""
    points = phases << 14
    samples = np.zeros(points)
    samples[: points // phases] = 1.0
    return np.fft.fft(samples) / points


def lmatch(**changes):
    values = dict(lo_frequency=433e6, rsw=55.0, r_bb=1250.0, c_bb=15e-12, cin=3e-12, lin=35e-9,
                  rlin=2 * math.pi * 433e6 * 35e-9 / 30)
    values.update(changes)
    return model.FrontEnd(**values)


def resistive(**changes):
    values = dict(lo_frequency=433e6, rsw=55.0, r_bb=1250.0, c_bb=0.0, cin=0.0, lin=0.0)
    values.update(changes)
    return model.FrontEnd(**values)


# gamma and N from the Fourier series of the pulse train

@pytest.mark.parametrize("phases", [4, 8, 3])
def test_gamma_is_the_round_trip_of_the_fundamental(phases):
    # current into one node is c1 I, and the M staircase steps give back M c1 of it at the fundamental
    c = pulse_train_coefficients(phases)
    assert model.gamma(phases) == pytest.approx(phases * abs(c[1]) ** 2, rel=1e-6)


def test_four_phase_gamma_is_two_over_pi_squared():
    assert model.gamma(4) == pytest.approx(2 / math.pi ** 2, rel=1e-15)


@pytest.mark.parametrize("phases", [4, 8])
def test_noise_excess_sums_every_harmonic_that_folds(phases):
    c = pulse_train_coefficients(phases)
    points = len(c)
    folding = [n for n in range(-points // 2 + 1, points // 2) if (n - 1) % phases == 0]
    total = sum(abs(c[n]) ** 2 for n in folding)
    assert model.noise_excess(phases) == pytest.approx(total / abs(c[1]) ** 2, rel=1e-3)


def test_four_phase_noise_excess():
    assert model.noise_excess(4) == pytest.approx(1.234, abs=5e-4)
    assert model.noise_excess(4) == pytest.approx(math.pi ** 2 / 8, rel=1e-12)


def test_harmonic_orders_and_their_conjugation():
    assert model.harmonic_orders(4, 7) == [(3, True), (5, False), (7, True)]
    assert model.harmonic_orders(4, 6) == [(3, True), (5, False)]
    assert model.harmonic_orders(8, 17) == [(7, True), (9, False), (15, True), (17, False)]
    assert model.harmonic_orders(4, 2) == []


# Z_SH, Z_BACK and Zin

def test_z_sh_of_a_resistive_source_with_every_harmonic():
    front = resistive(highest=40001)
    assert front.z_sh() / (50 + 55) == pytest.approx(4.28, abs=5e-3)
    # the sum over all odd harmonics above the first is pi^2/8 - 1 = N - 1
    assert front.z_sh() == pytest.approx((50 + 55) / (model.noise_excess(4) - 1), rel=1e-4)


def test_z_sh_of_a_resistive_source_to_the_seventh():
    assert resistive().z_sh() / (50 + 55) == pytest.approx(5.83, abs=5e-3)
    assert resistive().z_sh() == pytest.approx((50 + 55) / (1 / 9 + 1 / 25 + 1 / 49), rel=1e-12)


def test_z_sh_written_out_for_the_l_match():
    front = lmatch()
    w0 = 2 * math.pi * 433e6

    def back(n):
        w = n * w0
        source = 50 + front.rlin + 1j * w * 35e-9
        shunt = 1 / (1j * w * 3e-12)
        return 55 + source * shunt / (source + shunt)

    expected = 1 / (1 / (9 * back(3).conjugate()) + 1 / (25 * back(5)) + 1 / (49 * back(7).conjugate()))
    assert front.z_sh() == pytest.approx(expected, rel=1e-12)
    # the conjugated 3rd harmonic dominates, and Cin makes Z_BACK(3 w0) capacitive
    assert back(3).imag < 0 and front.z_sh().imag > 0


def test_rin_limit():
    assert model.rin_limit(55, 1250) == pytest.approx(55 + 2 * 1250 / math.pi ** 2, rel=1e-12)
    front = resistive(highest=0)
    assert front.z_mixer(434e6) == pytest.approx(model.rin_limit(55, 1250), rel=1e-12)


def test_zin_written_out_for_the_l_match():
    front = lmatch()
    f = 434e6
    w = 2 * math.pi * f
    z_bb = 1 / (1 / 1250 + 1j * 2 * math.pi * 1e6 * 15e-12)
    mixer = 55 + 1 / (1 / (2 / math.pi ** 2 * z_bb) + 1 / front.z_sh())
    expected = front.rlin + 1j * w * 35e-9 + 1 / (1j * w * 3e-12 + 1 / mixer)
    assert front.z_in(f) == pytest.approx(expected, rel=1e-12)


def test_first_sizing_is_matched_near_fifty_ohm():
    front = lmatch()
    assert abs(front.z_in(434e6) - 50) < 15
    assert front.s11_db(434e6) < -13


def test_lin_moves_the_reactance_the_right_way():
    f = 434e6
    assert lmatch(lin=45e-9).z_in(f).imag > lmatch().z_in(f).imag > lmatch(lin=25e-9).z_in(f).imag
    assert lmatch(lin=45e-9).z_in(f).imag > 0 > lmatch(lin=25e-9).z_in(f).imag


def test_baseband_gain_of_a_norton_sum_behind_the_switch():
    # a second route to the same gain: the source as a Norton current behind the switch
    front = lmatch()
    f = 434e6
    w = 2 * math.pi * f
    source = 50 + front.rlin + 1j * w * 35e-9
    shunt = 1 / (1j * w * 3e-12)
    open_circuit = shunt / (source + shunt)
    back = 55 + source * shunt / (source + shunt)
    z_bb = 1 / (1 / 1250 + 1j * 2 * math.pi * 1e6 * 15e-12)
    admittance = 1 / back + 1 / front.z_sh() + 1 / (2 / math.pi ** 2 * z_bb)
    behind = open_circuit / back / admittance
    node = abs(behind) / (math.sin(math.pi / 4) / (math.pi / 4))
    assert front.baseband_gain(f) == pytest.approx(4 * node, rel=1e-9)


def test_baseband_gain_of_an_ideal_mixer():
    # no re-radiation, current-like drive: bb amplitude is 2 sinc(pi/4) R_BB / (R_BB gamma + ...) exactly
    front = resistive(highest=0, r_bb=1e6, rsw=1e-3, rsource=1e-3)
    assert front.baseband_gain(434e6) == pytest.approx(4 / (math.sin(math.pi / 4) / (math.pi / 4)), rel=1e-3)


# noise factor

def quiet_tia():
    # a TIA half whose own noise is negligible: large Gm and RF
    return model.TiaHalf(gmn=10.0, gmp=0.0, gdsn=1e-9, gdsp=1e-9, cgg_p=0.0, cp=0.0, rf=1e9)


def test_noise_factor_of_a_mixer_with_a_resistive_source():
    # Blocker Tolerant Software Defined Receivers, tutorial slides, "Mixer-First Receivers":
    # F = N (1 + Rsw / Rs) when the TIA adds nothing
    front = resistive(highest=40001)
    f = front.noise_factor(quiet_tia(), 434e6)
    assert f == pytest.approx(model.noise_excess(4) * (1 + 55 / 50), rel=1e-3)


def test_noise_factor_of_the_tia_in_a_resistive_mixer():
    # closed form for a resistive source: the node sees M (Rs + Rsw), its open-circuit
    # voltage is sinc(pi/M) of the source, and I adds bb0 - bb2 in amplitude
    front = resistive(highest=40001, c_bb=0.0)
    half = model.TiaHalf(gmn=0.5e-3, gmp=0.3e-3, gdsn=5e-6, gdsp=10e-6, cgg_p=40e-15, cp=2e-12, rf=8e3)
    z_e = 4 * (50 + 55)
    tia = half.referred_noise(z_e, THERMAL, 1e6)
    expected = model.noise_excess(4) * (1 + 55 / 50 + tia / (4 * THERMAL * 50))
    assert front.noise_factor(half, 434e6) == pytest.approx(expected, rel=1e-3)


def test_tia_noise_by_nodal_analysis():
    half = model.TiaHalf(gmn=0.5e-3, gmp=0.3e-3, gdsn=5e-6, gdsp=10e-6, cgg_p=40e-15, cp=2e-12, rf=8e3,
                         rb=20e6)
    z_e = 900 - 200j
    frequency = 1e6

    def output(current_in, current_out):
        # KCL of input and output with currents injected into each
        gm, ro, rf = half.gm, half.ro, half.rf
        matrix = np.array([[1 / z_e + 1 / rf, -1 / rf], [gm - 1 / rf, 1 / ro + 1 / rf]], dtype=complex)
        return np.linalg.solve(matrix, np.array([current_in, current_out], dtype=complex))[1]

    signal = output(1 / z_e, 0)  # a 1 V open-circuit source behind z_e
    drain = THERMAL * (1.6 * half.gmn + 0.8 * half.gmp)
    corner = 1 / abs(1 + 1j * 2 * math.pi * frequency * half.rb * (half.cp + half.cgg_p))
    drain += THERMAL * half.rb * corner ** 2 * half.gmp ** 2
    feedback = THERMAL / half.rf
    total = drain * abs(output(0, -1)) ** 2 + feedback * abs(output(1, -1)) ** 2
    assert half.referred_noise(z_e, THERMAL, frequency) == pytest.approx(total / abs(signal) ** 2, rel=1e-9)


def test_voltage_noise_of_a_fully_coupled_pair():
    # Blocker Tolerant Software Defined Receivers, tutorial slides, the inverter TIA: 4kT gamma / Gm
    half = model.TiaHalf(gmn=0.5e-3, gmp=0.3e-3, gdsn=5e-6, gdsp=10e-6, cgg_p=0.0, cp=1e-12, rf=8e3,
                         gamma_n=0.7, gamma_p=0.7)
    assert half.voltage_noise(THERMAL) == pytest.approx(THERMAL * 0.7 / 0.8e-3, rel=1e-12)


def test_voltage_noise_weighs_each_device_by_its_own_gamma():
    nfet = model.TiaHalf(gmn=0.5e-3, gmp=0.3e-3, gdsn=5e-6, gdsp=10e-6, cgg_p=0.0, cp=1e-12, rf=8e3,
                         gamma_n=1.6, gamma_p=0.8)
    swapped = model.TiaHalf(gmn=0.5e-3, gmp=0.3e-3, gdsn=5e-6, gdsp=10e-6, cgg_p=0.0, cp=1e-12, rf=8e3,
                            gamma_n=0.8, gamma_p=1.6)
    assert nfet.voltage_noise(THERMAL) == pytest.approx(THERMAL * (0.8e-3 + 0.24e-3) / 0.8e-3 ** 2, rel=1e-12)
    assert swapped.voltage_noise(THERMAL) == pytest.approx(THERMAL * (0.4e-3 + 0.48e-3) / 0.8e-3 ** 2, rel=1e-12)


def test_noise_factor_needs_a_tone_off_the_lo():
    with pytest.raises(DesignError, match="away from the LO"):
        lmatch().noise_factor(quiet_tia(), 433e6)


def test_noise_factor_needs_gain():
    half = model.TiaHalf(gmn=0.5e-3, gmp=0.0, gdsn=5e-6, gdsp=10e-6, cgg_p=0.0, cp=0.0, rf=1e3)
    with pytest.raises(DesignError, match="without gain"):
        lmatch().noise_factor(half, 434e6)


def test_noise_factor_is_four_phase_only():
    with pytest.raises(DesignError, match="four phases"):
        resistive(phases=8).noise_factor(quiet_tia(), 434e6)


# TIA

def test_tia_input_resistance_and_gain_by_nodal_analysis():
    half = model.TiaHalf(gmn=0.43e-3, gmp=0.24e-3, gdsn=5.5e-6, gdsp=12.3e-6, cgg_p=38e-15, cp=2e-12, rf=10e3)
    matrix = np.array([[1 / half.rf, -1 / half.rf], [half.gm - 1 / half.rf, 1 / half.ro + 1 / half.rf]])
    vin, vout = np.linalg.solve(matrix, np.array([1.0, 0.0]))
    assert half.r_bb == pytest.approx(vin, rel=1e-12)
    assert half.gain == pytest.approx(vout / vin, rel=1e-12)
    assert half.transimpedance == pytest.approx(vout, rel=1e-12)


def test_tia_coupling():
    half = model.TiaHalf(gmn=1e-3, gmp=1e-3, gdsn=1e-5, gdsp=1e-5, cgg_p=1e-12, cp=3e-12, rf=1e4)
    assert half.coupling == pytest.approx(0.75)
    assert half.gm == pytest.approx(1.75e-3)


def test_gain_null_at_gm_rf_of_one():
    # design review finding 7: the gain passes through zero where Gm RF = 1
    base = dict(gmn=0.6e-3, gmp=0.0, gdsn=5e-6, gdsp=10e-6, cgg_p=0.0, cp=0.0)
    assert model.TiaHalf(rf=1 / 0.6e-3, **base).gain == pytest.approx(0, abs=1e-12)
    assert model.TiaHalf(rf=0.5 / 0.6e-3, **base).gain > 0 > model.TiaHalf(rf=2 / 0.6e-3, **base).gain


def test_tia_half_from_the_tables():
    tables = devices.load("tt")
    half, point = model.tia_half(tables, 22e-6, (20, 0.5), (20, 0.5), cp=2e-12, rf=10e3, rb=20e6)
    assert tables.lookup("nfet", "id", 0.5, point["vin"], point["vin"]) * 20 == pytest.approx(22e-6, rel=1e-6)
    vsg = tables.vdd - point["vbp"]
    assert tables.lookup("pfet", "id", 0.5, vsg, tables.vdd - point["vin"]) * 20 == pytest.approx(22e-6, rel=1e-6)
    # the plan's 0.50 to 0.62 V input at 30 uA; at 22 uA a little lower
    assert 0.45 < point["vin"] < 0.62
    assert half.gm > half.gmn


def test_tia_half_current_out_of_reach():
    with pytest.raises(DesignError, match="outside"):
        model.tia_half(devices.load("tt"), 5e-3, (20, 0.5), (20, 0.5), cp=2e-12, rf=10e3)


def test_tia_half_needs_a_table_length():
    with pytest.raises(DesignError):
        model.tia_half(devices.load("tt"), 22e-6, (20, 0.4), (20, 0.5), cp=2e-12, rf=10e3)


# constant-gm reference

def test_constant_gm_resistance_and_current_agree():
    tables = devices.load("tt")
    resistance = model.constant_gm_resistance(tables, 0.5, 3.0, 4, 3.4e-6, 0.55)
    assert model.constant_gm_current(tables, 0.5, 3.0, 4, resistance, 0.55) == pytest.approx(3.4e-6, rel=1e-6)
    # the drop is the two nfets' gate voltage difference, with the wide one's body on the drop
    drop = 3.4e-6 * resistance
    wide = model.gate_voltage(tables, 0.5, 12.0, 3.4e-6, 0.55 - drop, drop)
    assert drop == pytest.approx(model.gate_voltage(tables, 0.5, 3.0, 3.4e-6) - wide, abs=1e-6)


def test_constant_gm_current_falls_as_the_resistor_grows():
    # in weak inversion gm = I / (n Vt) and gm R is fixed, so I goes nearly as 1 / R
    tables = devices.load("tt")
    low, high = (model.constant_gm_current(tables, 0.5, 3.0, 4, resistance, 0.55) for resistance in (15e3, 30e3))
    assert 1.6 < low / high < 2.4


def test_constant_gm_needs_a_positive_resistor():
    with pytest.raises(DesignError, match="resistance"):
        model.constant_gm_current(devices.load("tt"), 0.5, 3.0, 4, -1e3, 0.55)


# LO power

def test_series_and_switching_power():
    assert model.series(1e-12, 0.25e-12) == pytest.approx(0.2e-12)
    assert model.switching_power(1e-12, 1.0, 433e6) == pytest.approx(433e-6)
    assert model.lo_power(1e-12, 0.25e-12, 0.05e-12, 1.0, 433e6) == pytest.approx(4 * 0.25e-12 * 433e6)


# garbled inputs

@pytest.mark.parametrize("name, value", [
    ("rsw", -1.0), ("rsw", 0.0), ("rsw", math.nan), ("r_bb", math.inf), ("lo_frequency", 0.0),
    ("cin", -1e-12), ("lin", math.nan), ("rsource", "50"), ("c_bb", True), ("rlin", -0.1),
])
def test_front_end_rejects(name, value):
    with pytest.raises(DesignError, match=name.replace("_", ".").split(".")[0] if name != "lo_frequency"
                       else "LO frequency"):
        lmatch(**{name: value})


@pytest.mark.parametrize("phases", [1, 0, 2.5, True, "4"])
def test_phase_count_rejects(phases):
    with pytest.raises(DesignError, match="phases"):
        model.gamma(phases)


@pytest.mark.parametrize("highest", [-1, 7.0, None])
def test_highest_harmonic_rejects(highest):
    with pytest.raises(DesignError, match="highest harmonic"):
        model.harmonic_orders(4, highest)


@pytest.mark.parametrize("frequency", [0.0, -434e6, math.nan])
def test_impedance_at_a_bad_frequency(frequency):
    with pytest.raises(DesignError, match="frequency"):
        lmatch().z_in(frequency)


@pytest.mark.parametrize("name, value", [("gmn", 0.0), ("gdsn", -1e-6), ("rf", math.nan), ("cp", -1e-12),
                                         ("rb", 0.0), ("rb", -5.0), ("gamma_n", 0.0),
                                         ("gamma_p", math.nan)])
def test_tia_half_rejects(name, value):
    values = dict(gmn=0.5e-3, gmp=0.3e-3, gdsn=5e-6, gdsp=10e-6, cgg_p=40e-15, cp=2e-12, rf=8e3)
    values[name] = value
    with pytest.raises(DesignError, match=name):
        model.TiaHalf(**values)


def test_temperature_below_absolute_zero():
    with pytest.raises(DesignError, match="absolute zero"):
        lmatch().noise_factor(quiet_tia(), 434e6, temperature=-300)


def test_parallel_of_an_open():
    assert model.parallel(math.inf, 100) == pytest.approx(100)
    assert model.parallel(math.inf, math.inf) == math.inf
    assert cmath.isclose(model.parallel(100, 100j), 1 / (1 / 100 + 1 / 100j))


# worked example

def test_committed_example_is_the_generators():
    committed = (model.ROOT / "doc" / "model_example.rst").read_text()
    assert model.GENERATED in committed
    assert committed.endswith(model.report())


def test_example_at_tt_is_matched_with_gain():
    rows = {name: value for name, value, _ in model.example("tt")}
    assert rows["S11"] < -10
    assert rows["conversion gain"] > 20
    assert rows["Gm RF"] >= 3


def test_example_without_tables_fails(tmp_path, capsys):
    assert model.main(["example", "--tables", str(tmp_path / "none")]) == 2
    assert "run make tables" in capsys.readouterr().err


# the switched network solved over its harmonics

def test_solved_network_with_held_nodes_is_the_closed_form():
    # With Cbb large at the LO harmonics the nodes hold, and the solution must be the
    # paper's equations (1) to (3) with every harmonic that it keeps.
    for front in (lmatch(c_bb=2e-9, highest=4 * model.SOLVED_GROUPS + 1),
                  resistive(c_bb=2e-9, highest=4 * model.SOLVED_GROUPS + 1)):
        solution = front.solved(433e6 + 50e3)
        assert solution.z_in == pytest.approx(front.z_in(433e6 + 50e3), rel=2e-3)
        assert solution.baseband_gain == pytest.approx(front.baseband_gain(433e6 + 50e3), rel=2e-3)


def test_solved_network_converges_in_its_harmonic_groups():
    front = lmatch()
    coarse, fine = front.solved(434e6), front.solved(434e6, groups=4 * model.SOLVED_GROUPS)
    assert coarse.z_in == pytest.approx(fine.z_in, rel=5e-3)
    assert coarse.baseband_gain == pytest.approx(fine.baseband_gain, rel=5e-3)


def test_solved_reflection_is_its_impedance():
    solution = lmatch().solved(434e6)
    assert solution.s11 == pytest.approx((solution.z_in - 50) / (solution.z_in + 50), rel=1e-12)


@pytest.mark.parametrize("groups", [0, -3, 2.0, True])
def test_solved_network_rejects_group_counts(groups):
    with pytest.raises(DesignError, match="harmonic groups"):
        lmatch().solved(434e6, groups=groups)
