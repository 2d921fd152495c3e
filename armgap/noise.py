import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from armgap import post, rawfile

ROOT = Path(__file__).resolve().parents[1]
SWEEP = (0.1, 100e3)                    # Hz
POINTS_PER_DECADE = 50
SPOT_FREQUENCIES = {"noise_1hz_nv": 1.0, "noise_1khz_nv": 1e3, "noise_100khz_nv": 100e3}
BANDS = {"noise_low_uv": (0.1, 10.0), "noise_wide_uv": (10.0, 100e3)}
SHARE_FREQUENCY = 1e3                   # Hz
CONTRIBUTOR_FREQUENCIES = (1.0, 1e3)    # Hz, written to noise_contributors.csv
SUM_TOLERANCE = 0.01                    # device powers against the total
TOP = ("xdut", "armgap")

# DEVICE CLASSES
DEVICE_CLASSES = {
    "poly resistor": ("sky130_fd_pr__res_high_po",),
    "mos": ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_"),
    "pnp": ("sky130_fd_pr__pnp_",),
}
RESISTOR_CLASS = "poly resistor"


class NoiseError(Exception):
    pass


# KLU stops .noise with an error, so `.options sparse` keeps it off even where other options select it.
# The points-per-summary argument of noise thins the whole plot to the summary points, spectrum
# included, so the per-device contributions come from a second sweep of one point a decade.
DECK = """armgap output noise
.include {header}
.include {netlist}
.include {root}/spice/armgap_open.spice
.include {root}/spice/armgap.spice
.options sparse

* SUPPLY AND PD
vsup vdd 0 dc {{vdd}} ac 1
vpd pdin 0 0
rpd pdin pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref armgap
cload vref 0 5p
rload vref 0 100k

.control
set num_threads=1
op
let vref = v(vref)
write noise_op.raw vref

noise v(vref) vsup dec {points} {start} {stop}
setplot noise1
write noise_spectrum.raw frequency onoise_spectrum

noise v(vref) vsup dec 1 1 1k 1
setplot noise3
write noise_devices.raw all
.endc
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise NoiseError(f"{name} is not set, run this from a signoff command bench")
    return value


# SPECTRUM

def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise NoiseError("frequency and density must be two vectors of one length, at least 2 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("spectrum holds NaN or infinite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequency axis is not positive and strictly increasing")
    if np.any(density <= 0):
        raise NoiseError(f"density is zero or negative at {frequency[density <= 0][0]:g} Hz")
    return frequency, density


def density_at(frequency, density, at):
    """Density at one frequency, interpolated on log scales between sweep points."""
    frequency, density = _spectrum(frequency, density)
    if not frequency[0] * (1 - 1e-6) <= at <= frequency[-1] * (1 + 1e-6):
        raise NoiseError(f"{at:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    at = min(max(at, frequency[0]), frequency[-1])
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def band_rms(frequency, density, low, high):
    """Rms noise from low to high. The power density times f is integrated over
    ln f, which is exact for 1/f noise on a logarithmic sweep."""
    frequency, density = _spectrum(frequency, density)
    if not low < high:
        raise NoiseError(f"band {low:g} to {high:g} Hz is empty")
    ends = [density_at(frequency, density, low), density_at(frequency, density, high)]
    inside = (frequency > low) & (frequency < high)
    axis = np.concatenate(([low], frequency[inside], [high]))
    power = np.concatenate(([ends[0] ** 2], density[inside] ** 2, [ends[1] ** 2]))
    return float(np.sqrt(np.trapezoid(power * axis, np.log(axis))))


# NETLIST

def _logical_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error.strerror})") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NoiseError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_subcircuits(paths, subcircuits=None):
    """Instances of every subcircuit in paths, as (instance, cell) pairs in lower case."""
    subcircuits = {} if subcircuits is None else subcircuits
    for path in paths:
        current = None
        for number, line in _logical_lines(path):
            tokens = re.sub(r"\s*=\s*", "=", line).lower().split()
            if tokens[0] == ".subckt":
                if current is not None:
                    raise NoiseError(f"{path}:{number}: .subckt inside {current}")
                if len(tokens) < 2:
                    raise NoiseError(f"{path}:{number}: .subckt without a name")
                current = tokens[1]
                if current in subcircuits:
                    raise NoiseError(f"{path}:{number}: subcircuit {current} is defined twice")
                subcircuits[current] = []
            elif tokens[0] == ".ends":
                if current is None:
                    raise NoiseError(f"{path}:{number}: .ends outside a subcircuit")
                current = None
            elif tokens[0].startswith("x") and current is not None:
                words = [token for token in tokens[1:] if "=" not in token]
                if len(words) < 2:
                    raise NoiseError(f"{path}:{number}: cannot read instance line {line[:60]!r}")
                subcircuits[current].append((tokens[0], words[-1]))
        if current is not None:
            raise NoiseError(f"{path}: subcircuit {current} has no .ends")
    return subcircuits


def kit_instances(subcircuits, top=TOP):
    """Hierarchical path of every instance of a cell that the files do not
    define, which is a kit cell, mapped to that cell."""
    found = {}

    def walk(cell, prefix, parents):
        if cell in parents:
            raise NoiseError(f"subcircuit {cell} instantiates itself")
        for instance, child in subcircuits[cell]:
            path = prefix + (instance,)
            if child in subcircuits:
                walk(child, path, parents + (cell,))
            else:
                found[path] = child

    instance, cell = top
    if cell not in subcircuits:
        raise NoiseError(f"top cell {cell} is not defined in the netlists")
    walk(cell, (instance,), ())
    return found


# CONTRIBUTIONS

def device_totals(values):
    """Output noise of each device from the noise vectors of one frequency.
    ngspice names a device onoise_r.PATH.LEAF or onoise_q.PATH.LEAF and adds
    its sources as _thermal, _ic and so on, but names a MOS device
    onoise.m.PATH.LEAF and adds its sources as .id, .1overf and so on. A
    vector that extends another one's name is therefore a source and is left
    out, because the device vector already holds it."""
    names = [name for name in values if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)
    totals = {}
    for name in names:
        parents = [name[:index] for index, char in enumerate(name) if char in "._" and name[:index] in known]
        if not parents:
            totals[name] = float(values[name])
    if not totals:
        raise NoiseError("no per-device noise vectors were found")
    return totals


def contributions(values, instances):
    """Output noise power of each kit instance, with its cell and device class,
    largest first. Elements of the testbench and plain elements in a block
    have no kit cell and fall in class other."""
    powers = {}
    for name, amplitude in device_totals(values).items():
        if not np.isfinite(amplitude) or amplitude < 0:
            raise NoiseError(f"{name} reads {amplitude:g}, not a noise amplitude")
        words = re.sub(r"^onoise[._]", "", name).split(".")
        path = tuple(words[1:-1])
        cell = None
        for length in range(len(path), 0, -1):
            if path[:length] in instances:
                path, cell = path[:length], instances[path[:length]]
                break
        key = ".".join(path) if cell else ".".join(path + (words[-1],))
        previous = powers.get(key, (cell, 0.0))[1]
        powers[key] = (cell, previous + amplitude ** 2)

    rows = []
    for key, (cell, power) in powers.items():
        device_class = "other"
        for name, prefixes in DEVICE_CLASSES.items():
            if cell and cell.startswith(prefixes):
                device_class = name
        rows.append((key, cell or "", device_class, power))
    return sorted(rows, key=lambda row: -row[3])


def resistor_share(rows, total_power):
    """Share in percent of total_power that comes from the poly resistors."""
    if not np.isfinite(total_power) or total_power <= 0:
        raise NoiseError(f"total output noise power {total_power:g} is not positive")
    classes = {row[2] for row in rows}
    for name in DEVICE_CLASSES:
        if name not in classes:
            raise NoiseError(f"no {name} was found in the per-device contributions")

    resistor_power = sum(row[3] for row in rows if row[2] == RESISTOR_CLASS)
    if resistor_power <= 0:
        raise NoiseError("the poly resistors contribute no noise, so their noise model is off")
    device_power = sum(row[3] for row in rows)
    if abs(device_power / total_power - 1) > SUM_TOLERANCE:
        raise NoiseError(f"device contributions add up to {100 * device_power / total_power:.2f} % "
                         "of the output noise power")
    return 100 * resistor_power / total_power


# RUN

def check_operating_point(vref):
    try:
        return post.check_vref(vref, "noise_op.raw")
    except post.BenchError as error:
        raise NoiseError(str(error)) from None


def _point(frequency, at):
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    if abs(frequency[index] / at - 1) > 1e-6:
        raise NoiseError(f"the per-device sweep has no point at {at:g} Hz")
    return index


def simulate(folder, header, netlist):
    deck = DECK.format(header=header, netlist=netlist, root=ROOT, points=POINTS_PER_DECADE,
                       start=SWEEP[0], stop=SWEEP[1])
    for name in ("noise_op.raw", "noise_spectrum.raw", "noise_devices.raw"):
        (folder / name).unlink(missing_ok=True)
    (folder / "noise.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "noise.log").write_text(log)
    if result.returncode != 0:
        raise NoiseError(f"ngspice stopped with status {result.returncode}, see {folder / 'noise.log'}")
    for trouble in ("Transient op started", "Error"):
        if trouble in log:
            raise NoiseError(f"ngspice log holds '{trouble}', see {folder / 'noise.log'}")


def run(folder):
    folder = Path(folder)
    netlist = environment("SIGNOFF_NETLIST")
    simulate(folder, environment("SIGNOFF_HEADER"), netlist)

    # Operating point
    check_operating_point(rawfile.read_single(folder / "noise_op.raw").real("vref"))

    # Spectrum
    spectrum = rawfile.read_single(folder / "noise_spectrum.raw")
    frequency = spectrum.real("frequency")
    density = spectrum.real("onoise_spectrum")
    expected = round(POINTS_PER_DECADE * np.log10(SWEEP[1] / SWEEP[0])) + 1
    if len(frequency) != expected:
        raise NoiseError(f"{spectrum.path}: {len(frequency)} points, expected {expected}")
    _spectrum(frequency, density)
    with open(folder / "noise_density.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "density_v_per_rthz"])
        writer.writerows((f"{f:.6g}", f"{d:.6g}") for f, d in zip(frequency, density))

    figures = [(name, 1e9 * density_at(frequency, density, at)) for name, at in SPOT_FREQUENCIES.items()]
    figures += [(name, 1e6 * band_rms(frequency, density, *band)) for name, band in BANDS.items()]

    # Per-device contributions
    devices = rawfile.read_single(folder / "noise_devices.raw")
    device_frequency = devices.real("frequency")
    netlists = [netlist, ROOT / "spice" / "armgap_open.spice", ROOT / "spice" / "armgap.spice"]
    instances = kit_instances(read_subcircuits(netlists))
    tables = {}
    for at in sorted(set(CONTRIBUTOR_FREQUENCIES) | {SHARE_FREQUENCY}):
        index = _point(device_frequency, at)
        total = float(devices.real("onoise_spectrum")[index])
        if abs(total / density_at(frequency, density, at) - 1) > 1e-3:
            raise NoiseError(f"the two noise sweeps disagree at {at:g} Hz, so their operating points differ")
        values = {name: devices.real(name)[index] for name in devices.names() if name.startswith("onoise")}
        rows = contributions(values, instances)
        tables[at] = (rows, total ** 2, resistor_share(rows, total ** 2))
    figures.append(("resistor_share_pct", tables[SHARE_FREQUENCY][2]))

    with open(folder / "noise_contributors.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "instance", "cell", "class", "density_v_per_rthz", "share_pct"])
        for at in CONTRIBUTOR_FREQUENCIES:
            rows, total_power, _ = tables[at]
            for instance, cell, device_class, power in rows:
                if power > 0:
                    writer.writerow([f"{at:g}", instance, cell, device_class, f"{np.sqrt(power):.4g}",
                                     f"{100 * power / total_power:.3g}"])
    return figures


def main():
    try:
        figures = run(environment("SIGNOFF_DIR"))
        for name, value in figures:
            if not np.isfinite(value):
                raise NoiseError(f"{name} is not a finite number")
    except (NoiseError, rawfile.RawFileError, OSError) as error:
        print(f"armgap.noise: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
