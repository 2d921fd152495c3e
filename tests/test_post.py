import math

import numpy as np
import pytest

from support import figures, write_raw

# WAKE WAVEFORMS

VDD = 1.8
FINAL = 1.2
TAUS = (2e-6, 1.5e-6)                   # one per release, so the two figures differ
LEAKAGE = (50e-9, 80e-9)                # idd at the end of each power-down window
PD_CORNERS = [(0.0, VDD), (20e-6, VDD), (20.01e-6, 0.0), (60e-6, 0.0), (60.01e-6, VDD),
              (80e-6, VDD), (80.01e-6, 0.0), (120e-6, 0.0)]
RELEASES = (20.005e-6, 80.005e-6)


def wake_vectors(final=(FINAL, FINAL), invert_pd=False):
    corners = [t for t, _ in PD_CORNERS]
    time = np.union1d(np.linspace(0, 120e-6, 6001), corners)
    pd = np.interp(time, corners, [v for _, v in PD_CORNERS])

    vref = np.zeros_like(time)
    idd = np.zeros_like(time)
    awake = [(RELEASES[0], 60e-6), (RELEASES[1], 120e-6)]
    for (start, stop), tau, level in zip(awake, TAUS, final):
        on = (time > start) & (time <= stop)
        vref[on] = level * (1 - np.exp(-(time[on] - start) / tau))
    iload = vref / 100e3

    asleep = [(0.0, 20e-6, 2e-6), (60e-6, 80e-6, 5e-6)]
    for (start, stop, recharge), leakage in zip(asleep, LEAKAGE):
        off = (time >= start) & (time <= stop)
        idd[off] = leakage + recharge * np.exp(-(time[off] - start) / 1e-6)
    on = pd < 0.5 * VDD
    idd[on] = 30e-6 + iload[on]

    if invert_pd:
        pd = VDD - pd
    return {
        "time": ("time", time),
        "vref": ("voltage", vref),
        "pd": ("voltage", pd),
        "vdd": ("voltage", np.full_like(time, VDD)),
        "idd": ("current", idd),
        "iload": ("current", iload),
        "pg": ("voltage", np.where(time < 70e-6, 0.61, np.where(time < 80e-6, -0.25, 0.61))),
        "pair_vds": ("voltage", np.full_like(time, 0.42)),
    }


def test_wake(tmp_path, post):
    write_raw(tmp_path / "wake.raw", wake_vectors())
    result = post("wake", tmp_path)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures(result.stdout)] == [
        "settle_us", "settle_us", "peak_pct", "peak_pct", "dip_pct", "dip_pct", "ipd_na", "ipd_na",
        "vref_v", "idd_ua", "pg_v", "pg_min_v", "pair_vds_v"]
    values = [value for _, value in figures(result.stdout)]
    assert values[0] == pytest.approx(math.log(200) * TAUS[0] * 1e6, rel=1e-3)
    assert values[1] == pytest.approx(math.log(200) * TAUS[1] * 1e6, rel=1e-3)
    assert values[2:6] == pytest.approx([0.0, 0.0, 0.0, 0.0], abs=1e-9)
    assert values[6] == pytest.approx(LEAKAGE[0] * 1e9, rel=1e-3)
    assert values[7] == pytest.approx(LEAKAGE[1] * 1e9, rel=1e-3)
    assert values[8] == pytest.approx(FINAL, rel=1e-6)
    assert values[9] == pytest.approx(30.0, rel=1e-6)
    assert values[10] == pytest.approx(0.61)
    assert values[11] == pytest.approx(-0.25)
    assert values[12] == pytest.approx(0.42)


def test_wake_peak_of_each_release(tmp_path, post):
    vectors = wake_vectors()
    time, vref = vectors["time"][1], vectors["vref"][1].copy()
    bumps = [(RELEASES[0] + 25e-6, 0.12), (RELEASES[1] + 25e-6, 0.06)]
    for centre, height in bumps:
        vref += height * np.exp(-((time - centre) / 0.5e-6) ** 2) * (vref > 0)
    vectors["vref"] = ("voltage", vref)
    write_raw(tmp_path / "wake.raw", vectors)
    result = post("wake", tmp_path)
    assert result.returncode == 0, result.stderr
    peaks = [value for name, value in figures(result.stdout) if name == "peak_pct"]
    assert peaks[0] == pytest.approx(10.0, abs=0.2)
    assert peaks[1] == pytest.approx(5.0, abs=0.2)


def test_wake_ipd_skips_a_sample_on_the_edge(tmp_path, post):
    # The first step of the second sleep edge moves PD by 0.6 % only, but carries
    # the gate displacement current of the PD inverters.
    vectors = wake_vectors()
    at = 80.0001e-6
    index = int(np.searchsorted(vectors["time"][1], at))
    extra = {"time": at, "pd": 0.994 * VDD, "idd": 666e-9}
    for name, (kind, values) in vectors.items():
        value = extra.get(name, values[index - 1])
        vectors[name] = (kind, np.insert(values, index, value))
    write_raw(tmp_path / "wake.raw", vectors)
    result = post("wake", tmp_path)
    assert result.returncode == 0, result.stderr
    readings = [value for name, value in figures(result.stdout) if name == "ipd_na"]
    assert readings == [pytest.approx(LEAKAGE[0] * 1e9, rel=1e-3), pytest.approx(LEAKAGE[1] * 1e9, rel=1e-3)]


@pytest.mark.parametrize("final, message", [
    ((0.0, FINAL), "release at 20.005 us: settling: final value 0.0000 V"),
    ((FINAL, 0.6), "release at 80.005 us: settling: final value 0.6000 V"),
])
def test_wake_hung_release_fails(tmp_path, post, final, message):
    write_raw(tmp_path / "wake.raw", wake_vectors(final))
    result = post("wake", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_wake_inverted_pd_fails(tmp_path, post):
    write_raw(tmp_path / "wake.raw", wake_vectors(invert_pd=True))
    result = post("wake", tmp_path)
    assert result.returncode != 0
    assert "PD is not high at the start" in result.stderr


def test_wake_swapped_edge_gives_no_settling(tmp_path):
    from armgap import measure
    vectors = wake_vectors()
    time, vref = vectors["time"][1], vectors["vref"][1]
    with pytest.raises(measure.MeasurementError, match="outside"):
        measure.settling_time(time, vref, 60.005e-6, 80e-6)


@pytest.mark.parametrize("missing", ["pd", "iload", "pair_vds"])
def test_wake_missing_vector_fails(tmp_path, post, missing):
    vectors = wake_vectors()
    del vectors[missing]
    write_raw(tmp_path / "wake.raw", vectors)
    result = post("wake", tmp_path)
    assert result.returncode != 0
    assert f"no vector '{missing}'" in result.stderr


# RAMP

def ramp_vectors(final):
    time = np.linspace(0, 60e-6, 6001)
    vdd = np.clip((time - 1e-6) / 10e-6, 0, 1) * VDD
    start = 1e-6 + 0.010 / VDD * 10e-6
    vref = np.where(time > 8e-6, final * (1 - np.exp(-(time - 8e-6) / 1e-6)), 0.0)
    pg = np.maximum(vdd - 0.5, -0.02)
    return {"time": ("time", time), "vref": ("voltage", vref), "vdd": ("voltage", vdd), "pg": ("voltage", pg)}, start


def test_ramp(tmp_path, post):
    vectors, start = ramp_vectors(FINAL)
    write_raw(tmp_path / "ramp.raw", vectors)
    result = post("ramp", tmp_path)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures(result.stdout)] == ["settle_us", "peak_pct", "dip_pct", "pg_min_v"]
    settle, peak, dip, pg_min = (value for _, value in figures(result.stdout))
    assert settle == pytest.approx((8e-6 - start + math.log(200) * 1e-6) * 1e6, rel=1e-3)
    assert peak == pytest.approx(0.0, abs=1e-9)
    assert dip == pytest.approx(0.0, abs=1e-9)
    assert pg_min == pytest.approx(-0.02)


# PD PULSE DURING SETTLING

PULSE_CORNERS = [(0.0, VDD), (20e-6, VDD), (20.01e-6, 0.0), (22e-6, 0.0), (22.01e-6, VDD),
                 (22.5e-6, VDD), (22.51e-6, 0.0), (60e-6, 0.0)]


def pulse_vectors(overshoot=0.0):
    corners = [t for t, _ in PULSE_CORNERS]
    time = np.union1d(np.linspace(0, 60e-6, 6001), corners)
    pd = np.interp(time, corners, [v for _, v in PULSE_CORNERS])
    release = 22.505e-6
    vref = np.where(time > 20.005e-6, 0.5, 0.0)
    after = time > release
    vref[after] = FINAL * (1 - np.exp(-(time[after] - release) / 1e-6))
    vref += overshoot * FINAL * np.exp(-((time - release - 15e-6) / 0.5e-6) ** 2) * after
    return {"time": ("time", time), "vref": ("voltage", vref), "pd": ("voltage", pd),
            "vdd": ("voltage", np.full_like(time, VDD)), "pg": ("voltage", np.full_like(time, 1.1))}


def test_pulse_times_the_last_release(tmp_path, post):
    write_raw(tmp_path / "pulse.raw", pulse_vectors(overshoot=0.08))
    result = post("pulse", tmp_path)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures(result.stdout)] == ["settle_us", "peak_pct", "dip_pct", "pg_min_v"]
    settle, peak, dip, _ = (value for _, value in figures(result.stdout))
    assert peak == pytest.approx(8.0, abs=0.1)
    assert dip == pytest.approx(0.0, abs=0.01)
    assert 15.0 < settle < 17.0


def test_pulse_without_a_pulse_fails(tmp_path, post):
    vectors = pulse_vectors()
    time = vectors["time"][1]
    vectors["pd"] = ("voltage", np.where(time < 20.005e-6, VDD, 0.0))
    write_raw(tmp_path / "pulse.raw", vectors)
    result = post("pulse", tmp_path)
    assert result.returncode != 0 and "no pulse" in result.stderr


# DROPOUT

def dropout_vectors(knee=1.5):
    vdd = np.linspace(1.98, 1.3, 2001)
    vref = 1.23 - 0.2 * np.clip(knee - vdd, 0, None) ** 2 * 100
    return {"time": ("time", np.linspace(60e-6, 2060e-6, 2001)), "vdd": ("voltage", vdd), "vref": ("voltage", vref)}


@pytest.mark.parametrize("knee", [1.5, 1.42])
def test_dropout(tmp_path, post, knee):
    write_raw(tmp_path / "dropout.raw", dropout_vectors(knee))
    result = post("dropout", tmp_path)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures(result.stdout)] == ["vdd_1mv_v", "vdd_5mv_v"]
    one, five = (value for _, value in figures(result.stdout))
    assert one == pytest.approx(knee - math.sqrt(1e-3 / 20), abs=1e-3)
    assert five == pytest.approx(knee - math.sqrt(5e-3 / 20), abs=1e-3)


def test_dropout_never_reached_fails(tmp_path, post):
    vectors = dropout_vectors(knee=1.0)
    write_raw(tmp_path / "dropout.raw", vectors)
    result = post("dropout", tmp_path)
    assert result.returncode != 0 and "never moves" in result.stderr


def test_dropout_rising_supply_fails(tmp_path, post):
    vectors = dropout_vectors()
    vectors["vdd"] = ("voltage", vectors["vdd"][1][::-1])
    write_raw(tmp_path / "dropout.raw", vectors)
    result = post("dropout", tmp_path)
    assert result.returncode != 0 and "does not fall" in result.stderr


def test_ramp_hung_fails(tmp_path, post):
    write_raw(tmp_path / "ramp.raw", ramp_vectors(0.6)[0])
    result = post("ramp", tmp_path)
    assert result.returncode != 0 and "outside 1.15 to 1.27" in result.stderr


def test_slow_ramp(tmp_path, post):
    vectors, _ = ramp_vectors(1.23)
    write_raw(tmp_path / "slow_ramp.raw", vectors)
    result = post("slow_ramp", tmp_path)
    assert figures(result.stdout) == [("vref_v", pytest.approx(1.23, rel=1e-6))]


# TEMPCO

def test_tempco_descending_sweep(tmp_path, post):
    temperature = np.array([125.0, 80.0, 30.0, 0.0, -40.0])
    vref = 1.2 + 2e-7 * (temperature - 30.0) ** 2
    difference = 1e-4 * temperature
    write_raw(tmp_path / "tempco.raw", {"temp": ("temp-sweep", temperature), "vref": ("voltage", vref),
                                        "d1_d2": ("notype", difference)}, plotname="DC transfer characteristic")
    result = post("tempco", tmp_path)
    assert result.returncode == 0, result.stderr
    parsed = figures(result.stdout)
    assert parsed[0] == ("tempco_ppm", pytest.approx(0.001805 / (1.200693 * 165.0) * 1e6, rel=1e-5))
    assert parsed[1:] == [("d1_d2_mv", pytest.approx(value)) for value in (-4.0, 0.0, 3.0, 8.0, 12.5)]


def test_tempco_from_ngspice(tmp_path, ngspice, post):
    # R1 of tests/cases/tempco_resistor.cir is 1.2 kohm (1 + 1e-5 d + 2e-7 d^2)
    # with d = T - 27 C, and the sweep runs from 125 C down to -40 C
    ngspice("tempco_resistor.cir", tmp_path, {"SIGNOFF_DIR": str(tmp_path)})
    result = post("tempco", tmp_path)
    assert result.returncode == 0, result.stderr

    temperature = np.arange(-40.0, 126.0, 5.0)
    d = temperature - 27.0
    vref = 1.2 * (1 + 1e-5 * d + 2e-7 * d ** 2)
    assert vref.max() == pytest.approx(1.20348096) and vref.min() == pytest.approx(1.19985096)
    tempco = (1.20348096 - 1.19985096) / (vref.mean() * 165.0) * 1e6
    difference = (vref - (1 + 1e-3 * d)) * 1e3

    parsed = figures(result.stdout)
    assert parsed[0] == ("tempco_ppm", pytest.approx(tempco, rel=1e-4))
    assert parsed[1:] == [("d1_d2_mv", pytest.approx(value, abs=1e-3)) for value in difference]


def test_tempco_short_sweep_fails(tmp_path, post):
    temperature = np.array([-40.0, 27.0, 100.0])
    write_raw(tmp_path / "tempco.raw", {"temp": ("temp-sweep", temperature),
                                        "vref": ("voltage", np.full(3, 1.2)),
                                        "d1_d2": ("notype", np.zeros(3))})
    result = post("tempco", tmp_path)
    assert result.returncode != 0 and "not the full -40 to 125 C" in result.stderr


# TEMPCO SWEEPS FROM A WOKEN STATE

UP = np.arange(25.0, 125.1, 5.0)
DOWN = np.arange(25.0, -40.1, -5.0)


def arch(temperature):
    return 1.22 - 2e-7 * (np.asarray(temperature) - 45.0) ** 2


def write_sweeps(folder, curve=arch, woken=None, celsius=27.0, up=UP, down=DOWN, swap=False):
    woken = float(curve(celsius)) if woken is None else woken
    time = np.linspace(0, 30e-6, 301)
    overshoot = 0.02 * np.exp(-((time - 10e-6) / 1e-6) ** 2)
    write_raw(folder / "tempco_wake.raw", {"time": ("time", time),
                                           "vref": ("voltage", woken * np.minimum(time / 5e-6, 1.0) + overshoot)})
    names = ["tempco_down.raw", "tempco_up.raw"] if swap else ["tempco_up.raw", "tempco_down.raw"]
    for name, temperature in zip(names, (up, down)):
        write_raw(folder / name, {"temp-sweep": ("temp-sweep", temperature),
                                  "vref": ("voltage", curve(temperature)),
                                  "d1_d2": ("voltage", 1e-4 * temperature)},
                  plotname="DC transfer characteristic")


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return monkeypatch


@pytest.mark.parametrize("swap", [False, True])
def test_tempco_sweep_parabola(tmp_path, post, corner, swap):
    # Peak at 45 C, lowest at -40 C. The chord from 25 to 30 C lies 6 a below the curve at 27 C.
    write_sweeps(tmp_path, swap=swap)
    result = post("tempco_sweep", tmp_path)
    assert result.returncode == 0, result.stderr
    parsed = figures(result.stdout)
    assert parsed[0] == ("tempco_ppm", pytest.approx(2e-7 * 85 ** 2 / (1.2195175 * 165.0) * 1e6, rel=1e-5))
    assert parsed[1] == ("sweep_minus_wake_uv", pytest.approx(-1.2, abs=1e-4))
    assert parsed[2:] == [("d1_d2_mv", pytest.approx(0.1 * value)) for value in np.arange(-40.0, 125.1, 5.0)]


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tempco_sweep_unequal_sides(tmp_path, post, corner, swap, sign):
    # The slope below 25 C is twice the one above, so one extreme lies in each sweep.
    def bent(temperature):
        delta = np.asarray(temperature) - 25.0
        return 1.2 + sign * np.where(delta > 0, 1e-5, 2e-5) * delta

    corner.setenv("SIGNOFF_TEMP", "-40")
    write_sweeps(tmp_path, bent, woken=float(bent(-40.0)) + 0.4e-3, swap=swap)
    result = post("tempco_sweep", tmp_path)
    assert result.returncode == 0, result.stderr
    parsed = figures(result.stdout)
    assert parsed[0] == ("tempco_ppm", pytest.approx(2.3e-3 / ((1.2 + sign * 1.4e-3 / 34) * 165.0) * 1e6,
                                                     rel=1e-5))
    assert parsed[1] == ("sweep_minus_wake_uv", pytest.approx(-400.0, abs=1e-3))


@pytest.mark.parametrize("celsius", ["-40", "125"])
@pytest.mark.parametrize("offset", [0.99e-3, -0.99e-3])
def test_tempco_sweep_agreement_edge_passes(tmp_path, post, corner, celsius, offset):
    corner.setenv("SIGNOFF_TEMP", celsius)
    write_sweeps(tmp_path, woken=float(arch(float(celsius))) + offset, celsius=float(celsius))
    result = post("tempco_sweep", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)[1] == ("sweep_minus_wake_uv", pytest.approx(-offset * 1e6, abs=1e-3))


@pytest.mark.parametrize("celsius", ["-40", "27", "125"])
@pytest.mark.parametrize("offset", [1.01e-3, -1.01e-3, 2e-3, -2e-3])
def test_tempco_sweep_woken_off_fails(tmp_path, post, corner, celsius, offset):
    corner.setenv("SIGNOFF_TEMP", celsius)
    write_sweeps(tmp_path, woken=float(arch(float(celsius))) + offset, celsius=float(celsius))
    result = post("tempco_sweep", tmp_path)
    assert result.returncode == 1 and "from the woken VREF" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("celsius, up, down, message", [
    ("27", UP[UP <= 100.0], DOWN, "not the full -40 to 125 C"),
    ("125", UP[UP <= 100.0], DOWN, "do not reach the corner's 125 C"),
    ("-40", UP, DOWN[DOWN >= -20.0], "do not reach the corner's -40 C"),
])
def test_tempco_sweep_short_fails(tmp_path, post, corner, celsius, up, down, message):
    corner.setenv("SIGNOFF_TEMP", celsius)
    write_sweeps(tmp_path, woken=1.22, up=up, down=down)
    result = post("tempco_sweep", tmp_path)
    assert result.returncode == 1 and message in result.stderr


@pytest.mark.parametrize("at, level", [(125.0, 1.1495), (-40.0, 1.2705)])
def test_tempco_sweep_outside_window_is_measured(tmp_path, post, corner, at, level):
    write_sweeps(tmp_path, lambda temperature: np.where(np.asarray(temperature) == at, level, 1.22))
    result = post("tempco_sweep", tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(figures(result.stdout))
    spread = abs(level - 1.22)
    mean = (1.22 * 33 + level) / 34
    assert values["tempco_ppm"] == pytest.approx(spread / mean / 165 * 1e6, rel=1e-5)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_tempco_sweep_not_a_number_fails(tmp_path, post, corner, value):
    write_sweeps(tmp_path, lambda temperature: np.where(np.asarray(temperature) == 60.0, value, 1.22))
    result = post("tempco_sweep", tmp_path)
    assert result.returncode == 1 and "NaN or infinite" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("swap", [False, True])
def test_tempco_sweep_start_points_close_pass(tmp_path, post, corner, swap):
    write_sweeps(tmp_path, swap=swap)
    name = "tempco_up.raw" if swap else "tempco_down.raw"
    write_raw(tmp_path / name, {"temp-sweep": ("temp-sweep", DOWN), "vref": ("voltage", arch(DOWN) + 15e-6),
                                "d1_d2": ("voltage", 1e-4 * DOWN)})
    assert post("tempco_sweep", tmp_path).returncode == 0


@pytest.mark.parametrize("swap", [False, True])
def test_tempco_sweep_start_points_disagree_fails(tmp_path, post, corner, swap):
    write_sweeps(tmp_path, swap=swap)
    name = "tempco_up.raw" if swap else "tempco_down.raw"
    write_raw(tmp_path / name, {"temp-sweep": ("temp-sweep", DOWN), "vref": ("voltage", arch(DOWN) + 25e-6),
                                "d1_d2": ("voltage", 1e-4 * DOWN)})
    result = post("tempco_sweep", tmp_path)
    assert result.returncode == 1 and "25 C appears twice" in result.stderr


def test_tempco_sweep_without_corner_fails(tmp_path, post, corner):
    write_sweeps(tmp_path)
    corner.delenv("SIGNOFF_TEMP")
    result = post("tempco_sweep", tmp_path)
    assert result.returncode == 1 and "SIGNOFF_TEMP is not set" in result.stderr


@pytest.mark.parametrize("celsius", ["", "hot"])
def test_tempco_sweep_garbled_corner_fails(tmp_path, post, corner, celsius):
    write_sweeps(tmp_path)
    corner.setenv("SIGNOFF_TEMP", celsius)
    result = post("tempco_sweep", tmp_path)
    assert result.returncode == 1 and result.stderr.startswith("armgap.post tempco_sweep: ")


@pytest.mark.parametrize("name", ["tempco_wake.raw", "tempco_up.raw", "tempco_down.raw"])
def test_tempco_sweep_missing_file_fails(tmp_path, post, corner, name):
    write_sweeps(tmp_path)
    (tmp_path / name).unlink()
    result = post("tempco_sweep", tmp_path)
    assert result.returncode == 1 and f"{name} is missing" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["tempco_wake.raw", "tempco_up.raw", "tempco_down.raw"])
def test_tempco_sweep_truncated_file_fails(tmp_path, post, corner, name):
    write_sweeps(tmp_path)
    content = (tmp_path / name).read_bytes()
    (tmp_path / name).write_bytes(content[:-100])
    result = post("tempco_sweep", tmp_path)
    assert result.returncode == 1 and "truncated" in result.stderr


@pytest.mark.parametrize("scale, kind", [("temp", "temp-sweep"), ("time", "time")])
def test_tempco_sweep_without_temperature_scale_fails(tmp_path, post, corner, scale, kind):
    write_sweeps(tmp_path)
    write_raw(tmp_path / "tempco_down.raw", {scale: (kind, DOWN), "vref": ("voltage", arch(DOWN)),
                                             "d1_d2": ("voltage", 1e-4 * DOWN)})
    result = post("tempco_sweep", tmp_path)
    assert result.returncode == 1 and "no temperature sweep" in result.stderr


def test_tempco_sweep_from_ngspice(tmp_path, ngspice, post, corner):
    # VREF is 1.2 V (1 + 1e-5 d + 2e-7 d^2) with d = T - 27 C, as in tempco_resistor.cir
    ngspice("tempco_sweep_resistor.cir", tmp_path)
    result = post("tempco_sweep", tmp_path)
    assert result.returncode == 0, result.stderr

    temperature = np.arange(-40.0, 126.0, 5.0)
    d = temperature - 27.0
    vref = 1.2 * (1 + 1e-5 * d + 2e-7 * d ** 2)
    tempco = (1.20348096 - 1.19985096) / (vref.mean() * 165.0) * 1e6
    difference = (vref - (1 + 1e-3 * d)) * 1e3

    parsed = figures(result.stdout)
    assert parsed[0] == ("tempco_ppm", pytest.approx(tempco, rel=1e-4))
    assert parsed[1] == ("sweep_minus_wake_uv", pytest.approx(1.2 * 2e-7 * 2 * 3 * 1e6, abs=1e-3))
    assert parsed[2:] == [("d1_d2_mv", pytest.approx(value, abs=1e-3)) for value in difference]


# PSRR

def write_psrr(folder, operating_vref):
    frequency = np.logspace(0, 7, 60)
    vdd = np.ones(60, dtype=complex)
    vref = 0.01 / (1 + 1j * frequency / 1e3)
    write_raw(folder / "psrr_op.raw", {"vref": ("voltage", [operating_vref])}, plotname="Operating Point")
    write_raw(folder / "psrr_ac.raw", {"frequency": ("frequency", frequency.astype(complex)),
                                       "vref": ("voltage", vref), "vdd": ("voltage", vdd)}, plotname="AC Analysis")


def test_psrr(tmp_path, post):
    write_psrr(tmp_path, 1.21)
    result = post("psrr", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == [("psrr_10k_db", pytest.approx(40 + 10 * math.log10(101), abs=0.02)),
                                      ("psrr_dc_db", pytest.approx(40.0, abs=1e-3))]


@pytest.mark.parametrize("vref", [0.0, 0.6, 1.3])
def test_psrr_bad_operating_point_fails(tmp_path, post, vref):
    write_psrr(tmp_path, vref)
    result = post("psrr", tmp_path)
    assert result.returncode != 0 and "outside 1.15 to 1.27" in result.stderr
    assert result.stdout == ""


# LINE REGULATION

def write_line(folder, vdd, vref):
    write_raw(folder / "line.raw", {"vdd": ("voltage", vdd), "vref": ("voltage", vref)},
              plotname="DC transfer characteristic")


def test_line(tmp_path, post):
    vdd = np.linspace(1.62, 1.98, 37)
    vref = 1.23 - 2e-3 * (vdd - 1.62) + 1e-3 * (vdd - 1.62) ** 2
    write_line(tmp_path, vdd, vref)
    result = post("line", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == [("line_mv_v", pytest.approx(-2.0 + 0.36, rel=1e-6)),
                                      ("line_span_mv", pytest.approx(0.36 * 2.0 - 0.36 ** 2, rel=1e-6))]


def test_line_short_sweep_fails(tmp_path, post):
    vdd = np.linspace(1.62, 1.8, 19)
    write_line(tmp_path, vdd, np.full_like(vdd, 1.23))
    result = post("line", tmp_path)
    assert result.returncode != 0 and "does not span" in result.stderr


def test_line_low_point_fails(tmp_path, post):
    vdd = np.linspace(1.62, 1.98, 37)
    vref = np.where(vdd < 1.7, 0.4, 1.23)
    write_line(tmp_path, vdd, vref)
    result = post("line", tmp_path)
    assert result.returncode != 0 and "at VDD = 1.620 V" in result.stderr


# MISSING AND DAMAGED INPUT

@pytest.mark.parametrize("bench, present", [
    ("wake", []), ("ramp", []), ("slow_ramp", []), ("tempco", []), ("line", []), ("pulse", []), ("dropout", []),
    ("psrr", ["psrr_op.raw"]), ("psrr", ["psrr_ac.raw"]),
    ("loop", ["loop_op.raw", "loop_ac1.raw"]),
])
def test_missing_file_fails(tmp_path, post, bench, present):
    source = tmp_path / "source"
    source.mkdir()
    write_psrr(source, 1.2)
    copies = {"psrr_op.raw": "psrr_op.raw", "psrr_ac.raw": "psrr_ac.raw",
              "loop_op.raw": "psrr_op.raw", "loop_ac1.raw": "psrr_ac.raw"}
    for name in present:
        (tmp_path / name).write_bytes((source / copies[name]).read_bytes())
    result = post(bench, tmp_path)
    assert result.returncode != 0
    assert "is missing" in result.stderr
    assert result.stdout == ""


def test_truncated_file_fails(tmp_path, post):
    write_raw(tmp_path / "wake.raw", wake_vectors())
    content = (tmp_path / "wake.raw").read_bytes()
    (tmp_path / "wake.raw").write_bytes(content[:-1000])
    result = post("wake", tmp_path)
    assert result.returncode != 0 and "truncated" in result.stderr


def test_no_run_folder_fails(tmp_path, post):
    result = post("wake", tmp_path / "absent")
    assert result.returncode != 0 and "is not a folder" in result.stderr
