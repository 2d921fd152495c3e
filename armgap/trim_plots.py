import argparse
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import numpy as np

from armgap import measure, post, rawfile
from armgap.measure import MeasurementError
from armgap.plots import COLOURS, CORNERS, FIGURE_SIZE, PlotError, corner_file, save
from armgap.trim_bench import TARGET_V

matplotlib.use("Agg")

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(path):
    """The figures that a command bench printed, by name."""
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise PlotError(f"{path} holds no figure")
    return found


def transfer(runs, folder):
    path = corner_file(runs, "transfer", "tt", "transfer.csv")
    data = np.genfromtxt(path, delimiter=",", names=True)
    code, vref = data["code"], data["vref_v"]
    if len(code) != 128 or not np.all(np.isfinite(vref)):
        raise PlotError(f"{path}: 128 finite codes expected")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True, layout="constrained",
                                         gridspec_kw={"height_ratios": (3, 2)})
    top.plot(code, vref, color=COLOURS["tt"], linewidth=1.2)
    top.axhline(TARGET_V, color="grey", linestyle="--", linewidth=0.8, label=f"target {TARGET_V:.4f} V")
    top.set_ylabel("VREF (V)")
    top.legend(fontsize="small")
    top.grid(True, alpha=0.3)
    bottom.step(code[1:], np.diff(vref) * 1e3, where="mid", color=COLOURS["tt"], linewidth=1.0)
    bottom.set_ylabel("step (mV)")
    bottom.set_xlabel("trim code")
    bottom.grid(True, alpha=0.3)
    top.set_title("armgap_trim at 27 C, tt, extracted macro", fontsize="medium")
    return save(figure, folder, "trim_transfer")


def swept(runs, corner):
    """The run folder of the trim bench at a corner, swept every 5 C as make datasheet-trim asks.
    signoff names the folder after the parameter's value as it prints it (1.0)."""
    for name in (f"{corner}_full_sweep_1.0", f"{corner}_full_sweep_1", corner):
        if (Path(runs) / "trim" / name).is_dir():
            return name
    raise PlotError(f"{runs}/trim holds no run at {corner}")


def trimmed_temperature(runs, folder):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, layout="constrained")
    for corner in CORNERS:
        run = swept(runs, corner)
        plots = [rawfile.read_single(corner_file(runs, "trim", run, name))
                 for name in ("sweep_up.raw", "sweep_down.raw")]
        temperature, vref = measure.merge_temperatures(
            np.concatenate([post.sweep_temperature(plot) for plot in plots]),
            np.concatenate([plot.real("vref") for plot in plots]), tolerance=post.SWEEP_START_BAND)
        code = int(figures(corner_file(runs, "trim", run, "command.log"))["code"])
        tempco = measure.box_tempco(temperature, vref)
        axes.plot(temperature, vref, color=COLOURS[corner], marker=".", linewidth=1.2,
                  label=f"{corner}, code {code}, {tempco:.1f} ppm/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    axes.set_title("Trimmed output, extracted macro", fontsize="medium")
    return save(figure, folder, "trim_temperature")


def samples(runs, folder):
    runs = Path(runs) / "trim"
    folders = sorted(runs.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"{runs} holds no sample run")
    values = np.array([figures(path / "command.log")["tempco_ppm"] for path in folders])
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, layout="constrained")
    axes.hist(values, bins=np.arange(0.0, max(values.max(), 10.0) + 5.0, 2.5), color=COLOURS["tt"],
              edgecolor="white")
    axes.axvline(60.0, color="grey", linestyle="--", linewidth=0.8, label="limit 60 ppm/C")
    axes.set_xlabel("trimmed tempco (ppm/C)")
    axes.set_ylabel("samples")
    axes.legend(fontsize="small")
    axes.set_title(f"{len(values)} mismatch samples at tt, each at its own code, extracted macro",
                   fontsize="medium")
    return save(figure, folder, "trim_samples")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m armgap.trim_plots",
                                     description="Datasheet plots of armgap_trim from the spec folders of its runs.")
    parser.add_argument("corners", type=Path, help="spec folder of the trim bench at every corner")
    parser.add_argument("typical", type=Path, help="spec folder of the transfer bench at tt")
    parser.add_argument("samples", type=Path, help="spec folder of the trim bench over the samples at tt")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    plots = [("trim_transfer", transfer, arguments.typical), ("trim_temperature", trimmed_temperature, arguments.corners),
             ("trim_samples", samples, arguments.samples)]
    for name, plot, runs in plots:
        try:
            path, size = plot(runs, arguments.out)
        except (PlotError, MeasurementError, rawfile.RawFileError, OSError, KeyError, ValueError) as error:
            print(f"armgap.trim_plots {name}: {error}", file=sys.stderr)
            return 1
        print(f"{path}: {size / 1000:.1f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
