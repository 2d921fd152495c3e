import math
from types import SimpleNamespace

import numpy as np
import pytest

from armgap import model_bench, stable_point
from armgap.model import Core, Legs, Pnp, Resistor, fit_pnp, fit_resistor, spread, thermal_voltage
from armgap.model_bench import ModelLegs, Point

UNIT = Pnp(log_saturation=-40.0, xti=5.0, gap_v=1.125, ideality=1.001, ideality_tc1=2e-6, ideality_tc2=-1e-8,
           series_ohm=10.0, early_v=4.3, log_knee=math.log(0.4e-3), knee_tc=2e-3, knee_exponent=0.43,
           beta=18.0, xtb=1.7, log_leakage=math.log(1e-15), leakage_ideality=1.64)

# Base current, Early effect and knee pushed out of reach, so Vbe = VT ln(Ie/Is) exactly
IDEAL_UNIT = Pnp(log_saturation=-40.0, xti=3.0, gap_v=1.12, ideality=1.0, ideality_tc1=0.0, ideality_tc2=0.0,
                 series_ohm=0.0, early_v=1e9, log_knee=math.log(1e6), knee_tc=0.0, knee_exponent=0.5,
                 beta=1e9, xtb=0.0, log_leakage=-300.0, leakage_ideality=2.0)

R3 = Resistor(13446.0, 5.1e-4, 2e-7)
R4 = Resistor(134460.0, 5.1e-4, 2e-7)
CORNERS_C = (-40.0, 27.0, 125.0)
IDEAL_LEGS = Legs(1.0, 1.0)
LEGS = Legs(1.03, 1.02, pair_offset_v=-3e-5, buffer_offset_v=2e-4)


def ptat(celsius, units=8):
    return float(thermal_voltage(celsius)) * math.log(units)


# PNP FIT

@pytest.fixture(scope="module")
def fitted():
    currents = model_bench.EMITTER_CURRENTS
    used = currents[(currents >= model_bench.FIT_CURRENTS[0]) & (currents <= model_bench.FIT_CURRENTS[1])]
    current, celsius = np.meshgrid(used, model_bench.TEMPERATURES)
    junction_v = UNIT.junction(current, celsius)
    vbe = junction_v + UNIT.series_ohm * current
    collector = UNIT.collector_current(junction_v, celsius)
    base = UNIT.base_current(junction_v, celsius)
    return fit_pnp(current, celsius, vbe, collector, base)


@pytest.fixture
def grid():
    """Finer than the fit grid, so the fit is also judged between its points."""
    current = np.geomspace(model_bench.FIT_CURRENTS[0], model_bench.FIT_CURRENTS[1], 41)
    return np.meshgrid(current, np.arange(-40.0, 126.0, 5.0))


def test_fit_recovers_vbe(fitted, grid):
    current, celsius = grid
    error = fitted.vbe(current, celsius) - UNIT.vbe(current, celsius)
    assert np.max(np.abs(error)) < 3e-6


def test_fit_recovers_vbe_difference(fitted, grid):
    current, celsius = grid
    fitted_difference = fitted.vbe(current, celsius) - fitted.vbe(current / 8, celsius)
    true_difference = UNIT.vbe(current, celsius) - UNIT.vbe(current / 8, celsius)
    assert np.max(np.abs(fitted_difference - true_difference)) < 1e-6


def test_fit_recovers_beta(fitted, grid):
    current, celsius = grid
    ratio = fitted.beta_of(current, celsius) / UNIT.beta_of(current, celsius)
    assert np.max(np.abs(ratio - 1)) < 1e-3


def test_vbe_inverts_emitter_current():
    junction_v, celsius = np.meshgrid(np.linspace(0.3, 0.85, 23), np.arange(-40.0, 126.0, 15.0))
    current = UNIT.emitter_current(junction_v, celsius)
    assert np.max(np.abs(UNIT.junction(current, celsius) - junction_v)) < 1e-9
    expected = junction_v + UNIT.series_ohm * current
    assert np.max(np.abs(UNIT.vbe(current, celsius) - expected)) < 1e-9


def test_currents_add_up():
    junction_v, celsius = np.meshgrid(np.linspace(0.3, 0.85, 23), np.arange(-40.0, 126.0, 15.0))
    total = UNIT.collector_current(junction_v, celsius) + UNIT.base_current(junction_v, celsius)
    np.testing.assert_allclose(UNIT.emitter_current(junction_v, celsius), total, rtol=1e-14)


# RESISTOR FIT

def test_fit_resistor_recovers_quadratic_law():
    celsius = np.array(model_bench.TEMPERATURES)
    law = Resistor(2689.2, 5.1e-4, 3e-7)
    found = fit_resistor(celsius, law.at(celsius))
    assert found.ohm == pytest.approx(law.ohm, rel=1e-12)
    assert found.tc1 == pytest.approx(law.tc1, rel=1e-9)
    assert found.tc2 == pytest.approx(law.tc2, rel=1e-7)


def test_resistor_at_reference_temperature():
    assert R3.at(27.0) == R3.ohm
    assert R3.at(127.0) == pytest.approx(R3.ohm * (1 + 100 * R3.tc1 + 1e4 * R3.tc2), rel=1e-15)


# STABLE POINT

@pytest.mark.parametrize("celsius", CORNERS_C)
def test_ideal_core_gives_classical_form(celsius):
    core = Core(IDEAL_UNIT, R3, R4)
    current = core.branch_current(celsius, IDEAL_LEGS)
    assert abs(current * R3.at(celsius) - ptat(celsius)) < 1e-9
    classical = float(IDEAL_UNIT.vbe(current, celsius)) + R4.at(celsius) / R3.at(celsius) * ptat(celsius)
    assert abs(core.vr(celsius, IDEAL_LEGS) - classical) < 1e-6


@pytest.mark.parametrize("leg2", [1.0, 1.03])
@pytest.mark.parametrize("offset_v", [2e-3, -2e-3])
def test_pair_offset_shifts_branch_current(leg2, offset_v):
    core = Core(IDEAL_UNIT, R3, R4)
    balanced = core.branch_current(27.0, Legs(leg2, 1.0))
    shifted = core.branch_current(27.0, Legs(leg2, 1.0, pair_offset_v=offset_v))
    assert shifted - balanced == pytest.approx(-offset_v / (leg2 * R3.ohm), rel=1e-6)


@pytest.mark.parametrize("celsius", CORNERS_C)
def test_wider_leg2_lowers_branch_current(celsius):
    core = Core(IDEAL_UNIT, R3, R4)
    current = core.branch_current(celsius, Legs(1.03, 1.0))
    assert current < core.branch_current(celsius, IDEAL_LEGS)
    expected = float(thermal_voltage(celsius)) * math.log(8 / 1.03) / (1.03 * R3.at(celsius))
    assert current == pytest.approx(expected, rel=1e-9)


def test_leg3_scales_vr():
    core = Core(IDEAL_UNIT, R3, R4)
    current = 1.02 * core.branch_current(27.0, IDEAL_LEGS)
    expected = float(IDEAL_UNIT.vbe(current, 27.0)) + current * R4.ohm
    assert core.vr(27.0, Legs(1.0, 1.02)) == pytest.approx(expected, abs=1e-9)


def test_vref_adds_buffer_offset():
    core = Core(UNIT, R3, R4)
    assert core.vref(27.0, LEGS) - core.vr(27.0, LEGS) == pytest.approx(2e-4, abs=1e-12)


# AGAINST THE DERIVATION

@pytest.mark.parametrize("celsius", CORNERS_C)
def test_derivation_closes_on_model(celsius):
    core = Core(UNIT, R3, R4)
    legs = ModelLegs(LEGS.leg2, LEGS.leg3, LEGS.pair_offset_v, LEGS.buffer_offset_v)
    parameters = model_bench.stable_parameters(SimpleNamespace(corner="tt"), core, Point(celsius, 1.8, legs))
    figures = stable_point.departures(parameters)
    assert abs(figures["current_closure_pct"]) < 1e-6

    current = legs.leg3 * core.branch_current(celsius, legs)
    vbe3 = float(core.pnp.vbe(current, celsius))
    ratio = R4.at(celsius) / R3.at(celsius)
    classical = vbe3 + ratio * ptat(celsius)
    assert figures["departure_mv"] == pytest.approx(1e3 * (core.vr(celsius, legs) - classical), abs=1e-6)
    assert figures["ptat_ratio"] == pytest.approx((core.vr(celsius, legs) - vbe3) / ptat(celsius), rel=1e-9)


# SPREAD

@pytest.fixture
def core():
    return Core(UNIT, R3, R4)


def test_spread_of_ratio_alone(core):
    terms = spread(core, 27.0, LEGS, 0.0, 0.0, 1e-3)
    current = LEGS.leg3 * core.branch_current(27.0, LEGS)
    assert terms["vbe_mv"] == 0 and terms["difference_mv"] == 0
    assert terms["ratio_mv"] == pytest.approx(current * R4.ohm, rel=1e-12)
    assert terms["total_mv"] == pytest.approx(terms["ratio_mv"], rel=1e-12)


def test_spread_of_vbe_alone(core):
    terms = spread(core, 27.0, LEGS, 0.7e-3, 0.0, 0.0)
    assert terms["total_mv"] == pytest.approx(0.7, rel=1e-12)


def test_spread_adds_in_quadrature(core):
    arguments = (0.7e-3, 0.3e-3, 1e-3)
    terms = spread(core, 27.0, LEGS, *arguments)
    for index, name in enumerate(["vbe_mv", "difference_mv", "ratio_mv"]):
        alone = [value if place == index else 0.0 for place, value in enumerate(arguments)]
        assert terms[name] == pytest.approx(spread(core, 27.0, LEGS, *alone)[name], rel=1e-12)
    squares = terms["vbe_mv"] ** 2 + terms["difference_mv"] ** 2 + terms["ratio_mv"] ** 2
    assert terms["total_mv"] == pytest.approx(math.sqrt(squares), rel=1e-12)


def test_spread_of_difference_on_ideal_core():
    core = Core(IDEAL_UNIT, R3, R4)
    legs = Legs(1.03, 1.02)
    current = core.branch_current(27.0, legs)

    # dVR/dVos = -(b R4 + VT/I1) / (a R3) with Vbe = VT ln(Ie/Is)
    gain = (legs.leg3 * R4.ohm + float(thermal_voltage(27.0)) / current) / (legs.leg2 * R3.ohm)
    terms = spread(core, 27.0, legs, 0.0, 1e-3, 0.0)
    assert terms["difference_mv"] == pytest.approx(gain, rel=1e-3)


# ERRORS

@pytest.mark.filterwarnings("ignore::RuntimeWarning")
@pytest.mark.parametrize("current", [-1e-6, 0.0, math.nan, math.inf, [4e-6, -4e-6]])
def test_junction_refuses_current_it_cannot_solve(current):
    with pytest.raises(ArithmeticError):
        UNIT.junction(current, 27.0)


def test_no_stable_point_in_bracket():
    core = Core(UNIT, R3, R4)
    legs = Legs(1.0, 1.0, pair_offset_v=1.5 * ptat(27.0))
    with pytest.raises(ValueError):
        core.branch_current(27.0, legs)
