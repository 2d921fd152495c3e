from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize

from armgap import measure

BOLTZMANN_OVER_CHARGE = 8.617333262e-5  # V/K
KELVIN = 273.15
REFERENCE_C = 27.0
UNITS = 8  # Q2 units against the unit Q1
BRANCH_RANGE = (1e-8, 1e-4)  # A, search range of I1


def kelvin(celsius):
    return np.asarray(celsius, dtype=float) + KELVIN


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * kelvin(celsius)


# PNP

@dataclass
class Pnp:
    """Unit pnp with base and collector on ground, in the Gummel-Poon form.
    Ic = Is(T) exp(Vj / (n VT)) / qb, with qb = q1 (1 + (1 + 4 q2)^nk) / 2,
    q1 = 1 / (1 - Vj / VAR) and q2 = Is exp(Vj / (n VT)) / IKF(T).
    Ib = Is(T) exp(Vj / (n VT)) / beta(T) + Ise(T) exp(Vj / (ne VT)).
    The terminal sees Vbe = Vj + Rs Ie."""
    log_saturation: float          # ln Is at 27 C, A
    xti: float                     # saturation-current temperature exponent
    gap_v: float                   # energy gap, eV
    ideality: float                # n at 27 C
    ideality_tc1: float            # 1/C
    ideality_tc2: float            # 1/C^2
    series_ohm: float
    early_v: float                 # VAR, reverse Early voltage
    log_knee: float                # ln IKF at 27 C, A
    knee_tc: float                 # 1/C
    knee_exponent: float           # nk
    beta: float = 1.0              # beta at 27 C
    xtb: float = 0.0               # beta temperature exponent
    log_leakage: float = -40.0     # ln Ise at 27 C, A
    leakage_ideality: float = 2.0  # ne

    def saturation(self, celsius):
        ratio = kelvin(celsius) / kelvin(REFERENCE_C)
        gap = self.gap_v / (BOLTZMANN_OVER_CHARGE * kelvin(REFERENCE_C)) * (1.0 - 1.0 / ratio)
        return np.exp(self.log_saturation + self.xti * np.log(ratio) + gap)

    def ideality_at(self, celsius):
        difference = np.asarray(celsius, dtype=float) - REFERENCE_C
        return self.ideality * (1.0 + self.ideality_tc1 * difference + self.ideality_tc2 * difference ** 2)

    def knee(self, celsius):
        difference = np.asarray(celsius, dtype=float) - REFERENCE_C
        return np.exp(self.log_knee) * (1.0 + self.knee_tc * difference)

    def beta_at(self, celsius):
        return self.beta * (kelvin(celsius) / kelvin(REFERENCE_C)) ** self.xtb

    def leakage(self, celsius):
        # Ise follows Is to the power 1/ne, and falls as beta rises.
        ratio = kelvin(celsius) / kelvin(REFERENCE_C)
        base = np.log(self.saturation(celsius)) - self.log_saturation
        return np.exp(self.log_leakage + base / self.leakage_ideality - self.xtb * np.log(ratio))

    def forward(self, junction_v, celsius):
        return self.saturation(celsius) * np.exp(junction_v / (self.ideality_at(celsius) * thermal_voltage(celsius)))

    def collector_current(self, junction_v, celsius):
        forward = self.forward(junction_v, celsius)
        early = 1.0 / (1.0 - junction_v / self.early_v)
        knee = forward / self.knee(celsius)
        return forward / (early * (1.0 + (1.0 + 4.0 * knee) ** self.knee_exponent) / 2.0)

    def base_current(self, junction_v, celsius):
        leak = self.leakage(celsius) * np.exp(junction_v / (self.leakage_ideality * thermal_voltage(celsius)))
        return self.forward(junction_v, celsius) / self.beta_at(celsius) + leak

    def emitter_current(self, junction_v, celsius):
        return self.collector_current(junction_v, celsius) + self.base_current(junction_v, celsius)

    def junction(self, emitter_current, celsius, iterations=40):
        """Vj at a given emitter current, by Newton steps on ln Ie."""
        current, celsius = np.broadcast_arrays(np.asarray(emitter_current, dtype=float),
                                               np.asarray(celsius, dtype=float))
        if not np.all(np.isfinite(current) & (current > 0)):
            raise ArithmeticError("pnp emitter current must be positive and finite")
        slope_v = self.ideality_at(celsius) * thermal_voltage(celsius)
        vj = slope_v * np.log(current / self.saturation(celsius))
        step = 1e-6
        for _ in range(iterations):
            here = np.log(self.emitter_current(vj, celsius))
            derivative = (np.log(self.emitter_current(vj + step, celsius)) - here) / step
            vj = vj - (here - np.log(current)) / derivative
        residual = np.log(self.emitter_current(vj, celsius)) - np.log(current)
        if not np.all(np.abs(residual) < 1e-9):
            raise ArithmeticError("pnp junction solve did not converge")
        return vj

    def vbe(self, emitter_current, celsius):
        current = np.asarray(emitter_current, dtype=float)
        return self.junction(current, celsius) + self.series_ohm * current

    def beta_of(self, emitter_current, celsius):
        """Ic/Ib at a given emitter current."""
        vj = self.junction(emitter_current, celsius)
        return self.collector_current(vj, celsius) / self.base_current(vj, celsius)


COLLECTOR_GUESS = [np.log(7e-18), 5.0, 1.12, 1.0, 0.0, 0.0, 5.0, 4.0, np.log(4e-4), 0.0, 0.5]
COLLECTOR_SCALE = [1.0, 1.0, 0.1, 0.01, 1e-5, 1e-7, 10.0, 1.0, 1.0, 1e-3, 0.1]
COLLECTOR_BOUNDS = ([-60, -10, 0.5, 0.8, -1e-3, -1e-5, 0.0, 1.5, np.log(1e-6), -5e-3, 0.1],
                    [-20, 20, 1.6, 1.3, 1e-3, 1e-5, 500.0, 100.0, np.log(1.0), 5e-3, 2.0])
BASE_GUESS = [18.0, 1.7, np.log(1e-15), 1.6]
BASE_SCALE = [1.0, 0.1, 1.0, 0.1]
BASE_BOUNDS = ([1.0, -5.0, -60.0, 1.0], [200.0, 5.0, -20.0, 4.0])


def fit_pnp(emitter_current, celsius, vbe, collector_current, base_current):
    """Fit the unit pnp to sweeps of Ie and T. The collector law is fitted on
    ln Ic, the base law on ln Ib, each against the measured Vbe."""
    current = np.ravel(emitter_current)
    celsius = np.ravel(celsius)
    vbe = np.ravel(vbe)
    collector = np.ravel(collector_current)
    base = np.ravel(base_current)

    def collector_error(values):
        pnp = Pnp(*values)
        vj = vbe - pnp.series_ohm * current
        return np.log(pnp.collector_current(vj, celsius)) - np.log(collector)

    collector_fit = optimize.least_squares(collector_error, COLLECTOR_GUESS, x_scale=COLLECTOR_SCALE,
                                           bounds=COLLECTOR_BOUNDS, xtol=1e-14, ftol=1e-14, gtol=1e-14,
                                           max_nfev=20000)

    def base_error(values):
        pnp = Pnp(*collector_fit.x, *values)
        vj = vbe - pnp.series_ohm * current
        return np.log(pnp.base_current(vj, celsius)) - np.log(base)

    base_fit = optimize.least_squares(base_error, BASE_GUESS, x_scale=BASE_SCALE, bounds=BASE_BOUNDS,
                                      xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=20000)
    return Pnp(*collector_fit.x, *base_fit.x)


# RESISTORS

@dataclass
class Resistor:
    """R(T) = R0 (1 + tc1 d + tc2 d^2), d = T - 27 C."""
    ohm: float
    tc1: float
    tc2: float

    def at(self, celsius):
        difference = np.asarray(celsius, dtype=float) - REFERENCE_C
        return self.ohm * (1.0 + self.tc1 * difference + self.tc2 * difference ** 2)


def fit_resistor(celsius, ohm):
    difference = np.asarray(celsius, dtype=float) - REFERENCE_C
    second, first, constant = np.polyfit(difference, ohm, 2)
    return Resistor(constant, first / constant, second / constant)


# STABLE POINT

@dataclass
class Legs:
    """Mirror legs against leg 1, the sense pair's offset VA - VB at balance,
    and the buffer's offset VREF - VR, at one temperature and supply."""
    leg2: float
    leg3: float
    pair_offset_v: float = 0.0
    buffer_offset_v: float = 0.0


@dataclass
class Core:
    pnp: Pnp
    r3: Resistor
    r4: Resistor
    units: int = UNITS

    def balance(self, current, celsius, legs):
        """VA - VB - Vos for a leg 1 current I1. Zero at the stable point."""
        va = self.pnp.vbe(current, celsius)
        vb = legs.leg2 * current * self.r3.at(celsius) + self.pnp.vbe(legs.leg2 * current / self.units, celsius)
        return va - vb - legs.pair_offset_v

    def branch_current(self, celsius, legs):
        low, high = BRANCH_RANGE
        if not self.balance(low, celsius, legs) > 0 > self.balance(high, celsius, legs):
            raise ValueError(f"no stable point between {low * 1e9:g} nA and {high * 1e6:g} uA at {celsius} C "
                             f"with a pair offset of {legs.pair_offset_v * 1e3:g} mV")
        return optimize.brentq(lambda current: float(self.balance(current, celsius, legs)),
                               low, high, xtol=1e-15, rtol=1e-12, maxiter=200)

    def vr(self, celsius, legs):
        """VR = Vbe3(b I1) + b I1 R4, with I1 from the stable point."""
        current = legs.leg3 * self.branch_current(celsius, legs)
        return float(self.pnp.vbe(current, celsius) + current * self.r4.at(celsius))

    def vref(self, celsius, legs):
        return self.vr(celsius, legs) + legs.buffer_offset_v


# SPREAD

def spread(core, celsius, legs, sigma_vbe_v, sigma_difference_v, sigma_ratio):
    """sigma of VR from the unit Vbe of Q3, the Vbe difference of Q1 against
    the Q2 bank, and the relative ratio R4/R3, taken as independent."""
    current = core.branch_current(celsius, legs)
    step = 1e-4
    shifted = Legs(legs.leg2, legs.leg3, legs.pair_offset_v + step, legs.buffer_offset_v)
    difference_gain = -(core.vr(celsius, shifted) - core.vr(celsius, legs)) / step
    ratio_gain = legs.leg3 * current * core.r4.at(celsius)
    terms = {
        "vbe_mv": sigma_vbe_v * 1e3,
        "difference_mv": difference_gain * sigma_difference_v * 1e3,
        "ratio_mv": ratio_gain * sigma_ratio * 1e3,
    }
    terms["total_mv"] = float(np.sqrt(sum(value ** 2 for value in terms.values())))
    return terms


# TRIMMED VARIANT

TAPS = 128
MIDDLE_CODE = 64
TEMPERATURES = np.arange(-40.0, 125.1, 5.0)
NEWTON_STEPS = 30


def scaled(resistor, factor):
    return Resistor(resistor.ohm * factor, resistor.tc1, resistor.tc2)


# CURVATURE BRANCH

@dataclass
class Branch:
    """bg_curv. QP carries a copy p I1 of leg 1 and the branch current Ic. MN1 puts
    about VbeP across RX, a pfet copy c of that current biases QC, and MN2 puts about
    VbeC on the far end of RC, whose near end is EP. MN2 takes Ic out of VRT. Each
    follower pair is in weak inversion with slope n, so its two sources differ by
    n VT ln of the ratio of their current densities.

        VbeP = Vbe(p I1 + Ic)
        IX   = (VbeP + n VT ln((p I1 / Wp) / (IX / W1))) / RX
        VbeC = Vbe(c IX)
        Ic   = (VbeC + n VT ln((c IX / Wc) / (Ic / W2)) + Vf - VbeP) / RC

    Vf is what the second pair adds beyond its density term (body and drain effects),
    flat in temperature. With n = 0 and Vf = 0 the followers are ideal, and the model
    states what the pnps and resistors alone give."""
    copy: float                 # p
    rx: Resistor
    rc: Resistor
    ctat_copy: float = 1.0      # c
    slope: float = 0.0          # n
    widths: tuple = (1.0, 1.0, 1.0, 1.0)  # Wp, W1, Wc, W2 of MNp, MN1, MNc, MN2, um
    follower_v: float = 0.0     # Vf

    def _ctat(self, vbe_p, ip, celsius):
        """IX, by fixed-point steps. The follower term moves IX by well under a tenth
        of its own change, so the steps converge fast."""
        rx = self.rx.at(celsius)
        vt = thermal_voltage(celsius)
        width_p, width_1 = self.widths[:2]
        current = vbe_p / rx
        for _ in range(NEWTON_STEPS):
            offset = self.slope * vt * np.log((ip / width_p) / (current / width_1)) if self.slope else 0.0
            current, last = (vbe_p + offset) / rx, current
            if np.all(np.abs(current - last) <= 1e-9 * np.abs(current)):
                break
        return current

    def solve(self, pnp, i1, celsius):
        """(Ic, VbeP, VbeC), by Newton steps on Ic."""
        i1, celsius = np.broadcast_arrays(np.asarray(i1, dtype=float), np.asarray(celsius, dtype=float))
        rc = self.rc.at(celsius)
        vt = thermal_voltage(celsius)
        ip = self.copy * i1
        width_c, width_2 = self.widths[2:]

        def error(current):
            vbe_p = pnp.vbe(ip + current, celsius)
            ictat = self.ctat_copy * self._ctat(vbe_p, ip, celsius)
            vbe_c = pnp.vbe(ictat, celsius)
            offset = (self.slope * vt * np.log((ictat / width_c) / (np.maximum(current, 1e-15) / width_2))
                      if self.slope else 0.0)
            return current - (vbe_c + offset + self.follower_v - vbe_p) / rc, vbe_p, vbe_c

        current = np.full_like(i1, 0.1e-6)
        step = 1e-11
        for _ in range(NEWTON_STEPS):
            here = error(current)[0]
            if np.all(np.abs(here) < 1e-14):
                break
            slope = (error(current + step)[0] - here) / step
            current = np.maximum(current - here / slope, 1e-12)
        residual, vbe_p, vbe_c = error(current)
        if not np.all(np.abs(residual) < 1e-12):
            raise ArithmeticError("branch current solve did not converge")
        if np.any(current <= 1e-12):
            raise ArithmeticError("the branch current leaves MN2 without current")
        return current, vbe_p, vbe_c


# TRIMMED CORE

_CURRENTS = {}


def branch_currents(core, celsius, legs):
    """I1 at each temperature, kept for the design searches that vary R4 alone."""
    key = (id(core), celsius, legs.leg2, legs.leg3, legs.pair_offset_v)
    if key not in _CURRENTS:
        _CURRENTS[key] = np.array([core.branch_current(value, legs) for value in celsius])
    return _CURRENTS[key]


@dataclass
class TrimCore:
    """bg_core_trim with bg_trim and bg_curv. Leg 3 drives b I1 into VR. The top
    section of R4 and the tap string share it between VR and VRT, and the rest of
    R4 and Q3 carry b I1 - Ic.

        VRT     = Vbe(b I1 - Ic) + (b I1 - Ic) Rb
        VR      = VRT + b I1 (Rt || Rs)
        tap(k)  = VRT + (k / 128 + B(T) 4 k (128 - k) / 128^2) (VR - VRT)
        VREF(k) = G (tap(k) + Vbuffer)

    B(T) is the bow of the string at the middle tap, in parts of VR - VRT, which the
    leakage of the tree's junctions injects along it and which grows with temperature."""
    core: Core                  # pnp and R3 of the core, R4 unused
    segment: Resistor           # unit segment of R3, R4 and the string
    top: int                    # segments of R4 above VRT
    bottom: int                 # segments of R4 below VRT
    branch: Branch | None
    gain: float                 # G, from bg_divider
    taps: int = TAPS
    r4_tc_extra: float = 0.0    # the alternative: R4 that many per C above R3
    string: Resistor | None = None  # Rs as measured, else taps segments
    bow: tuple = ()             # (temperatures, B), as measured, else none

    def _r4(self, count, celsius):
        value = self.segment.at(celsius) * count
        return value * (1.0 + self.r4_tc_extra * (np.asarray(celsius, dtype=float) - REFERENCE_C))

    def levels(self, i1, ic, celsius, legs):
        """VRT and VR for a leg 1 current and a branch current."""
        i3 = legs.leg3 * i1
        if np.any(ic >= i3):
            raise ArithmeticError("the branch takes all of leg 3")
        string = self.string.at(celsius) if self.string is not None else self.segment.at(celsius) * self.taps
        top = self._r4(self.top, celsius)
        vrt = self.core.pnp.vbe(i3 - ic, celsius) + (i3 - ic) * self._r4(self.bottom, celsius)
        return vrt, vrt + i3 * top * string / (top + string)

    def nodes(self, celsius, legs):
        """I1, Ic, VRT and VR at each temperature."""
        celsius = np.atleast_1d(np.asarray(celsius, dtype=float))
        i1 = branch_currents(self.core, tuple(celsius), legs)
        ic = (self.branch.solve(self.core.pnp, i1, celsius)[0] if self.branch is not None
              else np.zeros_like(i1))
        vrt, vr = self.levels(i1, ic, celsius, legs)
        return i1, ic, vrt, vr

    def fraction(self, code, celsius):
        """Share of VR - VRT at tap code."""
        code = np.asarray(code, dtype=float)
        share = code / self.taps
        if self.bow:
            share = share + np.interp(celsius, *self.bow) * 4.0 * code * (self.taps - code) / self.taps ** 2
        return share

    def tap(self, code, celsius, legs):
        _, _, vrt, vr = self.nodes(celsius, legs)
        return vrt + self.fraction(code, np.atleast_1d(np.asarray(celsius, dtype=float))) * (vr - vrt)

    def vref(self, code, celsius, legs):
        return self.gain * (self.tap(code, celsius, legs) + legs.buffer_offset_v)

    def step(self, celsius, legs):
        """VREF for one code, at the output."""
        _, _, vrt, vr = self.nodes(celsius, legs)
        return self.gain * (vr - vrt) / self.taps


# TRIM

def best_fraction(trim_core, legs, temperatures=TEMPERATURES):
    """Tap fraction k/128 with the least box tempco, and that tempco. A coarse scan
    finds the valley, and a bounded search refines it."""
    _, _, vrt, vr = trim_core.nodes(temperatures, legs)

    def tempco(fraction):
        return measure.box_tempco(temperatures, vrt + fraction * (vr - vrt))

    fractions = np.linspace(-1.0, 2.0, 61)
    start = fractions[int(np.argmin([tempco(value) for value in fractions]))]
    found = optimize.minimize_scalar(tempco, bounds=(start - 0.05, start + 0.05), method="bounded",
                                     options={"xatol": 1e-5})
    return float(found.x), float(found.fun)


def trimmed(trim_core, legs, target, temperatures=TEMPERATURES):
    """Code nearest to target at 27 C, as the trim bench computes it from the two end
    codes, and the box tempco at that code. Raises when target is out of range."""
    low = float(trim_core.vref(0, REFERENCE_C, legs)[0])
    high = float(trim_core.vref(trim_core.taps - 1, REFERENCE_C, legs)[0])
    step = (high - low) / (trim_core.taps - 1)
    code = int(round((target - low) / step))
    if not 0 <= code < trim_core.taps:
        raise ValueError(f"target {target:.4f} V lies outside {low:.4f} to {high:.4f} V")
    curve = trim_core.vref(code, temperatures, legs)
    return code, float(trim_core.vref(code, REFERENCE_C, legs)[0]), measure.box_tempco(temperatures, curve)


def curvature_factor(trim_core, legs, temperatures=TEMPERATURES):
    """Factor c of c VT ln(T/T0) in what the branch adds to VR, from a fit of
    a + b T + c VT ln(T/T0) to the change of VR with the branch."""
    bare = replace(trim_core, branch=None)
    added = trim_core.nodes(temperatures, legs)[3] - bare.nodes(temperatures, legs)[3]
    ratio = kelvin(temperatures) / kelvin(REFERENCE_C)
    basis = np.column_stack([np.ones_like(temperatures), temperatures, thermal_voltage(temperatures) * np.log(ratio)])
    return float(np.linalg.lstsq(basis, added, rcond=None)[0][2])


# OFFSET BUDGET

@dataclass
class Offset:
    """A sigma of VREF from one device group, and the share of it that is flat in
    temperature. A trim at 27 C removes the PTAT share and turns the flat share
    into a slope of share sigma / T0."""
    name: str
    sigma_v: float
    flat_share: float

    def tempco_ppm(self, vref):
        return self.flat_share * self.sigma_v / kelvin(REFERENCE_C) / vref * 1e6


def flat_share(gm_over_id_ratio, temperature_ratio):
    """Flat share of an error that grows as VT gm/ID, against PTAT. gm_over_id_ratio
    is VT gm/ID at the hot end over its value at 27 C, temperature_ratio T/T0."""
    return 1.0 - (gm_over_id_ratio - 1.0) / (temperature_ratio - 1.0)


def trimmed_tempco_sigma(offsets, vref):
    return float(np.sqrt(sum(offset.tempco_ppm(vref) ** 2 for offset in offsets)))


def trimmed_tempco_draws(temperatures, curve, offsets, count, seed):
    """Box tempco of a trimmed curve under count draws of the offsets. Each group's
    flat share f e stays after the trim as the slope f e (T - T0) / T0."""
    generator = np.random.default_rng(seed)
    temperatures = np.asarray(temperatures, dtype=float)
    slope = (temperatures - REFERENCE_C) / kelvin(REFERENCE_C)
    values = []
    for _ in range(count):
        error = sum(offset.flat_share * offset.sigma_v * generator.standard_normal() for offset in offsets)
        values.append(measure.box_tempco(temperatures, curve + error * slope))
    return np.array(values)
