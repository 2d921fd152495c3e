import math

import numpy as np
import pytest

from armgap import model, trim_model_bench
from armgap.model import Branch, Core, Legs, Offset, Pnp, Resistor, TrimCore
from armgap.model_bench import BenchError, ModelLegs
from armgap.trim_model_bench import Point

UNIT = Pnp(log_saturation=-40.0, xti=5.0, gap_v=1.125, ideality=1.001, ideality_tc1=2e-6, ideality_tc2=-1e-8,
           series_ohm=10.0, early_v=4.3, log_knee=math.log(0.4e-3), knee_tc=2e-3, knee_exponent=0.43,
           beta=18.0, xtb=1.7, log_leakage=math.log(1e-15), leakage_ideality=1.64)
SEGMENT = Resistor(2690.0, 5.1e-4, 2e-7)
CORE = Core(UNIT, model.scaled(SEGMENT, 6), SEGMENT)
BRANCH = Branch(copy=1 / 16, rx=Resistor(0.9e6, 5.1e-4, 2e-7), rc=Resistor(65e3, 5.1e-4, 2e-7), ctat_copy=4,
                slope=1.1, widths=(8.0, 8.0, 64.0, 8.0), follower_v=-6e-3)
LEGS = ModelLegs(1.01, 1.0, pair_offset_v=-2e-5, buffer_offset_v=1e-4)
CELSIUS = [-40.0, 27.0, 125.0]


# BRANCH RESISTORS

NETLIST = """* extracted
.subckt bg_amp VM VSS D2 S PG_AMP PG PDI
X0 a b VSS sky130_fd_pr__res_high_po_0p35 l=50
.ends
.subckt bg_curv VM VSS PG VRT PDI
X1 sx net_1 VSS sky130_fd_pr__res_high_po_0p35 l=100
X2 net_1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100
X3 x ep VSS sky130_fd_pr__res_high_po w=1 l=100
X4 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=100
X5 DP DP EP EP sky130_fd_pr__nfet_01v8_lvt w=8 l=4
.ends
"""


def test_branch_resistors_copied_on_their_own_nets(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert trim_model_bench.branch_resistors(path, "curv_") == [
        "xcurv_1 curv_sx curv_net_1 0 sky130_fd_pr__res_high_po_0p35 l=100",
        "xcurv_2 curv_net_1 0 0 sky130_fd_pr__res_high_po_0p35 l=100",
        "xcurv_3 curv_x curv_ep 0 sky130_fd_pr__res_high_po w=1 l=100",
        "xcurv_4 0 0 0 sky130_fd_pr__res_high_po_0p35 l=100",
    ]


def test_branch_resistors_need_the_block(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("bg_curv", "bg_other"))
    with pytest.raises(BenchError, match="no subcircuit bg_curv"):
        trim_model_bench.branch_resistors(path, "curv_")


# BRANCH FIT

def test_follower_term_adds_its_share():
    i1 = np.array([3e-6])
    celsius = np.array([27.0])
    plain = BRANCH.solve(UNIT, i1, celsius)[0][0]
    shifted = Branch(**{**BRANCH.__dict__, "follower_v": BRANCH.follower_v + 1e-3}).solve(UNIT, i1, celsius)[0][0]

    # The added millivolt drives RC and MN2's own density term in series, n VT / Ic of it.
    slope_ohm = 1.1 * float(model.thermal_voltage(27.0)) / plain
    assert 0.7e-3 / (65e3 + slope_ohm) < shifted - plain < 1e-3 / (65e3 + slope_ohm)


def test_fit_recovers_the_followers():
    points = [Point(celsius, LEGS) for celsius in CELSIUS]
    i1 = np.array([CORE.branch_current(celsius, LEGS) for celsius in CELSIUS])
    measured = BRANCH.solve(UNIT, i1, np.array(CELSIUS))[0]
    points = [Point(point.celsius, LEGS, float(value)) for point, value in zip(points, measured)]
    start = Branch(**{**BRANCH.__dict__, "slope": 1.3, "follower_v": 0.0})
    fitted, error = trim_model_bench.fit_branch(start, UNIT, CORE, points)
    assert fitted.slope == pytest.approx(1.1, abs=1e-4)
    assert fitted.follower_v == pytest.approx(-6e-3, abs=1e-6)
    assert error < 1e-6


# TRIMMED CORE

def test_levels_split_leg_three():
    trim_core = TrimCore(CORE, SEGMENT, 7, 54, None, 15 / 14)
    legs = Legs(1.0, 1.0)
    i1, ic = 3e-6, 0.4e-6
    vrt, vr = trim_core.levels(i1, ic, 27.0, legs)
    assert vrt == pytest.approx(float(UNIT.vbe(i1 - ic, 27.0)) + (i1 - ic) * 54 * 2690.0, rel=1e-12)
    top, string = 7 * 2690.0, 128 * 2690.0
    assert vr - vrt == pytest.approx(i1 * top * string / (top + string), rel=1e-12)


def test_measured_string_replaces_the_segments():
    legs = Legs(1.0, 1.0)
    plain = TrimCore(CORE, SEGMENT, 7, 54, None, 15 / 14)
    measured = TrimCore(CORE, SEGMENT, 7, 54, None, 15 / 14, string=model.scaled(SEGMENT, 64))
    _, vr_plain = plain.levels(3e-6, 0.0, 27.0, legs)
    vrt, vr = measured.levels(3e-6, 0.0, 27.0, legs)
    top, string = 7 * 2690.0, 64 * 2690.0
    assert vr - vrt == pytest.approx(3e-6 * top * string / (top + string), rel=1e-12)
    assert vr < vr_plain


def test_model_vref_at_the_ends_of_the_code():
    trim_core = TrimCore(CORE, SEGMENT, 7, 54, BRANCH, 15 / 14)
    point = Point(27.0, LEGS, gain=1.07)
    low, high = (trim_model_bench.model_vref(trim_core, point, code) for code in (0, 128))
    i1 = CORE.branch_current(27.0, LEGS)
    ic = BRANCH.solve(UNIT, np.array([i1]), np.array([27.0]))[0][0]
    vrt, vr = trim_core.levels(i1, ic, 27.0, LEGS)
    assert low == pytest.approx(1.07 * (vrt + 1e-4), rel=1e-12)
    assert high == pytest.approx(1.07 * (vr + 1e-4), rel=1e-12)


# MISMATCH DRAWS

def test_draws_without_offsets_give_the_curve():
    temperatures = np.arange(-40.0, 125.1, 15.0)
    curve = 1.22 + 1e-7 * (temperatures - 40.0) ** 2
    draws = model.trimmed_tempco_draws(temperatures, curve, [], 5, 1)
    assert np.allclose(draws, model.measure.box_tempco(temperatures, curve))


def test_draws_of_a_flat_offset_are_slopes():
    temperatures = np.arange(-40.0, 125.1, 15.0)
    curve = np.full_like(temperatures, 1.2)
    offsets = [Offset("one", 1e-3, 1.0)]
    draws = model.trimmed_tempco_draws(temperatures, curve, offsets, 2000, 1)

    # Each draw is a straight line of slope e / T0, whose box tempco is |e| / (T0 VREF).
    expected = 1e-3 * math.sqrt(2 / math.pi) / (300.15 * 1.2) * 1e6
    assert np.mean(draws) == pytest.approx(expected, rel=0.05)
    assert np.array_equal(draws, model.trimmed_tempco_draws(temperatures, curve, offsets, 2000, 1))


# BOW OF THE STRING

def test_bow_is_zero_at_the_ends_and_whole_at_the_middle():
    trim_core = TrimCore(CORE, SEGMENT, 7, 54, None, 15 / 14, bow=((27.0, 125.0), (0.0, 0.004)))
    assert trim_core.fraction(0, 125.0) == 0.0
    assert trim_core.fraction(128, 125.0) == 1.0
    assert trim_core.fraction(64, 125.0) == pytest.approx(0.5 + 0.004, rel=1e-12)
    assert trim_core.fraction(32, 76.0) == pytest.approx(0.25 + 0.002 * 0.75, rel=1e-12)
    assert TrimCore(CORE, SEGMENT, 7, 54, None, 15 / 14).fraction(32, 125.0) == 0.25
