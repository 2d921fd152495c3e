import argparse
import csv
import sys
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import numpy as np

from armgap import measure, post, rawfile
from armgap.measure import MeasurementError

matplotlib.use("Agg")

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_hot_low", "ff_cold_highr")
COLOURS = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:red", "tab:purple", "tab:green")))
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "armgap.limits.toml"

FIGURE_SIZE = (6.4, 4.0)                 # inches
RESOLUTION = 100                         # dpi
LARGEST_FILE = 400_000                   # bytes
TRACE_POINTS = 1500                      # buckets a trace keeps, each as its minimum and maximum

PSRR_SPAN = (1.0, 100e6)                 # Hz
NOISE_SPAN = (0.1, 100e3)                # Hz
WAKE_BEFORE = 2e-6                       # shown before the first release, s
WAKE_AFTER = 20e-6                       # shown after it, the settle_pd limit, s
SPAN_TOLERANCE = 1e-6                    # relative
TEMPERATURE_MARGIN = 5.0                 # keeps the end markers whole, C

CURVES_HEADER = ["temperature_c", "vref_circuit_v", "vref_model_v", "vr_circuit_v", "vr_model_v"]
NOISE_HEADER = ["frequency_hz", "density_v_per_rthz"]


class PlotError(Exception):
    pass


# INPUTS

def corner_file(runs, bench, corner, name):
    path = Path(runs) / bench / corner / name
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path


def read_table(path, header):
    """Columns of a CSV file with exactly the given header, every cell a
    finite number."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise PlotError(f"{path}: file is empty")
    if [name.strip() for name in rows[0]] != header:
        raise PlotError(f"{path}: header is {','.join(rows[0])!r}, expected {','.join(header)!r}")
    if len(rows) < 3:
        raise PlotError(f"{path}: {len(rows) - 1} data lines, at least 2 are needed")

    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise PlotError(f"{path}: line {number} has {len(row)} fields, expected {len(header)}")
        try:
            values.append([float(cell) for cell in row])
        except ValueError:
            raise PlotError(f"{path}: line {number} holds a field that is not a number: {','.join(row)!r}") from None
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: holds NaN or infinite values")
    return {name: table[:, index] for index, name in enumerate(header)}


def check_span(path, axis, span, unit):
    low, high = span
    if axis.min() > low * (1 + SPAN_TOLERANCE) or axis.max() < high * (1 - SPAN_TOLERANCE):
        raise PlotError(f"{path}: covers {axis.min():g} to {axis.max():g} {unit}, not {low:g} to {high:g} {unit}")


def check_temperatures(path, temperature):
    low, high = post.TEMPERATURE_SPAN
    if temperature.min() > low + 0.01 or temperature.max() < high - 0.01:
        raise PlotError(f"{path}: covers {temperature.min():g} to {temperature.max():g} C, "
                        f"not {low:g} to {high:g} C")


def psrr_limit():
    """The psrr_10k row of the locked limits, in dB."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    rows = [row for row in limits.get("spec", []) if row.get("name") == "psrr_10k"]
    if len(rows) != 1 or "min" not in rows[0]:
        raise PlotError(f"{LIMITS}: no single psrr_10k row with a min")
    return float(rows[0]["min"])


def envelope(time, *traces, points=TRACE_POINTS):
    """Indices that keep the minimum and maximum of every trace in each of
    points buckets, so that spikes survive the decimation."""
    if len(time) <= 2 * points:
        return np.arange(len(time))
    edges = np.linspace(0, len(time), points + 1).astype(int)
    keep = [0, len(time) - 1]
    for start, stop in zip(edges[:-1], edges[1:]):
        for trace in traces:
            keep += [start + int(np.argmin(trace[start:stop])), start + int(np.argmax(trace[start:stop]))]
    return np.unique(keep)


# OUTPUT

def save(figure, folder, name):
    path = Path(folder) / f"{name}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=RESOLUTION)
    plt.close(figure)
    size = path.stat().st_size
    if size >= LARGEST_FILE:
        raise PlotError(f"{path} is {size} bytes, the limit is {LARGEST_FILE}")
    return path, size


# PLOTS

def vref_temperature(runs, folder, corners=CORNERS):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, layout="constrained")
    for corner in corners:
        path = corner_file(runs, "model", corner, "curves.csv")
        table = read_table(path, CURVES_HEADER)
        check_temperatures(path, table["temperature_c"])
        try:
            temperature, circuit, model = measure.merge_temperatures(
                table["temperature_c"], table["vref_circuit_v"], table["vref_model_v"])
        except MeasurementError as error:
            raise PlotError(f"{path}: {error}") from None
        colour = COLOURS[corner]
        axes.plot(temperature, circuit, "o", color=colour, markersize=4, label=corner)
        axes.plot(temperature, model, "-", color=colour, linewidth=1.2)

    # Key for markers and lines
    axes.plot([], [], "o", color="grey", markersize=4, label="transistors")
    axes.plot([], [], "-", color="grey", label="model")
    low, high = post.TEMPERATURE_SPAN
    axes.set_xlim(low - TEMPERATURE_MARGIN, high + TEMPERATURE_MARGIN)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small", ncols=2)
    return save(figure, folder, "vref_temperature")


def psrr(runs, folder, corners=CORNERS):
    limit = psrr_limit()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, layout="constrained")
    for corner in corners:
        path = corner_file(runs, "psrr", corner, "psrr_ac.raw")
        plot = rawfile.read_single(path)
        frequency = plot.real("frequency")
        check_span(path, frequency, PSRR_SPAN, "Hz")
        try:
            rejection = measure._rejection_db(plot.vector("vdd"), plot.vector("vref"))
        except MeasurementError as error:
            raise PlotError(f"{path}: {error}") from None
        axes.semilogx(frequency, rejection, color=COLOURS[corner], label=corner)

    axes.plot([post.PSRR_FREQUENCY], [limit], "kv", markersize=8, label=f"limit {limit:g} dB at {post.PSRR_FREQUENCY / 1e3:g} kHz")
    axes.hlines(limit, PSRR_SPAN[0], post.PSRR_FREQUENCY, colors="black", linestyles="dashed", linewidth=0.8)
    axes.set_xlim(*PSRR_SPAN)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Supply rejection (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small", loc="lower left")
    return save(figure, folder, "psrr")


def wake(runs, folder, corners=CORNERS):
    low, high = post.VREF_WINDOW
    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True, layout="constrained",
                                         gridspec_kw={"height_ratios": (3, 1)})
    top.axhspan(low, high, color="grey", alpha=0.2, linewidth=0, label=f"{low:g} to {high:g} V")
    for corner in corners:
        path = corner_file(runs, "wake", corner, "wake.raw")
        plot = rawfile.read_single(path)
        time, vref, pd, vdd = (plot.real(name) for name in ("time", "vref", "pd", "vdd"))
        try:
            falling, rising = post.pd_edges(time, pd, vdd)
        except MeasurementError as error:
            raise PlotError(f"{path}: {error}") from None

        # First release only
        release = falling[0]
        end = release + WAKE_AFTER
        later = rising[rising > release]
        if len(later) and later[0] < end:
            end = later[0]
        if end > time[-1]:
            raise PlotError(f"{path}: run ends {(time[-1] - release) * 1e6:.2f} us after the first release, "
                            f"short of the {WAKE_AFTER * 1e6:g} us shown")
        inside = np.nonzero((time >= release - WAKE_BEFORE) & (time <= end))[0]
        keep = inside[envelope(time[inside], vref[inside], pd[inside])]

        shifted = (time[keep] - release) * 1e6
        top.plot(shifted, vref[keep], color=COLOURS[corner], linewidth=1.0, label=corner)
        bottom.plot(shifted, pd[keep], color=COLOURS[corner], linewidth=1.0)

    top.set_ylabel("VREF (V)")
    top.grid(True, alpha=0.3)
    top.legend(fontsize="small", loc="lower right", ncols=2)
    bottom.set_ylabel("PD (V)")
    bottom.set_xlabel("Time from PD release (us)")
    bottom.set_xlim(-WAKE_BEFORE * 1e6, WAKE_AFTER * 1e6)
    bottom.grid(True, alpha=0.3)
    return save(figure, folder, "wake")


def ramp(runs, folder, corners=CORNERS):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True, layout="constrained")
    end = 0.0
    for corner in corners:
        path = corner_file(runs, "ramp", corner, "ramp.raw")
        plot = rawfile.read_single(path)
        time, vref, vdd = (plot.real(name) for name in ("time", "vref", "vdd"))
        end = max(end, time[-1])
        keep = envelope(time, vref, vdd)
        top.plot(time[keep] * 1e6, vdd[keep], color=COLOURS[corner], linewidth=1.0, label=corner)
        bottom.plot(time[keep] * 1e6, vref[keep], color=COLOURS[corner], linewidth=1.0)

    top.set_ylabel("VDD (V)")
    top.grid(True, alpha=0.3)
    top.legend(fontsize="small", loc="lower right", ncols=2)
    bottom.set_ylabel("VREF (V)")
    bottom.set_xlabel("Time (us)")
    bottom.set_xlim(0, end * 1e6)
    bottom.grid(True, alpha=0.3)
    return save(figure, folder, "ramp")


def noise(runs, folder, corners=CORNERS):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, layout="constrained")
    for corner in corners:
        path = corner_file(runs, "model", corner, "noise_density.csv")
        table = read_table(path, NOISE_HEADER)
        frequency, density = table["frequency_hz"], table["density_v_per_rthz"]
        if np.any(np.diff(frequency) <= 0):
            raise PlotError(f"{path}: frequencies are not strictly increasing")
        if np.any(density <= 0):
            raise PlotError(f"{path}: density at or below zero cannot go on a log axis")
        check_span(path, frequency, NOISE_SPAN, "Hz")
        axes.loglog(frequency, density * 1e9, color=COLOURS[corner], label=corner)

    axes.set_xlim(*NOISE_SPAN)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/\u221aHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small")
    return save(figure, folder, "noise")


PLOTS = {
    "vref_temperature": vref_temperature,
    "psrr": psrr,
    "wake": wake,
    "ramp": ramp,
    "noise": noise,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m armgap.plots",
                                     description="Datasheet plots from the spec folder of a signoff sim run.")
    parser.add_argument("runs", type=Path, help="spec folder of the run, for example build/plots/spec")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), metavar="NAME",
                        help=f"plots to make, of {', '.join(PLOTS)}")
    parser.add_argument("--noise-corners", default=",".join(CORNERS),
                        help="comma-separated corners that carry a noise density (default: every corner)")
    arguments = parser.parse_args(argv)

    noise_corners = [corner for corner in arguments.noise_corners.split(",") if corner]
    unknown = sorted(set(noise_corners) - set(CORNERS))
    if unknown or not noise_corners:
        parser.error(f"--noise-corners takes corners of {', '.join(CORNERS)}")
    if not arguments.runs.is_dir():
        print(f"armgap.plots: {arguments.runs} is not a folder", file=sys.stderr)
        return 1

    for name in arguments.only or PLOTS:
        corners = noise_corners if name == "noise" else CORNERS
        try:
            path, size = PLOTS[name](arguments.runs, arguments.out, corners)
        except (PlotError, MeasurementError, rawfile.RawFileError, OSError) as error:
            print(f"armgap.plots {name}: {error}", file=sys.stderr)
            return 1
        print(f"{path}: {size / 1000:.1f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
