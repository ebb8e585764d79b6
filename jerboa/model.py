"""Equation model of the mixer-first front end: input impedance, gain, noise, LO power and delay."""

import argparse
import cmath
import math
from bisect import bisect_right
from dataclasses import dataclass, field

from pathlib import Path

import numpy as np

from jerboa import DesignError, command, devices

ROOT = Path(__file__).resolve().parent.parent

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Drain noise over 4kT gm of the kit's BSIM4 models near the TIA's bias, far from the
# long-channel 2/3. tests/test_model_tia.py measures 1.3 to 1.7 for the nfet and 0.6 to 0.9
# for the pfet over the corners.
GAMMA_NFET = 1.6
GAMMA_PFET = 0.8

# The plan and the four-phase paper, equation (2), keep the 3rd, 5th and 7th harmonics.
HIGHEST_HARMONIC = 7
# harmonic groups of M of the solved switched network, up to the 401st harmonic
SOLVED_GROUPS = 100


# argument checks

def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise DesignError(f"{name} must be finite, not {value!r}")
    return float(value)


def positive(name, value):
    value = finite(name, value)
    if value <= 0:
        raise DesignError(f"{name} must be positive, not {value:g}")
    return value


def nonnegative(name, value):
    value = finite(name, value)
    if value < 0:
        raise DesignError(f"{name} must not be negative, not {value:g}")
    return value


def phase_count(phases):
    if isinstance(phases, bool) or not isinstance(phases, int) or phases < 2:
        raise DesignError(f"a mixer needs a whole number of at least 2 phases, not {phases!r}")
    return phases


def parallel(*impedances):
    """Impedances in parallel; an infinite one is an open circuit."""
    admittance = sum(0 if cmath.isinf(z) else 1 / z for z in impedances)
    return math.inf if admittance == 0 else 1 / admittance


# mixer factors

def sinc(x):
    return 1.0 if x == 0 else math.sin(x) / x


def gamma(phases=4):
    """Round-trip conversion factor of an M-phase mixer with 1/M duty, 2/pi^2 for four phases."""
    phases = phase_count(phases)
    return sinc(math.pi / phases) ** 2 / phases


def noise_excess(phases=4):
    """N = 1 / sinc^2(pi/M), the noise folded from the LO harmonics onto the fundamental's."""
    return 1 / sinc(math.pi / phase_count(phases)) ** 2


def harmonic_orders(phases=4, highest=HIGHEST_HARMONIC):
    """(n, conjugated) for the harmonics n = kM - 1 and kM + 1 up to highest.

    Harmonics kM - 1 fold from the other side of their carrier, so their impedance is conjugated.
    """
    phases = phase_count(phases)
    if isinstance(highest, bool) or not isinstance(highest, int) or highest < 0:
        raise DesignError(f"the highest harmonic must be a whole number, not {highest!r}")
    orders = []
    k = 1
    while k * phases - 1 <= highest:
        orders.append((k * phases - 1, True))
        if k * phases + 1 <= highest:
            orders.append((k * phases + 1, False))
        k += 1
    return orders


# signal path

@dataclass(frozen=True)
class FrontEnd:
    """Source, L-match and mixer at one LO frequency; resistances in ohm, L in H, C in F."""

    lo_frequency: float
    rsw: float
    r_bb: float
    c_bb: float
    cin: float
    lin: float
    rlin: float = 0.0
    rsource: float = 50.0
    phases: int = 4
    highest: int = HIGHEST_HARMONIC
    orders: tuple = field(init=False, repr=False)

    def __post_init__(self):
        positive("LO frequency", self.lo_frequency)
        for name in ("rsw", "r_bb", "rsource"):
            positive(name, getattr(self, name))
        for name in ("c_bb", "cin", "lin", "rlin"):
            nonnegative(name, getattr(self, name))
        object.__setattr__(self, "orders", tuple(harmonic_orders(self.phases, self.highest)))

    def inputs(self):
        return {name: getattr(self, name) for name in ("lo_frequency", "rsw", "r_bb", "c_bb", "cin", "lin", "rlin",
                                                       "rsource", "phases", "highest")}

    def omega(self, frequency):
        return 2 * math.pi * positive("frequency", frequency)

    def shunt(self, frequency):
        """Cin, an open circuit when there is none."""
        return math.inf if self.cin == 0 else 1 / (1j * self.omega(frequency) * self.cin)

    def source(self, frequency):
        """The source with Lin and its loss, seen from the rf node."""
        return self.rsource + self.rlin + 1j * self.omega(frequency) * self.lin

    def z_back(self, frequency):
        """The four-phase paper, equation (3): the source seen back through one switch."""
        return self.rsw + parallel(self.source(frequency), self.shunt(frequency))

    def z_sh(self):
        """The four-phase paper, equation (2): harmonic re-radiation as one shunt impedance."""
        admittance = 0
        for order, conjugated in self.orders:
            back = self.z_back(order * self.lo_frequency)
            admittance += 1 / (order ** 2 * (back.conjugate() if conjugated else back))
        return math.inf if admittance == 0 else 1 / admittance

    def z_bb(self, frequency):
        """Baseband load of one node at the offset from the LO: R_BB with Cbb."""
        offset = frequency - self.lo_frequency
        if self.c_bb == 0 or offset == 0:
            return complex(self.r_bb)
        return parallel(self.r_bb, 1 / (1j * 2 * math.pi * offset * self.c_bb))

    def z_mixer(self, frequency):
        """Rsw + gamma Z_BB(w - w0) || Z_SH, the mixer seen from the rf node."""
        return self.rsw + parallel(gamma(self.phases) * self.z_bb(frequency), self.z_sh())

    def z_in(self, frequency):
        """The four-phase paper, equation (1), with the loss of Lin, at the 50 ohm reference plane."""
        return self.rlin + 1j * self.omega(frequency) * self.lin + parallel(self.shunt(frequency),
                                                                            self.z_mixer(frequency))

    def s11(self, frequency):
        z = self.z_in(frequency)
        return (z - self.rsource) / (z + self.rsource)

    def s11_db(self, frequency):
        return 20 * math.log10(abs(self.s11(frequency)))

    def transfer(self, frequency):
        """Baseband node amplitude over the source's open-circuit voltage, for a tone at frequency.

        The staircase of baseband voltages has the fundamental sinc(pi/M) V_bb behind Rsw.
        """
        z_mixer = self.z_mixer(frequency)
        node = parallel(self.shunt(frequency), z_mixer)
        rf = node / (self.source(frequency) + node)
        behind = rf * (z_mixer - self.rsw) / z_mixer
        return abs(behind) / sinc(math.pi / self.phases)

    def solved(self, frequency, groups=SOLVED_GROUPS):
        return solved(self, frequency, groups)

    def baseband_gain(self, frequency):
        """Differential baseband amplitude (bb0 - bb2) over the source's available voltage."""
        self.four_phases("the differential baseband gain")
        return 4 * self.transfer(frequency)

    def harmonic_gain(self, frequency, order):
        """I output amplitude over the available voltage of a source tone at LO harmonic order.

        The tone sits where it folds onto the same IF as a tone at frequency near the LO:
        order f0 plus the offset for kM + 1, minus it for kM - 1. Order 1 is the baseband gain.
        """
        self.four_phases("the harmonic gain")
        branches = self.branches(frequency)
        found = [row for row in branches if row[0] == order]
        if not found:
            raise DesignError(f"harmonic {order!r} is not one that the model keeps: "
                              f"{', '.join(str(row[0]) for row in branches)}")
        _, branch, divider = found[0]
        admittance = sum(1 / b for _, b, _ in branches) + 1 / (gamma(self.phases) * self.z_bb(frequency))
        return 4 * abs(divider) * order / abs(branch) / abs(admittance) / sinc(math.pi / self.phases)

    def four_phases(self, what):
        if self.phases != 4:
            raise DesignError(f"{what} is written for four phases, not {self.phases}")

    # noise, as a Norton sum over the harmonic branches behind the switch

    def branches(self, frequency):
        """(order, branch impedance n^2 Z_BACK, source divider) of the fundamental and each harmonic."""
        offset = frequency - self.lo_frequency
        rows = [(1, self.z_back(frequency), self.divider(frequency))]
        for order, conjugated in self.orders:
            # a conjugated harmonic sits on the far side of its carrier
            at = order * self.lo_frequency + (-offset if conjugated else offset)
            back = self.z_back(at)
            rows.append((order, order ** 2 * (back.conjugate() if conjugated else back), self.divider(at)))
        return rows

    def divider(self, frequency):
        """Open-circuit rf node voltage over the source voltage."""
        shunt = self.shunt(frequency)
        if cmath.isinf(shunt):
            return 1.0
        return shunt / (self.source(frequency) + shunt)

    def behind_switch(self, frequency):
        """Impedance seen back from behind the switch: Z_BACK || Z_SH."""
        return 1 / sum(1 / branch for _, branch, _ in self.branches(frequency))

    def noise_factor(self, tia, frequency, temperature=27.0):
        """DSB noise factor of the I output for a tone at frequency, a TIA half on every baseband node.

        Source, Lin loss and switch noise reach the baseband from every harmonic branch. The
        TIA's noise is referred through the baseband source impedance of the mixer and Cbb.
        """
        self.four_phases("the noise factor")
        kelvin = finite("temperature", temperature) + ZERO_CELSIUS
        if kelvin <= 0:
            raise DesignError(f"temperature {temperature} C is below absolute zero")
        thermal = 4 * BOLTZMANN * kelvin
        offset = abs(frequency - self.lo_frequency)
        if offset == 0:
            raise DesignError("the noise factor needs a tone away from the LO")
        branches = self.branches(frequency)
        admittance = sum(1 / branch for _, branch, _ in branches)

        def referred(order, branch, density):
            return order ** 2 * density / abs(branch) ** 2

        source = sum(referred(n, b, thermal * self.rsource * abs(d) ** 2) for n, b, d in branches)
        lin = sum(referred(n, b, thermal * self.rlin * abs(d) ** 2) for n, b, d in branches)
        switch = sum(referred(n, b, thermal * self.rsw) for n, b, _ in branches)
        order, branch, divider = branches[0]
        fundamental = referred(order, branch, thermal * self.rsource * abs(divider) ** 2)
        # Norton currents behind the switch over |Y|^2 are voltages there, and 1 / sinc(pi/M)
        # takes them to one baseband node; Cbb divides that node's open-circuit voltage.
        mixer_side = self.behind_switch(frequency) / gamma(self.phases)
        cbb = math.inf if self.c_bb == 0 else 1 / (1j * 2 * math.pi * offset * self.c_bb)
        held = 1.0 if cmath.isinf(cbb) else abs(cbb / (mixer_side + cbb)) ** 2
        node = fundamental * held / (abs(admittance) ** 2 * sinc(math.pi / self.phases) ** 2)
        tia = tia.referred_noise(parallel(mixer_side, cbb), thermal, offset)
        # The mixer's noise is correlated between bb0 and bb2 and adds in amplitude on the I
        # output, from both sidebands; the noise of the two TIA halves adds in power.
        return (source + lin + switch) / fundamental + tia / (4 * node)

    def noise_figure_db(self, tia, frequency, temperature=27.0):
        return 10 * math.log10(self.noise_factor(tia, frequency, temperature))

    def gain(self, tia, frequency):
        """Differential TIA output over the source's available voltage."""
        return self.baseband_gain(frequency) * abs(tia.gain)

    def gain_db(self, tia, frequency):
        return 20 * math.log10(self.gain(tia, frequency))


# The paper's model holds each baseband node at its IF voltage over an LO period. At
# Cbb = 15 pF, 1 / (w0 Cbb) is 24 ohm, comparable with Rsw, so the nodes ripple at the LO
# harmonics and Zin moves by several percent. The switched network solved over its
# harmonics keeps that ripple and every re-radiated harmonic.
@dataclass(frozen=True)
class Solution:
    z_mixer: complex
    z_in: complex
    s11: complex
    baseband_gain: float
    # I output gain of a source tone at each LO harmonic that folds onto the same IF
    harmonic_gain: dict


def solved(front, frequency, groups=SOLVED_GROUPS):
    """Ideal switches with exact 1/M windows, solved as a harmonic transfer matrix.

    The rf current flows at f + m f0 for m a multiple of M; the baseband nodes hold every
    f + p f0. Each switch window has Fourier coefficients sinc(n/M) / M exp(-j pi n / M).
    """
    front.four_phases("the solved switched network")
    if isinstance(groups, bool) or not isinstance(groups, int) or groups < 1:
        raise DesignError(f"the solved network needs a whole number of harmonic groups, not {groups!r}")
    phases = front.phases
    f0 = front.lo_frequency
    frequency = positive("frequency", frequency)
    rf = np.arange(-groups, groups + 1) * phases
    baseband = np.arange(-groups * phases - phases, groups * phases + phases + 1)

    def window(n):
        return np.sinc(n / phases) / phases * np.exp(-1j * np.pi * n / phases)

    def load(x):
        # R_BB with Cbb at a signed frequency; negative frequencies are conjugates
        return 1 / (1 / front.r_bb + 2j * np.pi * x * front.c_bb)

    def source(x):
        z = front.rsource + front.rlin + 2j * np.pi * x * front.lin
        return z if front.cin == 0 else 1 / (1 / z + 2j * np.pi * x * front.cin)

    coupling = phases * (window(rf[:, None] - baseband[None, :]) * load(frequency + baseband * f0)[None, :]) @ \
        window(baseband[:, None] - rf[None, :])
    thevenin = source(frequency + rf * f0)
    matrix = coupling + np.diag(front.rsw + thevenin)
    # a unit Thevenin voltage at the fundamental and at each kept harmonic
    centre = groups
    orders = {1: centre}
    for order, conjugated in front.orders:
        index = centre + (-(order + 1) if conjugated else order - 1) // phases
        if 0 <= index < len(rf):
            orders[order] = index
    drives = np.zeros((len(rf), len(orders)), dtype=complex)
    for column, index in enumerate(orders.values()):
        drives[index, column] = 1.0
    currents = np.linalg.solve(matrix, drives)
    z_mixer = 1 / currents[centre, 0] - thevenin[centre]
    w = 2 * np.pi * frequency
    z_in = front.rlin + 1j * w * front.lin + parallel(front.shunt(frequency), z_mixer)
    # node 0 at the IF for each drive, times the source's divider at that drive's frequency
    nodes = load(frequency - f0) * (window(-1 - rf) @ currents)
    gains = {}
    for column, (order, index) in enumerate(orders.items()):
        at = abs(frequency + rf[index] * f0)
        gains[order] = 4 * float(abs(nodes[column] * front.divider(at)))
    s11 = (z_in - front.rsource) / (z_in + front.rsource)
    return Solution(complex(z_mixer), complex(z_in), complex(s11), gains[1], gains)


def rin_limit(rsw, r_bb, phases=4):
    """Rin = Rsw + gamma R_BB, the mixer with large Cbb and no harmonic loss."""
    return positive("rsw", rsw) + gamma(phases) * positive("r_bb", r_bb)


# baseband TIA half: complementary inverter, nfet gate at the input, pfet coupled through Cp

@dataclass(frozen=True)
class TiaHalf:
    """Small-signal figures of one half in S, F and ohm."""

    gmn: float
    gmp: float
    gdsn: float
    gdsp: float
    cgg_p: float
    cp: float
    rf: float
    rb: float = math.inf
    gamma_n: float = GAMMA_NFET
    gamma_p: float = GAMMA_PFET

    def __post_init__(self):
        for name in ("gmn", "gdsn", "gdsp", "rf", "gamma_n", "gamma_p"):
            positive(name, getattr(self, name))
        for name in ("gmp", "cgg_p", "cp"):
            nonnegative(name, getattr(self, name))
        if not (self.rb == math.inf or positive("rb", self.rb) > 0):
            raise DesignError(f"rb must be positive, not {self.rb!r}")

    @property
    def coupling(self):
        """k = Cp / (Cp + Cgg_p), the share of the input signal on the pfet gate."""
        total = self.cp + self.cgg_p
        return 0.0 if total == 0 else self.cp / total

    @property
    def gm(self):
        return self.gmn + self.coupling * self.gmp

    @property
    def ro(self):
        return 1 / (self.gdsn + self.gdsp)

    @property
    def r_bb(self):
        """Input resistance (RF + ro) / (1 + Gm ro)."""
        return (self.rf + self.ro) / (1 + self.gm * self.ro)

    @property
    def gain(self):
        """Voltage gain from input to output, (Gm RF - 1) / (1 + RF / ro), inverting."""
        return -(self.gm * self.rf - 1) / (1 + self.rf / self.ro)

    @property
    def transimpedance(self):
        return self.gain * self.r_bb

    def drain_noise(self, thermal):
        return thermal * (self.gamma_n * self.gmn + self.gamma_p * self.gmp)

    def voltage_noise(self, thermal):
        """Input-referred drain noise 4kT (gamma_n gmn + gamma_p gmp) / Gm^2, 4kT gamma / Gm for one gamma and k = 1."""
        return self.drain_noise(thermal) / self.gm ** 2

    def referred_noise(self, z_e, thermal, frequency):
        """Noise of the half as an open-circuit voltage density in series with the source z_e."""
        loop = self.gm * self.rf - 1
        if loop <= 0:
            raise DesignError(f"Gm RF = {self.gm * self.rf:.2f} leaves the TIA without gain")
        drain = self.drain_noise(thermal)
        if self.rb != math.inf:
            # bias resistor noise at the pfet gate, filtered by Rb and the gate's capacitance
            corner = 1 / abs(1 + 1j * 2 * math.pi * frequency * self.rb * (self.cp + self.cgg_p))
            drain += thermal * self.rb * corner ** 2 * self.gmp ** 2
        drain_part = drain * abs((self.rf + z_e) / loop) ** 2
        feedback_part = thermal / self.rf * abs(self.rf * (self.gm * z_e + 1) / loop) ** 2
        return drain_part + feedback_part


def tia_half(tables, current, nfet, pfet, cp, rf, rb=math.inf, vdd=None):
    """A TIA half at a current per half from the device tables.

    nfet and pfet are (width, length) in um. RF carries no DC current, so the input and output
    sit at the nfet's Vgs at that current, and the pfet's gate is set to deliver it.
    """
    current = positive("TIA current", current)
    vdd = tables.vdd if vdd is None else positive("vdd", vdd)
    (wn, ln), (wp, lp) = nfet, pfet
    positive("nfet width", wn)
    positive("pfet width", wp)

    def nfet_current(v):
        return tables.lookup("nfet", "id", ln, v, v) * wn

    vout = rising_root(nfet_current, current, 0.05, vdd, "the nfet's gate voltage")

    def pfet_current(v):
        return tables.lookup("pfet", "id", lp, v, vdd - vout) * wp

    vsg = rising_root(pfet_current, current, 0.05, vdd, "the pfet's source-gate voltage")
    figures = {
        "gmn": tables.lookup("nfet", "gm", ln, vout, vout) * wn,
        "gdsn": tables.lookup("nfet", "gds", ln, vout, vout) * wn,
        "gmp": tables.lookup("pfet", "gm", lp, vsg, vdd - vout) * wp,
        "gdsp": tables.lookup("pfet", "gds", lp, vsg, vdd - vout) * wp,
        "cgg_p": tables.lookup("pfet", "cgg", lp, vsg, vdd - vout) * wp,
    }
    half = TiaHalf(cp=cp, rf=rf, rb=rb, **figures)
    return half, {"vin": vout, "vbp": vdd - vsg, "current": current}


def rising_root(function, target, low, high, what, steps=40, unit="V"):
    """Bisection of a rising function for target between low and high."""
    if not function(low) < target < function(high):
        raise DesignError(f"{what} for {target:.3g} lies outside {low:g} to {high:g} {unit}")
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# bias

def gate_voltage(tables, length, width, current, vds=None, vsb=0.0):
    """Vgs at which an lvt nfet of width um carries current; without vds the nfet is a diode."""
    def carried(vgs):
        return tables.lookup("nfet", "id", length, vgs, vgs if vds is None else vds, vsb) * width
    return rising_root(carried, positive("current", current), 0.0, tables.vdd, "the nfet's gate voltage")


def constant_gm_excess(tables, length, unit, ratio, current, drop, vds):
    """The resistor's drop less the gate voltage difference of a beta multiplier's two nfets.

    The unit nfet is a diode and the wide one, ratio times as wide, has its source on the
    resistor, so its body effect is in its Vgs. The excess rises with the drop.
    """
    wide = gate_voltage(tables, length, unit * ratio, current, vds - drop, drop)
    return drop - (gate_voltage(tables, length, unit, current) - wide)


def constant_gm_resistance(tables, length, unit, ratio, current, vds):
    """Source resistor in ohm that sets both branches of a beta multiplier at current."""
    # half the diode's Vgs is far past any ratio's gate voltage difference
    highest = gate_voltage(tables, length, unit, current) / 2
    drop = rising_root(lambda value: constant_gm_excess(tables, length, unit, ratio, current, value, vds), 0.0,
                       0.0, highest, "the constant-gm resistor's drop")
    return drop / current


def constant_gm_current(tables, length, unit, ratio, resistance, vds, low=0.05e-6, high=50e-6):
    """Current in A of both branches of a beta multiplier with a source resistor of resistance."""
    # a drop of 0.3 V is far past any ratio's gate voltage difference, and within the tables' vsb
    high = min(high, 0.3 / positive("resistance", resistance))
    return rising_root(lambda current: constant_gm_excess(tables, length, unit, ratio, current,
                                                          current * resistance, vds), 0.0, low, high,
                       "the constant-gm current", steps=60, unit="A")


# LO chain

def switch_gate_capacitance(tables, length, width, level, low, high, points=17):
    """Gate capacitance in F of a switch averaged over its gate's swing from low to high over its source.

    Source and drain sit at level, so the body is level below them.
    """
    steps = [low + (high - low) * index / (points - 1) for index in range(points)]
    return width * sum(tables.lookup("nfet", "cgg", length, vgs, 0.0, level) for vgs in steps) / points


def series(first, second):
    """Two capacitances in series, as Cc with the switch gate."""
    positive("capacitance", first)
    positive("capacitance", second)
    return first * second / (first + second)


def switching_power(capacitance, swing, frequency):
    """C V^2 f of a node charged through the swing once per period."""
    return nonnegative("capacitance", capacitance) * finite("swing", swing) ** 2 * positive(
        "frequency", frequency)


def bias_power(swing, rb, duty):
    """Power in Rb of a gate that swings by swing about Vb, high for duty of each period; none without Rb.

    Rb carries no DC current, so the gate's mean sits at Vb and the mean square of the
    square wave about it is duty (1 - duty) swing^2.
    """
    duty = finite("duty", duty)
    if not 0 < duty < 1:
        raise DesignError(f"a duty must lie between 0 and 1, not {duty:g}")
    swing = finite("swing", swing)
    return 0.0 if rb == math.inf else swing ** 2 * duty * (1 - duty) / positive("rb", rb)


def lo_power(cc, c_gate, c_driver, vdd, frequency, phases=4, rb=math.inf, duty=None):
    """LO drive power of all phases into Cc in series with the switch gate, plus the driver's own node.

    With rb, each phase's bias resistor adds its share: the gate swings by VDD Cc / (Cc + Cg)
    and is high for 1/phases of the period unless duty says otherwise.
    """
    phases = phase_count(phases)
    load = series(cc, c_gate) + nonnegative("driver capacitance", c_driver)
    swing = vdd * cc / (cc + c_gate)
    bias = bias_power(swing, rb, 1 / phases if duty is None else duty)
    return phases * (switching_power(load, vdd, frequency) + bias)


# inverter delay

# 0 to 100% ramp time of a chain's input unless given
INPUT_TRANSITION = 50e-12
# time steps in the C VDD / I of the fastest stage
STEPS_PER_STAGE = 20
# every node has settled within this share of the supply from its rail
SETTLED = 0.002
# points of a capacitance's average over the swing
SWING_POINTS = 8
# threshold offset in V of the numerical delay sensitivity
THRESHOLD_STEP = 0.005
EDGES = ("rise", "fall")
# figures of a device that the chain integration reads
FIGURES = ("id", "cdb", "cgd", "cgg")


@dataclass(frozen=True)
class Inverter:
    """One CMOS inverter; nfet and pfet are (width, length) in um, widths in total."""

    nfet: tuple
    pfet: tuple

    def __post_init__(self):
        for name in ("nfet", "pfet"):
            size = getattr(self, name)
            if not isinstance(size, tuple) or len(size) != 2:
                raise DesignError(f"the {name} of an inverter is (width, length) in um, not {size!r}")
            positive(f"{name} width", size[0])
            positive(f"{name} length", size[1])

    def scaled(self, factor):
        factor = positive("scale", factor)
        return Inverter((self.nfet[0] * factor, self.nfet[1]), (self.pfet[0] * factor, self.pfet[1]))


class Surface:
    """ID, Cdb, Cgd and Cgg in A and F of a device of width um over |Vgs| and |Vds| at Vsb = 0.

    Bilinear on the table's grid, which is fine enough for a delay. shift raises the
    threshold by that many V, of which share(|Vgs|) moves the device as a gate shift
    would. Below Vds = 0 drain and source trade places for the current, and the
    capacitances are held at their values at Vds = 0.
    """

    def __init__(self, tables, device, width, length, shift=0.0, share=None):
        lengths, bulk, gates, drains = tables.axes(device)
        slot = int(devices.length_stencil(lengths, length, f"{device} at {tables.corner}")[0][0])
        if abs(bulk[0]) > 1e-9:
            raise DesignError(f"the {device} table at {tables.corner} does not start at Vsb = 0")
        self.gates, self.drains = gates.tolist(), drains.tolist()
        self.values = [(tables.arrays[f"{device}.{name}"][slot, 0] * width).tolist() for name in FIGURES]
        self.shift = finite("threshold shift", shift)
        self.share = share

    def __call__(self, vgs, vds):
        if vds < 0:
            current = self(vgs - vds, -vds)[0]
            return (-current, *self(vgs, 0.0)[1:])
        gates, drains = self.gates, self.drains
        if self.shift:
            vgs -= self.shift * (self.share(vgs) if self.share else 1.0)
        x = min(max(vgs, 0.0), gates[-1])
        y = min(vds, drains[-1])
        i = min(bisect_right(gates, x), len(gates) - 1) - 1
        j = min(bisect_right(drains, y), len(drains) - 1) - 1
        across = (x - gates[i]) / (gates[i + 1] - gates[i])
        up = (y - drains[j]) / (drains[j + 1] - drains[j])
        found = []
        for grid in self.values:
            low, high = grid[i], grid[i + 1]
            found.append((low[j] + (low[j + 1] - low[j]) * up) * (1 - across)
                         + (high[j] + (high[j + 1] - high[j]) * up) * across)
        return found


class ThresholdShare:
    """The share of a threshold offset that moves a device's current as a gate shift would.

    In the kit's lvt pfet a threshold offset also moves BSIM4's mobility term, so its
    current moves by less than gm/ID times the offset above threshold. The mismatch
    table gives sigma ID/ID over the tables' gm/ID times sigma Vth at two gate biases,
    from its widest device of the nearest length; we take the share linear in |Vgs|
    through them, held below the lower bias and above VDD.
    """

    def __init__(self, device, length, vdd, folder=devices.TABLES):
        record = devices.load_mismatch(folder)
        try:
            rows = [row for row in record["rows"] if row["device"] == device]
            if not rows:
                raise DesignError(f"the mismatch table holds no {device}")
            nearest = min(abs(row["length"] - length) for row in rows)
            row = max((row for row in rows if abs(row["length"] - length) == nearest), key=lambda row: row["width"])
            typical = devices.load(record["corner"], folder)
            points = []
            for entry in row["id"]:
                gm_id = typical.lookup(device, "gm_id", row["length"], entry["vgs"], record["vds"])
                points.append((entry["vgs"], entry["sigma_relative"] / (gm_id * row["sigma_vth"])))
        except (KeyError, TypeError) as error:
            raise DesignError(f"the mismatch table in {folder} cannot give a threshold share: {error!r}") from None
        points.sort()
        if len(points) < 2 or points[0][0] == points[-1][0]:
            raise DesignError(f"the mismatch table's {device} {row['width']:g}/{row['length']:g} has "
                              f"too few gate biases for a threshold share")
        (self.low, self.first), (self.high, last) = points[0], points[-1]
        self.slope = (last - self.first) / (self.high - self.low)
        self.top = max(self.high, positive("vdd", vdd))
        self.size = (row["width"], row["length"])

    def __call__(self, vgs):
        return self.first + self.slope * (min(max(vgs, self.low), self.top) - self.low)


def swing_average(tables, device, quantity, length, bias, vdd):
    """Mean of a figure per um over a node's swing, bias(v) giving |Vgs| and |Vds| at node voltage v."""
    points = [vdd * (index + 0.5) / SWING_POINTS for index in range(SWING_POINTS)]
    return sum(tables.lookup(device, quantity, length, *bias(v)) for v in points) / SWING_POINTS


def input_capacitance(tables, inverter, vdd=None):
    """Gate charge over swing of an inverter's input as its output swings the other way.

    The charge is a function of the terminal voltages alone, so any path from one state
    to the other gives it; we take the straight one, on which the gate-drain capacitance
    counts twice.
    """
    vdd = tables.vdd if vdd is None else positive("vdd", vdd)

    def crossing(v):
        return v, vdd - v

    def mirrored(v):
        return vdd - v, v

    total = 0.0
    for device, (width, length), bias in (("nfet", inverter.nfet, crossing), ("pfet", inverter.pfet, mirrored)):
        for quantity in ("cgg", "cgd"):
            total += width * swing_average(tables, device, quantity, length, bias, vdd)
    return total


def edge_name(edge):
    if edge not in EDGES:
        raise DesignError(f"an edge is 'rise' or 'fall', not {edge!r}")
    return edge


class InverterChain:
    """A chain of inverters into a load capacitance in F, at one corner's tables.

    All nodes are integrated together in time steps. At each node the drain currents of
    the stage that drives it, and the drain, gate-drain and next stage's gate
    capacitances, are looked up at the node's and its neighbours' voltages; the
    gate-drain capacitances couple each node to both neighbours. So the input slope of
    every stage, the current through both of its devices and the Miller charge of the
    next stage arrive when they do. The first stage's input is a ramp of transition s
    from rail to rail.
    """

    def __init__(self, tables, stages, load=0.0, vdd=None, transition=INPUT_TRANSITION):
        stages = tuple(stages)
        if not stages or not all(isinstance(stage, Inverter) for stage in stages):
            raise DesignError(f"a chain is one or more Inverter stages, not {stages!r}")
        self.tables = tables
        self.stages = stages
        self.load = nonnegative("load", load)
        self.vdd = tables.vdd if vdd is None else positive("vdd", vdd)
        self.transition = positive("input transition", transition)
        self.nominal = [self.surfaces(stage) for stage in stages]
        self.step = min(min(self.time_constants()) / STEPS_PER_STAGE, self.transition / 4)
        # a chain that takes longer than this has a stage that cannot drive its load
        self.limit = 1000 * STEPS_PER_STAGE * len(stages)

    def time_constants(self):
        """C VDD / I of each stage, with its stronger device on and the next stage's input or the load."""
        vdd = self.vdd
        following = [input_capacitance(self.tables, stage, vdd) for stage in self.stages[1:]] + [self.load]
        found = []
        for (nfet, pfet), after in zip(self.nominal, following):
            own = sum(nfet(0.0, vdd)[1:3]) + sum(pfet(0.0, vdd)[1:3])
            found.append((own + after) * vdd / max(nfet(vdd, vdd)[0], pfet(vdd, vdd)[0]))
        return found

    def surfaces(self, stage, shifts=(0.0, 0.0)):
        shares = [ThresholdShare(device, getattr(stage, device)[1], self.vdd, self.tables.folder) if shift else None
                  for device, shift in zip(("nfet", "pfet"), shifts)]
        return (Surface(self.tables, "nfet", *stage.nfet, shift=shifts[0], share=shares[0]),
                Surface(self.tables, "pfet", *stage.pfet, shift=shifts[1], share=shares[1]))

    def input_voltage(self, time, rising):
        share = min(max(time / self.transition, 0.0), 1.0)
        return self.vdd * (share if rising else 1 - share)

    def slopes(self, surfaces, voltages, input_slope):
        """dV/dt of every node: a tridiagonal capacitance matrix solved against the drain currents."""
        vdd = self.vdd
        count = len(self.stages)
        diagonal, coupling, right = [], [], []
        for index, (nfet, pfet) in enumerate(surfaces):
            vin, vout = voltages[index], voltages[index + 1]
            down, drain_n, miller_n, _ = nfet(vin, vout)
            up, drain_p, miller_p, _ = pfet(vdd - vin, vdd - vout)
            miller = miller_n + miller_p
            total = drain_n + drain_p + miller
            if index + 1 < count:
                after_n, after_p = surfaces[index + 1]
                vnext = voltages[index + 2]
                total += after_n(vout, vnext)[3] + after_p(vdd - vout, vdd - vnext)[3]
            else:
                total += self.load
            diagonal.append(total)
            coupling.append(miller)
            right.append(up - down + (miller * input_slope if index == 0 else 0.0))
        # Thomas algorithm; coupling[k] joins node k to the node before it
        for index in range(1, count):
            ratio = coupling[index] / diagonal[index - 1]
            diagonal[index] -= ratio * coupling[index]
            right[index] += ratio * right[index - 1]
        slopes = [0.0] * count
        for index in reversed(range(count)):
            later = coupling[index + 1] * slopes[index + 1] if index + 1 < count else 0.0
            slopes[index] = (right[index] + later) / diagonal[index]
        return slopes

    def waves(self, rising_input, surfaces=None):
        """Samples of the input and every node, one time step apart."""
        surfaces = surfaces or self.nominal
        vdd, step = self.vdd, self.step
        state = [vdd if (index % 2 == 1) == rising_input else 0.0 for index in range(1, len(self.stages) + 1)]
        targets = [vdd - value for value in state]
        waves = [[self.input_voltage(0.0, rising_input)]] + [[value] for value in state]
        for at in range(self.limit):
            start, end = self.input_voltage(at * step, rising_input), self.input_voltage((at + 1) * step, rising_input)
            input_slope = (end - start) / step
            first = self.slopes(surfaces, [start, *state], input_slope)
            guess = [value + step * slope for value, slope in zip(state, first)]
            second = self.slopes(surfaces, [end, *guess], input_slope)
            state = [value + step * (a + b) / 2 for value, a, b in zip(state, first, second)]
            waves[0].append(end)
            for wave, value in zip(waves[1:], state):
                wave.append(value)
            if end in (0.0, vdd) and all(abs(value - target) < SETTLED * vdd for value, target in zip(state, targets)):
                return waves
        raise DesignError(f"the inverter chain does not settle within {self.limit} time steps")

    def crossing(self, wave):
        half = self.vdd / 2
        rising = wave[0] < half
        for at in range(1, len(wave)):
            if (wave[at] >= half) if rising else (wave[at] <= half):
                before = wave[at - 1]
                return self.step * (at - 1 + (half - before) / (wave[at] - before))
        raise DesignError("a node of the inverter chain never crosses VDD/2")

    def input_rising(self, edge):
        """Whether the input rises for that edge of the output."""
        return (edge_name(edge) == "rise") == (len(self.stages) % 2 == 0)

    def delay(self, edge, surfaces=None):
        waves = self.waves(self.input_rising(edge), surfaces)
        return self.crossing(waves[-1]) - self.crossing(waves[0])

    def sensitivities(self, edge):
        """d delay / d Vth in s/V of every device, as (stage index, device, slope).

        A forward difference; the delay's curvature over THRESHOLD_STEP is well under 1%.
        """
        nominal = self.delay(edge)
        found = []
        for index, stage in enumerate(self.stages):
            for slot, device in enumerate(("nfet", "pfet")):
                shifts = [0.0, 0.0]
                shifts[slot] = THRESHOLD_STEP
                surfaces = list(self.nominal)
                surfaces[index] = self.surfaces(stage, shifts)
                found.append((index, device, (self.delay(edge, surfaces) - nominal) / THRESHOLD_STEP))
        return found


def inverter_delay(tables, inverter, load, vdd=None, edge="rise", transition=INPUT_TRANSITION):
    """Delay in s of one inverter into load F, from the input's VDD/2 crossing to the output's on that output edge."""
    return InverterChain(tables, [inverter], load, vdd, transition).delay(edge)


def chain_delay(tables, stages, load, vdd=None, transition=INPUT_TRANSITION):
    """Delays in s of a chain of inverters from the input's VDD/2 crossing to the output's, by output edge."""
    chain = InverterChain(tables, stages, load, vdd, transition)
    return {edge: chain.delay(edge) for edge in EDGES}


def stage_sigmas(tables, stages, load, vdd=None, transition=INPUT_TRANSITION):
    """Delay sigma in s that each stage of a chain of inverters gives the output edge, by edge.

    Each device's slope of the chain's delay in its threshold, as the kit's offset moves
    its current (ThresholdShare), times its sigma_vth from the mismatch table, added in
    power over the devices of a stage. The slope takes in the edge the device's stage
    hands on to the next. The kit draws one threshold offset per device, so the devices
    are independent of each other; the device that pulls an edge gives most of its
    stage's sigma, and the other one, through the short-circuit current, the rest.
    """
    chain = InverterChain(tables, stages, load, vdd, transition)
    sigmas = {}
    for edge in EDGES:
        power = [0.0] * len(chain.stages)
        for index, device, slope in chain.sensitivities(edge):
            width, length = getattr(chain.stages[index], device)
            power[index] += (slope * devices.sigma_vth(device, width, length, tables.folder)) ** 2
        sigmas[edge] = [math.sqrt(value) for value in power]
    return sigmas


def delay_sigma(tables, stages, load, vdd=None, transition=INPUT_TRANSITION):
    """Delay sigma in s of a chain of inverters, by output edge, every stage's added in power."""
    return {edge: math.sqrt(sum(value ** 2 for value in found))
            for edge, found in stage_sigmas(tables, stages, load, vdd, transition).items()}


# worked example

# The plan's first sizing at 433 MHz, "First sizing and power budget"; the mixer's own sizes
# come from its design file.
EXAMPLE = {
    "design": ROOT / "tests" / "cases" / "first_sizing.toml",
    "lo_frequency": 433e6,
    "rsource": 50.0,
    "lin": 35e-9,
    "lin_q": 30.0,
    "current": 22e-6,
    "nfet": (20.0, 0.5),
    "pfet": (20.0, 0.5),
    "cp": 2e-12,
    "rb": 20e6,
    "rf": 10e3,
    # on-state gate drive of the boosted 25% pulse above the baseband level, and the share of
    # the driver's swing that Cc couples onto the gate
    "gate_drive": 0.95,
    "coupling": 0.85,
    "offset": 1e6,
    "band": (400e6, 450e6),
}


def example(corner="tt", folder=None):
    """Every formula of the model on the first sizing at one corner, as (name, value, unit) rows."""
    from jerboa import design

    tables = devices.load(corner) if folder is None else devices.load(corner, folder)
    mixer = design.load(EXAMPLE["design"])["mixer"]
    f0 = EXAMPLE["lo_frequency"]
    tone = f0 + EXAMPLE["offset"]
    half, point = tia_half(tables, EXAMPLE["current"], EXAMPLE["nfet"], EXAMPLE["pfet"], EXAMPLE["cp"],
                           EXAMPLE["rf"], EXAMPLE["rb"])
    gate_high = point["vin"] + EXAMPLE["gate_drive"]
    rsw = tables.switch_resistance(gate_high, point["vin"], mixer["switch_length"], mixer["switch_width"])
    front = FrontEnd(lo_frequency=f0, rsw=rsw, r_bb=half.r_bb, c_bb=mixer["cbb"] * 1e-12,
                     cin=mixer["cin"] * 1e-12, lin=EXAMPLE["lin"],
                     rlin=2 * math.pi * f0 * EXAMPLE["lin"] / EXAMPLE["lin_q"], rsource=EXAMPLE["rsource"])
    # gate charge over the gate's swing, source and drain at the baseband level
    swing = EXAMPLE["coupling"] * tables.vdd
    gate = switch_gate_capacitance(tables, mixer["switch_length"], mixer["switch_width"], point["vin"],
                                   EXAMPLE["gate_drive"] - swing, EXAMPLE["gate_drive"])
    cc = gate * EXAMPLE["coupling"] / (1 - EXAMPLE["coupling"])
    quiet = TiaHalf(gmn=1e3, gmp=0.0, gdsn=1e-12, gdsp=1e-12, cgg_p=0.0, cp=0.0, rf=1e12)
    z_in = front.z_in(tone)
    z_sh = front.z_sh()
    exact = front.solved(tone)
    low, high = EXAMPLE["band"]

    def edge(lo):
        solution = FrontEnd(**{**front.inputs(), "lo_frequency": lo}).solved(lo + EXAMPLE["offset"])
        return 20 * math.log10(abs(solution.s11))

    return [
        ("TIA input and output level", point["vin"], "V"),
        ("pfet bias vbp", point["vbp"], "V"),
        ("gmn", half.gmn * 1e3, "mS"),
        ("gmp", half.gmp * 1e3, "mS"),
        ("coupling k", half.coupling, ""),
        ("Gm", half.gm * 1e3, "mS"),
        ("ro", half.ro * 1e-3, "kohm"),
        ("Gm RF", half.gm * half.rf, ""),
        ("R_BB", half.r_bb, "ohm"),
        ("TIA voltage gain", half.gain, ""),
        ("TIA voltage noise", math.sqrt(half.voltage_noise(4 * BOLTZMANN * (tables.temp + ZERO_CELSIUS))) * 1e9,
         "nV/rtHz"),
        ("Rsw", rsw, "ohm"),
        ("Rsw + gamma R_BB", rin_limit(rsw, half.r_bb), "ohm"),
        ("Re Z_SH", z_sh.real, "ohm"),
        ("Im Z_SH", z_sh.imag, "ohm"),
        ("Re Z_mixer", front.z_mixer(tone).real, "ohm"),
        ("Im Z_mixer", front.z_mixer(tone).imag, "ohm"),
        ("Re Zin", z_in.real, "ohm"),
        ("Im Zin", z_in.imag, "ohm"),
        ("S11", front.s11_db(tone), "dB"),
        (f"S11 at {low / 1e6:g} MHz", FrontEnd(**{**front.inputs(), "lo_frequency": low}).s11_db(low + EXAMPLE["offset"]),
         "dB"),
        (f"S11 at {high / 1e6:g} MHz",
         FrontEnd(**{**front.inputs(), "lo_frequency": high}).s11_db(high + EXAMPLE["offset"]), "dB"),
        ("Re Zin, solved network", exact.z_in.real, "ohm"),
        ("Im Zin, solved network", exact.z_in.imag, "ohm"),
        ("S11, solved network", 20 * math.log10(abs(exact.s11)), "dB"),
        (f"S11 at {low / 1e6:g} MHz, solved network", edge(low), "dB"),
        (f"S11 at {high / 1e6:g} MHz, solved network", edge(high), "dB"),
        ("baseband gain", 20 * math.log10(front.baseband_gain(tone)), "dB"),
        ("baseband gain, solved network", 20 * math.log10(exact.baseband_gain), "dB"),
        ("conversion gain", front.gain_db(half, tone), "dB"),
        ("conversion gain, solved network", 20 * math.log10(exact.baseband_gain * abs(half.gain)), "dB"),
        ("DSB noise figure", front.noise_figure_db(half, tone, tables.temp), "dB"),
        ("DSB noise figure, noiseless TIA", front.noise_figure_db(quiet, tone, tables.temp), "dB"),
        ("switch gate capacitance over its swing", gate * 1e15, "fF"),
        ("Cc", cc * 1e15, "fF"),
        ("LO power into four gates", lo_power(cc, gate, 0.0, tables.vdd, f0) * 1e6, "uW"),
        ("TIA power, four halves", 4 * EXAMPLE["current"] * tables.vdd * 1e6, "uW"),
    ]


GENERATED = "Generated by make model-example (python -m jerboa.model example) from the device tables."


def report(folder=None):
    """The worked example at every corner, as a reStructuredText table."""
    names = [corner.name for corner in devices.corners()]
    columns = {name: example(name, folder) for name in names}
    rows = []
    for index, (quantity, _, unit) in enumerate(columns[names[0]]):
        cells = [f"{columns[name][index][1]:.3g}" for name in names]
        rows.append([quantity, unit or "", *cells])
    return devices.rst_table(["quantity", "unit", *names], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jerboa.model")
    parser.add_argument("what", choices=["example"])
    parser.add_argument("--tables", default=None, help="folder of the device tables")
    parser.add_argument("--out", default=None, help="file for the table; printed when not given")
    arguments = parser.parse_args(argv)

    def work():
        table = report(arguments.tables)
        if arguments.out is None:
            print(table, end="")
        else:
            Path(arguments.out).write_text(f"..\n   {GENERATED}\n\n{table}")

    return command(work)


if __name__ == "__main__":
    raise SystemExit(main())
