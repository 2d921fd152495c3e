import argparse
import os
import sys
from pathlib import Path

import numpy as np

from armgap import measure, rawfile
from armgap.measure import MeasurementError

VREF_WINDOW = (1.15, 1.27)        # vref_all window, V
TEMPERATURE_SPAN = (-40.0, 125.0)  # C
PSRR_FREQUENCY = 10e3             # Hz
DC_FREQUENCY = 10.0               # highest frequency taken as DC, Hz
RAMP_START = 0.010                # VDD level that starts the ramp, V
SUPPLY_SPAN = (1.62, 1.98)        # V
DROPOUT_SHIFTS = (1e-3, 5e-3)     # VREF moves that define dropout, V
PD_LEVEL_BAND = 1e-4              # of VDD, PD still at its old level
SWEEP_AGREEMENT = 1e-3            # DC sweep against the woken transient, V
SWEEP_START_BAND = 20e-6          # the two sweeps at their shared start, reltol 1e-5 of VREF, V


class BenchError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def load(name):
    path = run_folder() / name
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return rawfile.read_single(path)


def check_vref(vref, source):
    """The one VREF of an operating point, inside the vref_all window."""
    vref = np.asarray(vref, dtype=float)
    if vref.shape != (1,):
        raise BenchError(f"{source}: operating point has {vref.size} values of VREF, expected 1")
    value = float(vref[0])
    if not np.isfinite(value) or not VREF_WINDOW[0] <= value <= VREF_WINDOW[1]:
        raise BenchError(f"{source}: operating point VREF = {value:.4f} V is outside "
                         f"{VREF_WINDOW[0]} to {VREF_WINDOW[1]} V, the small-signal result would be meaningless")
    return value


def operating_vref(name):
    plot = load(name)
    return check_vref(plot.real("vref"), plot.path)


def frequency_axis(plot):
    frequency = plot.real("frequency")
    if np.any(frequency <= 0):
        raise BenchError(f"{plot.path}: frequency axis has values at or below 0 Hz")
    return frequency


# PD EDGES

def edge_settled(time, pd, vdd, edge, high):
    """Last sample time before edge at which PD had held its old level, within
    0.01 % of VDD, for two steps. A sample already on the edge carries the
    displacement current of the PD inverters' gates, even when PD has moved by
    less than 1 %, and the integrator's current at a sample depends on the two
    steps before it."""
    before = time < edge
    band = PD_LEVEL_BAND * vdd
    if high:
        level = np.abs(pd - vdd) <= band
    else:
        level = np.abs(pd) <= band
    steady = before & level
    steady[2:] &= level[1:-1] & level[:-2]
    steady[:2] = False
    if not np.any(steady):
        raise MeasurementError(f"PD never settles before its edge at {edge * 1e6:.3f} us")
    return float(time[steady][-1])


def pd_edges(time, pd, vdd):
    middle = pd - 0.5 * vdd
    falling = measure.crossings(time, middle, 0.0, -1)
    rising = measure.crossings(time, middle, 0.0, +1)
    if middle[0] <= 0:
        raise MeasurementError("PD is not high at the start of the run")
    if len(falling) == 0:
        raise MeasurementError("PD is never released (no falling edge through VDD/2)")
    if middle[-1] > 0:
        raise MeasurementError("PD is high at the end of the run, so the run-end figures would be taken asleep")
    return falling, rising


# BENCHES

def wake():
    """wake.raw (transient): time, vref, pd, vdd, idd, iload, pg, pair_vds."""
    plot = load("wake.raw")
    time = plot.real("time")
    vref, pd, vdd = plot.real("vref"), plot.real("pd"), plot.real("vdd")
    idd, iload = plot.real("idd"), plot.real("iload")
    pg, pair_vds = plot.real("pg"), plot.real("pair_vds")
    falling, rising = pd_edges(time, pd, vdd)

    settle = []
    excursions = []
    leakage = []
    for release in falling:
        later = rising[rising > release]
        if len(later):
            end = edge_settled(time, pd, vdd, later[0], high=False)
        else:
            end = float(time[-1])
        try:
            settle.append(measure.settling_time(time, vref, release, end, VREF_WINDOW))
            excursions.append(measure.excursions(time, vref, release, end, VREF_WINDOW))
        except MeasurementError as error:
            raise MeasurementError(f"release at {release * 1e6:.3f} us: {error}") from None

        asleep = edge_settled(time, pd, vdd, release, high=True)
        leakage.append(measure.value_at(time, idd, asleep))

    figures = [("settle_us", value * 1e6) for value in settle]
    figures += [("peak_pct", peak) for peak, _ in excursions]
    figures += [("dip_pct", dip) for _, dip in excursions]
    figures += [("ipd_na", value * 1e9) for value in leakage]
    figures += [
        ("vref_v", vref[-1]),
        ("idd_ua", (idd[-1] - iload[-1]) * 1e6),
        ("pg_v", pg[-1]),
        ("pg_min_v", pg.min()),
        ("pair_vds_v", pair_vds[-1]),
    ]
    return figures


def pulse():
    """pulse.raw (transient): time, vref, pd, vdd, pg. Figures of the last release."""
    plot = load("pulse.raw")
    time = plot.real("time")
    vref, pd, vdd, pg = (plot.real(name) for name in ("vref", "pd", "vdd", "pg"))
    falling, rising = pd_edges(time, pd, vdd)
    if len(falling) < 2 or len(rising) < 1:
        raise MeasurementError("PD has no pulse after the first release")
    release, end = float(falling[-1]), float(time[-1])
    settle = measure.settling_time(time, vref, release, end, VREF_WINDOW)
    peak, dip = measure.excursions(time, vref, release, end, VREF_WINDOW)
    return [("settle_us", settle * 1e6), ("peak_pct", peak), ("dip_pct", dip), ("pg_min_v", pg.min())]


def code_step():
    """code_step.raw (transient): time, vref, trim. The settling of each change of the code,
    to 0.5 % of the change, and the peak beyond the new level in percent of the change."""
    plot = load("code_step.raw")
    time, vref, trim = plot.real("time"), plot.real("vref"), plot.real("trim")
    rising = measure.crossings(time, trim, 0.5 * trim.max(), +1)
    falling = measure.crossings(time, trim, 0.5 * trim.max(), -1)
    if len(rising) != 1 or len(falling) != 1:
        raise MeasurementError("code_step: the code does not step up once and back once")
    figures = []
    for name, edge, end in (("up", rising[0], falling[0]), ("down", falling[0], time[-1])):
        before = measure.value_at(time, vref, edge)
        final = measure.value_at(time, vref, end)
        change = abs(final - before)
        band = 0.005 * change / abs(final)
        settle = measure.settling_time(time, vref, edge, end, VREF_WINDOW, band=band)
        inside = (time > edge) & (time <= end)
        beyond = (vref[inside] - final) * np.sign(final - before)
        figures += [(f"settle_{name}_us", settle * 1e6), (f"peak_{name}_pct", max(beyond.max(), 0.0) / change * 100),
                    (f"step_{name}_mv", change * 1e3)]
    return figures


def ramp():
    """ramp.raw (transient): time, vref, vdd, pg."""
    plot = load("ramp.raw")
    time = plot.real("time")
    vref, vdd, pg = plot.real("vref"), plot.real("vdd"), plot.real("pg")
    starts = measure.crossings(time, vdd, RAMP_START, +1)
    if len(starts) == 0:
        raise MeasurementError(f"VDD never rises through {RAMP_START * 1e3:g} mV, so the ramp start is unknown")
    settle = measure.settling_time(time, vref, starts[0], float(time[-1]), VREF_WINDOW)
    peak, dip = measure.excursions(time, vref, starts[0], float(time[-1]), VREF_WINDOW)
    return [("settle_us", settle * 1e6), ("peak_pct", peak), ("dip_pct", dip), ("pg_min_v", pg.min())]


def slow_ramp():
    """slow_ramp.raw (transient): time, vref, vdd."""
    plot = load("slow_ramp.raw")
    _, vref, _ = (plot.real(name) for name in ("time", "vref", "vdd"))
    return [("vref_v", vref[-1])]


def tempco():
    """tempco.raw (one plot, any point order): temp, vref, d1_d2."""
    plot = load("tempco.raw")
    temperature, vref, difference = measure.merge_temperatures(
        plot.real("temp"), plot.real("vref"), plot.real("d1_d2"))
    figures = [("tempco_ppm", measure.box_tempco(temperature, vref, TEMPERATURE_SPAN))]
    figures += [("d1_d2_mv", value * 1e3) for value in difference]
    return figures


def sweep_temperature(plot):
    for name in ("temp-sweep", "v(temp-sweep)"):
        if name in plot.data:
            return plot.real(name)
    raise BenchError(f"{plot.path}: no temperature sweep in the plot")


def tempco_sweep():
    """tempco_wake.raw (tran): vref. tempco_up.raw and tempco_down.raw (dc temp):
    temp-sweep, vref, d1_d2. The sweeps must pass within SWEEP_AGREEMENT of the woken
    VREF at the corner's own temperature, which shows that the operating points found
    the woken state. A VREF outside the vref_all window is measured, not refused, so
    that a broken circuit fails the tempco row with a figure."""
    wake = load("tempco_wake.raw")
    woken = float(wake.real("vref")[-1])
    if not np.isfinite(woken):
        raise BenchError(f"{wake.path}: VREF after the wake is not a number")
    plots = [load("tempco_up.raw"), load("tempco_down.raw")]
    temperature, vref, difference = measure.merge_temperatures(
        np.concatenate([sweep_temperature(plot) for plot in plots]),
        np.concatenate([plot.real("vref") for plot in plots]),
        np.concatenate([plot.real("d1_d2") for plot in plots]), tolerance=SWEEP_START_BAND)
    if not np.all(np.isfinite(vref)):
        raise BenchError("tempco sweeps: VREF is not a number at some temperature")
    try:
        celsius = float(os.environ["SIGNOFF_TEMP"])
    except KeyError:
        raise BenchError("SIGNOFF_TEMP is not set, so the woken point has no temperature") from None
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is '{os.environ['SIGNOFF_TEMP']}', not a temperature") from None
    if not temperature[0] <= celsius <= temperature[-1]:
        raise BenchError(f"tempco sweeps: they do not reach the corner's {celsius:g} C")
    gap = float(np.interp(celsius, temperature, vref)) - woken
    if abs(gap) > SWEEP_AGREEMENT:
        raise BenchError(f"tempco sweeps: they lie {gap * 1e3:.2f} mV from the woken VREF at {celsius:g} C")
    figures = [("tempco_ppm", measure.box_tempco(temperature, vref, TEMPERATURE_SPAN)),
               ("sweep_minus_wake_uv", gap * 1e6)]
    figures += [("d1_d2_mv", value * 1e3) for value in difference]
    return figures


def psrr():
    """psrr_op.raw: vref. psrr_ac.raw (ac): frequency, vref, vdd."""
    operating_vref("psrr_op.raw")
    plot = load("psrr_ac.raw")
    frequency = frequency_axis(plot)
    vref, vdd = plot.vector("vref"), plot.vector("vdd")
    return [
        ("psrr_10k_db", measure.psrr_db(frequency, vdd, vref, PSRR_FREQUENCY)),
        ("psrr_dc_db", measure.psrr_dc_db(frequency, vdd, vref, DC_FREQUENCY)),
    ]


def line():
    """line.raw (transient, from the end of wake-up over a slow supply ramp): vdd, vref."""
    plot = load("line.raw")
    vdd, vref = plot.real("vdd"), plot.real("vref")
    if len(vdd) < 2 or abs(vdd.min() - SUPPLY_SPAN[0]) > 1e-6 or abs(vdd.max() - SUPPLY_SPAN[1]) > 1e-6:
        raise BenchError(f"{plot.path}: the sweep does not span {SUPPLY_SPAN[0]} to {SUPPLY_SPAN[1]} V")
    outside = (vref < VREF_WINDOW[0]) | (vref > VREF_WINDOW[1]) | ~np.isfinite(vref)
    if np.any(outside):
        raise BenchError(f"{plot.path}: VREF leaves {VREF_WINDOW[0]} to {VREF_WINDOW[1]} V "
                         f"at VDD = {vdd[outside][0]:.3f} V")
    order = np.argsort(vdd)
    vdd, vref = vdd[order], vref[order]
    slope = (vref[-1] - vref[0]) / (vdd[-1] - vdd[0])
    return [("line_mv_v", slope * 1e3), ("line_span_mv", (vref.max() - vref.min()) * 1e3)]


def dropout():
    """dropout.raw (transient, a slow supply ramp down from the settled top): vdd, vref.
    The reference is VREF at the first point, at the top of the ramp."""
    plot = load("dropout.raw")
    vdd, vref = plot.real("vdd"), plot.real("vref")
    if len(vdd) < 2 or np.any(np.diff(vdd) > 1e-9):
        raise BenchError(f"{plot.path}: the supply does not fall monotonically")
    if not VREF_WINDOW[0] <= vref[0] <= VREF_WINDOW[1]:
        raise BenchError(f"{plot.path}: VREF = {vref[0]:.4f} V at the top of the ramp is outside "
                         f"{VREF_WINDOW[0]} to {VREF_WINDOW[1]} V")
    figures = []
    for shift in DROPOUT_SHIFTS:
        moved = np.nonzero(np.abs(vref - vref[0]) > shift)[0]
        if len(moved) == 0:
            raise BenchError(f"{plot.path}: VREF never moves by {shift * 1e3:g} mV, "
                             f"so the ramp does not reach dropout")
        figures.append((f"vdd_{shift * 1e3:g}mv_v", vdd[moved[0]]))
    return figures


def loop():
    """loop_op.raw: vref. loop_ac1.raw and loop_ac2.raw (ac, runs 1 and 2 of
    measure.tian_loop_gain): frequency, probe_v, probe_i."""
    operating_vref("loop_op.raw")
    voltage_run = load("loop_ac1.raw")
    current_run = load("loop_ac2.raw")
    frequency = frequency_axis(voltage_run)
    other = frequency_axis(current_run)
    if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-9, atol=0):
        raise BenchError("loop_ac1.raw and loop_ac2.raw are on different frequency grids")

    gain = measure.tian_loop_gain(voltage_run.vector("probe_v"), voltage_run.vector("probe_i"),
                                  current_run.vector("probe_v"), current_run.vector("probe_i"))
    margin, crossover = measure.phase_margin(frequency, gain)
    return [("pm_deg", margin), ("crossover_hz", crossover)]


BENCHES = {
    "wake": wake,
    "ramp": ramp,
    "pulse": pulse,
    "slow_ramp": slow_ramp,
    "tempco": tempco,
    "psrr": psrr,
    "line": line,
    "dropout": dropout,
    "loop": loop,
    "tempco_sweep": tempco_sweep,
    "code_step": code_step,
}


def format_figure(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number")
    return f"{name} = {value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m armgap.post",
                                     description="Figures of one armgap bench from its ngspice raw files.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)

    # Print nothing until every figure of the bench is measured
    try:
        lines = [format_figure(name, value) for name, value in BENCHES[arguments.bench]()]
    except (BenchError, MeasurementError, rawfile.RawFileError) as error:
        print(f"armgap.post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
