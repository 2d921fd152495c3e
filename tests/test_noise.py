import math
from pathlib import Path

import numpy as np
import pytest

from armgap import noise
from armgap.noise import NoiseError

CASES = Path(__file__).resolve().parent / "cases"

# INTEGRATION

FREQUENCY = np.logspace(-1, 5, 301)     # 50 points a decade, as in the bench


def test_flat_density():
    density = np.full_like(FREQUENCY, 10e-9)
    expected = 10e-9 * math.sqrt(100e3 - 10.0)
    assert noise.band_rms(FREQUENCY, density, 10.0, 100e3) == pytest.approx(expected, rel=1e-3)


def test_flicker_density():
    density = 1e-6 / np.sqrt(FREQUENCY)
    expected = 1e-6 * math.sqrt(math.log(100.0))
    assert noise.band_rms(FREQUENCY, density, 0.1, 10.0) == pytest.approx(expected, rel=1e-9)


def test_band_ends_between_points():
    density = 1e-6 / np.sqrt(FREQUENCY)
    expected = 1e-6 * math.sqrt(math.log(7.0 / 0.3))
    assert noise.band_rms(FREQUENCY, density, 0.3, 7.0) == pytest.approx(expected, rel=1e-9)


def test_power_is_integrated_not_amplitude():
    # Flat 1 nV/rtHz to 10 Hz, then 10 nV/rtHz, on a fine sweep
    frequency = np.logspace(0, 2, 2001)
    density = np.where(frequency <= 10.0, 1e-9, 10e-9)
    expected = math.sqrt(9.0 * 1e-18 + 90.0 * 1e-16)
    assert noise.band_rms(frequency, density, 1.0, 100.0) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("low, high, message", [
    (0.05, 10.0, "outside the sweep"),
    (10.0, 200e3, "outside the sweep"),
    (10.0, 10.0, "empty"),
])
def test_band_refused(low, high, message):
    with pytest.raises(NoiseError, match=message):
        noise.band_rms(FREQUENCY, np.full_like(FREQUENCY, 1e-9), low, high)


# DENSITY AT A FREQUENCY

def test_density_at_sweep_point():
    density = 1e-6 / np.sqrt(FREQUENCY)
    assert noise.density_at(FREQUENCY, density, 1e3) == pytest.approx(1e-6 / math.sqrt(1e3), rel=1e-9)


def test_density_between_points():
    density = 1e-6 / np.sqrt(FREQUENCY)
    assert noise.density_at(FREQUENCY, density, 3.7) == pytest.approx(1e-6 / math.sqrt(3.7), rel=1e-9)


def test_density_at_sweep_ends():
    density = np.linspace(2e-9, 1e-9, len(FREQUENCY))
    assert noise.density_at(FREQUENCY, density, 0.1) == pytest.approx(2e-9, rel=1e-9)
    assert noise.density_at(FREQUENCY, density, 100e3 * (1 + 1e-9)) == pytest.approx(1e-9, rel=1e-9)


@pytest.mark.parametrize("frequency, density, at, message", [
    (FREQUENCY, np.full(301, 1e-9), 1e6, "outside the sweep"),
    (FREQUENCY, np.zeros(301), 1.0, "zero or negative"),
    (FREQUENCY, np.full(301, np.nan), 1.0, "NaN"),
    (FREQUENCY[::-1], np.full(301, 1e-9), 1.0, "strictly increasing"),
    (FREQUENCY, np.full(300, 1e-9), 1.0, "one length"),
])
def test_density_refused(frequency, density, at, message):
    with pytest.raises(NoiseError, match=message):
        noise.density_at(frequency, density, at)


# CONTRIBUTIONS

# Amplitudes in nV/rtHz as ngspice names them, with some of the sources of
# each device. The powers are xm1 9, xm2 16, xr1 1 + 1, x0 4 + 1, x1 4 and
# rload 1, which makes 37, of which the poly resistors hold 7.
VECTORS = {
    "onoise.m.xdut.xa.xm1.msky130_fd_pr__nfet_01v8": 3.0,
    "onoise.m.xdut.xa.xm1.msky130_fd_pr__nfet_01v8.id": 2.0,
    "onoise.m.xdut.xa.xm1.msky130_fd_pr__nfet_01v8.1overf": math.sqrt(5.0),
    "onoise.m.xdut.xa.xm2.msky130_fd_pr__pfet_01v8_lvt": 4.0,
    "onoise.m.xdut.xa.xm2.msky130_fd_pr__pfet_01v8_lvt.id": 4.0,
    "onoise_r.xdut.xa.xr1.rbody": 1.0,
    "onoise_r.xdut.xa.xr1.rbody_thermal": 1.0,
    "onoise_r.xdut.xa.xr1.rbody_1overf": 0.0,
    "onoise_r.xdut.xa.xr1.rhead": 1.0,
    "onoise_r.xdut.xcore.x0.x0.rbody": 2.0,
    "onoise_r.xdut.xcore.x0.x0.rbody_thermal": 2.0,
    "onoise_r.xdut.xcore.x0.x0.rhead": 1.0,
    "onoise_q.xdut.xcore.x1.qsky130_fd_pr__pnp_05v5_w3p40l3p40": 2.0,
    "onoise_q.xdut.xcore.x1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ic": 2.0,
    "onoise_rload": 1.0,
    "onoise_rload_thermal": 1.0,
    "onoise_spectrum": math.sqrt(37.0),
}
TOTAL_POWER = 37.0


@pytest.fixture(scope="module")
def instances():
    return noise.kit_instances(noise.read_subcircuits([CASES / "noise_cells.spice"]), top=("xdut", "top"))


def test_kit_instances(instances):
    assert instances == {
        ("xdut", "xa", "xm1"): "sky130_fd_pr__nfet_01v8",
        ("xdut", "xa", "xm2"): "sky130_fd_pr__pfet_01v8_lvt",
        ("xdut", "xa", "xr1"): "sky130_fd_pr__res_high_po",
        ("xdut", "xcore", "x0"): "sky130_fd_pr__res_high_po_1p41",
        ("xdut", "xcore", "x1"): "sky130_fd_pr__pnp_05v5_w3p40l3p40",
    }


def test_device_totals_leave_sources_out():
    totals = noise.device_totals(VECTORS)
    assert len(totals) == 8
    assert sum(value ** 2 for value in totals.values()) == pytest.approx(TOTAL_POWER, rel=1e-12)


def test_contributions(instances):
    rows = noise.contributions(VECTORS, instances)
    assert [(row[0], row[2]) for row in rows] == [
        ("xdut.xa.xm2", "mos"),
        ("xdut.xa.xm1", "mos"),
        ("xdut.xcore.x0", "poly resistor"),
        ("xdut.xcore.x1", "pnp"),
        ("xdut.xa.xr1", "poly resistor"),
        ("rload", "other"),
    ]
    assert [row[3] for row in rows] == pytest.approx([16.0, 9.0, 5.0, 4.0, 2.0, 1.0])


def test_resistor_share(instances):
    rows = noise.contributions(VECTORS, instances)
    assert noise.resistor_share(rows, TOTAL_POWER) == pytest.approx(100 * 7.0 / 37.0, rel=1e-12)


def without(*fragments):
    return {name: value for name, value in VECTORS.items() if not any(part in name for part in fragments)}


@pytest.mark.parametrize("vectors, total, message", [
    (without(".rbody", ".rhead"), 30.0, "no poly resistor"),
    (without("onoise.m."), 12.0, "no mos"),
    (without("onoise_q."), 33.0, "no pnp"),
    ({name: 0.0 if ".rbody" in name or ".rhead" in name else value for name, value in VECTORS.items()},
     30.0, "contribute no noise"),
    (VECTORS, 30.0, "add up to"),
    (VECTORS, 0.0, "not positive"),
])
def test_share_refused(instances, vectors, total, message):
    rows = noise.contributions(vectors, instances)
    with pytest.raises(NoiseError, match=message):
        noise.resistor_share(rows, total)


def test_no_device_vectors(instances):
    with pytest.raises(NoiseError, match="no per-device"):
        noise.contributions({"onoise_spectrum": 1.0}, instances)


def test_unterminated_subcircuit():
    with pytest.raises(NoiseError, match="has no .ends"):
        noise.read_subcircuits([CASES / "noise_unterminated.spice"])


def test_missing_top_cell():
    with pytest.raises(NoiseError, match="not defined"):
        noise.kit_instances(noise.read_subcircuits([CASES / "noise_cells.spice"]), top=("xdut", "armgap"))


# OPERATING POINT

def test_operating_point_inside():
    assert noise.check_operating_point([1.2359]) == pytest.approx(1.2359)


@pytest.mark.parametrize("vref, message", [
    ([1.10], "outside"),
    ([1.30], "outside"),
    ([0.0], "outside"),
    ([float("nan")], "outside"),
    ([1.2, 1.2], "expected 1"),
])
def test_operating_point_refused(vref, message):
    with pytest.raises(NoiseError, match=message):
        noise.check_operating_point(vref)


def test_main_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
