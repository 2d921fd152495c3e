import math
import re

import numpy as np
import pytest

from armgap import model, trim_bench
from armgap.model import Resistor
from armgap.trim_bench import BenchError, nearest_code

LOW, HIGH = 1.2, 1.2 + 127 * 0.3e-3   # a step of 0.3 mV


# NEAREST CODE

@pytest.mark.parametrize("target, code", [
    (1.2, 0), (HIGH, 127), (1.2208, 69), (1.20824, 27), (1.20826, 28), (1.2 + 0.3e-3 * 126.6, 127),
])
def test_nearest_code(target, code):
    found, step = nearest_code(LOW, HIGH, target)
    assert found == code
    assert step == pytest.approx(0.3e-3, rel=1e-9)


def test_nearest_code_default_target():
    assert nearest_code(LOW, HIGH)[0] == 84


def test_nearest_code_lies_within_half_a_step():
    for target in np.linspace(LOW, HIGH, 1001):
        code, step = nearest_code(LOW, HIGH, target)
        assert abs(LOW + code * step - target) <= step / 2 + 1e-12


@pytest.mark.parametrize("target", [LOW - 1e-6, HIGH + 1e-6, 1.15, 1.27])
def test_nearest_code_outside_range_fails(target):
    with pytest.raises(BenchError, match="outside the trim range"):
        nearest_code(LOW, HIGH, target)


@pytest.mark.parametrize("low, high", [(HIGH, LOW), (LOW, LOW)])
def test_nearest_code_falling_line_fails(low, high):
    with pytest.raises(BenchError, match="does not rise"):
        nearest_code(low, high, LOW)


# TRIM PIN SOURCES

def pin_levels(lines, pattern):
    levels = []
    for line in lines:
        match = re.fullmatch(pattern, line)
        if match:
            assert int(match[1]) == len(levels)
            levels.append(float(match[2]))
    return levels


def test_code_sources_lines():
    lines = trim_bench.code_sources(64, 1.8)
    assert lines[1::2] == [f"rtrim{bit} trim{bit}_in trim{bit} 1k" for bit in range(7)]
    assert len(lines) == 14


@pytest.mark.parametrize("code, bits", [
    (0, [0] * 7), (1, [1, 0, 0, 0, 0, 0, 0]), (64, [0, 0, 0, 0, 0, 0, 1]),
    (85, [1, 0, 1, 0, 1, 0, 1]), (42, [0, 1, 0, 1, 0, 1, 0]), (127, [1] * 7),
])
def test_code_sources_bits(code, bits):
    sources = pin_levels(trim_bench.code_sources(code, 1.8), r"vtrim(\d) trim\1_in 0 (\S+)")
    altered = pin_levels(trim_bench.set_code(code, 1.8), r"alter vtrim(\d) dc = (\S+)")
    assert sources == pytest.approx([1.8 * bit for bit in bits])
    assert altered == sources


def test_code_sources_every_code():
    for code in range(128):
        levels = trim_bench.levels(code, 1.0)
        assert sum(round(level) << bit for bit, level in enumerate(levels)) == code


@pytest.mark.parametrize("code", [-1, 128])
def test_code_outside_range_fails(code):
    with pytest.raises(BenchError, match="outside"):
        trim_bench.levels(code, 1.8)


# OFFSET BUDGET

@pytest.mark.parametrize("ratios, share", [
    ((1.12, 1.33), 7 / 11), ((1.33, 1.12), 1 - 0.33 / 0.12),
    ((1.0, 1.33), 1.0), ((1.33, 1.33), 0.0), ((0.9, 1.33), 1 + 0.1 / 0.33),
])
def test_flat_share(ratios, share):
    assert model.flat_share(*ratios) == pytest.approx(share, rel=1e-9)


@pytest.mark.parametrize("share, sigma, vref, ppm", [
    (0.5, 1e-3, 1.2, 1.3881948), (1.0, 1e-3, 1.2, 2.7763896), (0.5, 2e-3, 1.2, 2.7763896),
    (0.5, 1e-3, 2.4, 0.6940974), (-0.5, 1e-3, 1.2, -1.3881948),
])
def test_offset_tempco(share, sigma, vref, ppm):
    assert model.Offset("pair", sigma, share).tempco_ppm(vref) == pytest.approx(ppm, rel=1e-6)


def sigma_for(ppm, share=1.0, vref=1.2):
    return ppm * 1e-6 * 300.15 * vref / share


@pytest.mark.parametrize("shares", [(1.0, 0.5), (0.5, 1.0), (1.0, -0.5), (-0.5, 1.0)])
def test_trimmed_tempco_sigma(shares):
    offsets = [model.Offset(name, sigma_for(ppm, share), share) for name, ppm, share in
               zip(("pair", "mirror"), (3.0, 4.0), shares)]
    assert model.trimmed_tempco_sigma(offsets, 1.2) == pytest.approx(5.0, rel=1e-9)
    assert model.trimmed_tempco_sigma(offsets[:1], 1.2) == pytest.approx(3.0, rel=1e-9)
    assert model.trimmed_tempco_sigma([], 1.2) == 0.0


def test_scaled():
    segment = Resistor(1000.0, 1e-3, 2e-6)
    longer = model.scaled(segment, 2.5)
    assert (longer.ohm, longer.tc1, longer.tc2) == (2500.0, 1e-3, 2e-6)
    assert segment.ohm == 1000.0
    assert longer.at(np.array([-40.0, 125.0])) == pytest.approx(2.5 * segment.at(np.array([-40.0, 125.0])))


# NEIGHBOUR

@pytest.mark.parametrize("target, code, beside", [
    (1.2 + 0.3e-3 * 27.3, 27, 28), (1.2 + 0.3e-3 * 26.7, 27, 26), (1.2, 0, 1), (HIGH, 127, 126),
])
def test_neighbour_on_the_side_of_the_target(target, code, beside):
    assert trim_bench.neighbour(code, LOW, 0.3e-3, target) == beside
