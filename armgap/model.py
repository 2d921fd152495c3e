from dataclasses import dataclass

import numpy as np
from scipy import optimize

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
