import math

import numpy as np
import pytest

from armgap import measure
from armgap.measure import MeasurementError
from support import probe_runs, two_pole, two_pole_margin

# TEMPERATURE COEFFICIENT

# VREF = 1.2 V + 2e-7 V/C^2 (T - 30 C)^2 at five temperatures. The top end
# sits further from the vertex than the bottom end, so the two ends differ.
TEMPERATURES = [-40.0, 0.0, 30.0, 80.0, 125.0]
PARABOLA = [1.20098, 1.20018, 1.2, 1.2005, 1.201805]
# max - min = 1.805 mV, mean = 1.2 V + 2e-7 * 17325 / 5 = 1.200693 V
PARABOLA_PPM = 0.001805 / (1.200693 * 165.0) * 1e6


def test_parabola_ascending():
    assert measure.box_tempco(TEMPERATURES, PARABOLA) == pytest.approx(PARABOLA_PPM, rel=1e-9)
    assert PARABOLA_PPM == pytest.approx(9.1109, abs=1e-4)


def test_parabola_descending_and_shuffled():
    assert measure.box_tempco(TEMPERATURES[::-1], PARABOLA[::-1]) == pytest.approx(PARABOLA_PPM, rel=1e-9)
    order = [3, 0, 4, 2, 1]
    shuffled = measure.box_tempco([TEMPERATURES[k] for k in order], [PARABOLA[k] for k in order])
    assert shuffled == pytest.approx(PARABOLA_PPM, rel=1e-9)


def test_parabola_wrong_extreme_differs():
    # Taking the bottom end as the maximum would give 0.98 mV, not 1.805 mV
    bottom_end = 0.00098 / (1.200693 * 165.0) * 1e6
    assert abs(measure.box_tempco(TEMPERATURES, PARABOLA) - bottom_end) > 3.0


def test_dense_sweep_matches_formula():
    temperature = np.arange(-40.0, 125.0 + 1e-9, 5.0)
    value = 1.2 + 2e-7 * (temperature - 30.0) ** 2
    expected = (value.max() - value.min()) / (value.mean() * 165.0) * 1e6
    assert measure.box_tempco(temperature[::-1], value[::-1]) == pytest.approx(expected, rel=1e-12)


def test_duplicate_temperature():
    temperature = TEMPERATURES[:3] + [30.0] + TEMPERATURES[3:]
    value = PARABOLA[:3] + [1.2] + PARABOLA[3:]
    assert measure.box_tempco(temperature, value) == pytest.approx(PARABOLA_PPM, rel=1e-9)
    value[3] = 1.21
    with pytest.raises(MeasurementError, match="appears twice"):
        measure.box_tempco(temperature, value)


def test_points_beyond_span_are_left_out():
    temperature = [-50.0] + TEMPERATURES
    value = [1.3] + PARABOLA
    assert measure.box_tempco(temperature, value) == pytest.approx(PARABOLA_PPM, rel=1e-9)


@pytest.mark.parametrize("temperature, value, message", [
    ([-40.0, 125.0], [1.2, 1.2], "at least 3"),
    ([-40.0, 27.0, 120.0], [1.2, 1.2, 1.2], "not the full"),
    ([-30.0, 27.0, 125.0], [1.2, 1.2, 1.2], "not the full"),
    ([-40.0, 27.0, 125.0], [1.2, float("nan"), 1.2], "NaN"),
    ([-40.0, 27.0, 125.0], [1.2, 1.2], "differ in length"),
])
def test_tempco_refuses(temperature, value, message):
    with pytest.raises(MeasurementError, match=message):
        measure.box_tempco(temperature, value)


# SETTLING

def exponential(time, release, tau, final=1.2):
    rising = final * (1 - np.exp(-np.clip(time - release, 0, None) / tau))
    return np.where(time > release, rising, 0.0)


TIME = np.linspace(0, 60e-6, 12001)


@pytest.mark.parametrize("tau", [1.5e-6, 2e-6, 3e-6])
def test_exponential(tau):
    value = exponential(TIME, 5e-6, tau)
    settle = measure.settling_time(TIME, value, 5e-6, 60e-6)
    assert settle == pytest.approx(math.log(200) * tau, rel=2e-4)


def test_release_between_samples():
    value = exponential(TIME, 5.0013e-6, 2e-6)
    settle = measure.settling_time(TIME, value, 5.0013e-6, 60e-6)
    assert settle == pytest.approx(math.log(200) * 2e-6, rel=2e-4)


def test_falling_trace_settles_too():
    value = 1.2 + 0.3 * np.exp(-TIME / 1e-6)
    assert measure.settling_time(TIME, value, 0.0, 60e-6) == pytest.approx(math.log(0.3 / 0.006) * 1e-6, rel=2e-4)


@pytest.mark.parametrize("value, message", [
    (np.zeros_like(TIME), "outside 1.15 to 1.27"),
    (exponential(TIME, 5e-6, 2e-6, final=0.6), "outside 1.15 to 1.27"),
    (exponential(TIME, 5e-6, 2e-6, final=1.3), "outside 1.15 to 1.27"),
    (np.full_like(TIME, 1.2), "no settling event"),
    (np.where(TIME < 60e-6, 1.0, 1.2), "does not enter the band"),
])
def test_settling_refuses(value, message):
    with pytest.raises(MeasurementError, match=message):
        measure.settling_time(TIME, value, 5e-6, 60e-6)


def test_settling_window_inside_trace():
    with pytest.raises(MeasurementError, match="not inside the trace"):
        measure.settling_time(TIME, exponential(TIME, 5e-6, 2e-6), 5e-6, 70e-6)


# EXCURSIONS

@pytest.mark.parametrize("height, centre", [(0.06, 12e-6), (0.03, 20e-6)])
def test_overshoot(height, centre):
    value = exponential(TIME, 5e-6, 1e-6) + height * np.exp(-((TIME - centre) / 1e-6) ** 2)
    peak, dip = measure.excursions(TIME, value, 5e-6, 60e-6)
    assert peak == pytest.approx(height / 1.2 * 100, abs=0.1)
    assert dip == pytest.approx(0.0, abs=0.01)


def test_undershoot_after_the_first_crossing():
    value = exponential(TIME, 5e-6, 0.5e-6) + 0.06 * np.exp(-((TIME - 9e-6) / 1e-6) ** 2)
    value -= 0.18 * np.exp(-((TIME - 20e-6) / 1e-6) ** 2)
    peak, dip = measure.excursions(TIME, value, 5e-6, 60e-6)
    assert dip == pytest.approx(15.0, abs=0.01)
    assert peak == pytest.approx(5.0, abs=0.05)


def test_rise_before_the_first_crossing_is_no_dip():
    value = exponential(TIME, 5e-6, 3e-6)
    assert measure.excursions(TIME, value, 5e-6, 60e-6) == pytest.approx((0.0, 0.0), abs=1e-9)


@pytest.mark.parametrize("value, message", [
    (np.zeros_like(TIME), "outside 1.15 to 1.27"),
    (exponential(TIME, 5e-6, 2e-6, final=0.6), "outside 1.15 to 1.27"),
    (np.where(TIME < 30e-6, 1.2, np.nan), "NaN"),
])
def test_excursions_refuse(value, message):
    with pytest.raises(MeasurementError, match=message):
        measure.excursions(TIME, value, 5e-6, 60e-6)


def test_crossings_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([1.8, 1.8, 0.0, 0.0, 1.8])
    assert measure.crossings(time, value, 0.9, -1) == pytest.approx([1.5])
    assert measure.crossings(time, value, 0.9, +1) == pytest.approx([3.5])


# SUPPLY REJECTION

FREQUENCY = np.logspace(0, 7, 60)           # 1 Hz to 10 MHz, 10 kHz falls between points
COUPLING = 0.01 / (1 + 1j * FREQUENCY / 1e3)  # -40 dB with a pole at 1 kHz


def test_psrr_first_order():
    vdd = np.full_like(COUPLING, 2.0)
    vref = vdd * COUPLING
    assert 1e4 not in FREQUENCY
    assert measure.psrr_db(FREQUENCY, vdd, vref, 1e4) == pytest.approx(40 + 10 * math.log10(101), abs=0.02)
    assert measure.psrr_dc_db(FREQUENCY, vdd, vref) == pytest.approx(40.0, abs=1e-4)


def test_psrr_sign():
    assert measure.psrr_db(FREQUENCY, COUPLING, np.ones_like(COUPLING), 1e4) < -50


def test_psrr_dc_needs_low_start():
    frequency = np.logspace(2, 7, 50)
    with pytest.raises(MeasurementError, match="above 10 Hz"):
        measure.psrr_dc_db(frequency, np.ones(50), np.full(50, 0.01))


def test_psrr_point_inside_sweep():
    frequency = np.logspace(0, 3, 50)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        measure.psrr_db(frequency, np.ones(50), np.full(50, 0.01), 1e4)


def test_psrr_zero_coupling_fails():
    with pytest.raises(MeasurementError, match="not connected"):
        measure.psrr_dc_db(FREQUENCY, np.ones(60), np.zeros(60))


# LOOP GAIN

LOOP_FREQUENCY = np.logspace(0, 8, 161)


@pytest.mark.parametrize("gain, first, second, reverse", [
    (1000.0, 1e3, 1e6, 0.0),
    (1000.0, 1e3, 1e6, 0.3),
    (300.0, 100.0, 2e5, -0.2),
    (1e4, 10.0, 1e7, 0.0),
])
def test_tian_two_pole(gain, first, second, reverse):
    loop_gain = two_pole(LOOP_FREQUENCY, gain, first, second)
    np.testing.assert_allclose(measure.tian_loop_gain(*probe_runs(LOOP_FREQUENCY, loop_gain, reverse)),
                               loop_gain, rtol=1e-9)
    margin, crossover = measure.phase_margin(LOOP_FREQUENCY, loop_gain)
    expected_margin, expected_crossover = two_pole_margin(gain, first, second)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def test_single_pole_gives_ninety():
    margin, crossover = measure.phase_margin(LOOP_FREQUENCY, 1e3 / (1 + 1j * LOOP_FREQUENCY / 1e3))
    assert margin == pytest.approx(90.06, abs=0.05)
    assert crossover == pytest.approx(1e6, rel=0.01)


def test_phase_unwrapped_past_minus_180():
    # Three poles take the phase to -270 degrees, the margin must go negative
    loop_gain = 1e3 / (1 + 1j * LOOP_FREQUENCY / 1e4) ** 3
    margin, crossover = measure.phase_margin(LOOP_FREQUENCY, loop_gain)
    expected = 180 - 3 * math.degrees(math.atan(crossover / 1e4))
    assert crossover == pytest.approx(1e4 * math.sqrt(1e2 - 1), rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3) and margin < -50


def test_lowest_crossing_is_reported():
    # A resonance lifts |T| above 1 again near 10 MHz, after the real crossover
    loop_gain = two_pole(LOOP_FREQUENCY, 1000.0, 1e3, 1e6)
    peak = 1 + 300 * np.exp(-(np.log10(LOOP_FREQUENCY) - 7) ** 2 / 0.01)
    assert np.sum(np.diff((np.abs(loop_gain * peak) >= 1).astype(int)) == -1) == 2
    margin, crossover = measure.phase_margin(LOOP_FREQUENCY, loop_gain * peak)
    expected_margin, expected_crossover = two_pole_margin(1000.0, 1e3, 1e6)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.1)


def test_reversed_probe_current_is_caught():
    loop_gain = two_pole(LOOP_FREQUENCY, 1000.0, 1e3, 1e6)
    v1, i1, v2, i2 = probe_runs(LOOP_FREQUENCY, loop_gain)
    wrong = measure.tian_loop_gain(v1, -i1, v2, -i2)
    with pytest.raises(MeasurementError):
        measure.phase_margin(LOOP_FREQUENCY, wrong)


def test_positive_feedback_is_refused():
    with pytest.raises(MeasurementError, match="not negative feedback"):
        measure.phase_margin(LOOP_FREQUENCY, -two_pole(LOOP_FREQUENCY, 1000.0, 1e3, 1e6))


def test_no_crossing_fails():
    with pytest.raises(MeasurementError, match="never falls through 1"):
        measure.phase_margin(LOOP_FREQUENCY, two_pole(LOOP_FREQUENCY, 0.5, 1e3, 1e6))
