import argparse
import math
import sys
from pathlib import Path

import numpy as np

from sizing import devices
from sizing.devices import CoreResistor, Fixed, Mos, Pnp

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
GRID = 0.01  # um
MIN_WIDTH = 0.42  # um, 1.8 V MOS
PNP_SIDE = 3.40  # um

DEFAULT_TABLES = Path(__file__).resolve().parent.parent / "build" / "tables"


class TablesMissing(RuntimeError):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN * (np.asarray(celsius) + KELVIN) / CHARGE


def snap(value):
    """Round to the layout grid, half away from zero."""
    return round(math.floor(value / GRID + 0.5) * GRID, 2)


def load(folder, name):
    path = Path(folder) / name
    if not path.exists():
        raise TablesMissing(f"{path} is missing: run `make tables` first")
    with np.load(path) as data:
        return {key: data[key] for key in data.files}


# MOS TABLES

def _branch(gm_id):
    """Start of the sweep from the gm/ID peak upward in VGS, and gm/ID forced non-increasing from there."""
    peak = int(np.argmax(gm_id))
    return peak, np.minimum.accumulate(gm_id[peak:])


def _interp_log_axes(axis_l, axis_w, grid, length, width):
    """Bilinear interpolation of grid[len(axis_l), len(axis_w)] in log L and log W."""
    x = np.log(length)
    y = np.log(width)
    column = np.array([np.interp(x, np.log(axis_l), grid[:, j]) for j in range(len(axis_w))])
    return float(np.interp(y, np.log(axis_w), column))


class MosTable:
    def __init__(self, folder, flavour, corner):
        self.data = load(folder, f"mos_{flavour}_{corner}.npz")
        self.flavour = flavour
        self.corner = corner

    def _curves(self, quantity, vsb, vds):
        table = self.data
        vsb_axis = table["vsb"]
        if not (vsb_axis.min() - 1e-9 <= vsb <= vsb_axis.max() + 1e-9):
            raise ValueError(f"{self.flavour}: VSB {vsb} V is outside the table ({vsb_axis.min()} to {vsb_axis.max()} V)")
        vds_index = int(np.argmin(np.abs(table["vds"] - vds)))
        if abs(table["vds"][vds_index] - vds) > 1e-9:
            raise ValueError(f"{self.flavour}: VDS {vds} V is not a table column {list(table['vds'])}")
        cube = table[quantity][:, :, :, vds_index, :]
        if len(vsb_axis) == 1:
            return cube[:, :, 0, :]
        upper = int(np.clip(np.searchsorted(vsb_axis, vsb), 1, len(vsb_axis) - 1))
        fraction = (vsb - vsb_axis[upper - 1]) / (vsb_axis[upper] - vsb_axis[upper - 1])
        return (1 - fraction) * cube[:, :, upper - 1, :] + fraction * cube[:, :, upper, :]

    def _check_length(self, length):
        axis = self.data["length"]
        if not (axis.min() - 1e-9 <= length <= axis.max() + 1e-9):
            raise ValueError(f"{self.flavour}: L {length} um is outside the table ({axis.min()} to {axis.max()} um)")

    def _clip_width(self, width):
        axis = self.data["width"]
        return float(np.clip(width, axis.min(), axis.max()))

    def density(self, gm_id, length, width, vsb=0.0, vds=0.6):
        """Current density (A/um) and VGS at a gm/ID target."""
        self._check_length(length)
        gm_curves = self._curves("gm_id", vsb, vds)
        density_curves = self._curves("id_w", vsb, vds)
        vgs = self.data["vgs"]
        shape = gm_curves.shape[:2]
        log_density = np.zeros(shape)
        gate = np.zeros(shape)
        for i in range(shape[0]):
            for j in range(shape[1]):
                peak, gm = _branch(gm_curves[i, j])
                density = density_curves[i, j, peak:]
                gate_sweep = vgs[peak:]
                if gm_id > 0.98 * gm[0] or gm_id < gm[-1]:
                    raise ValueError(f"{self.flavour}: gm/ID {gm_id} is outside {gm[-1]:.1f} to {gm[0]:.1f} "
                                     f"at L {self.data['length'][i]} um")
                log_density[i, j] = np.interp(-gm_id, -gm, np.log(density))
                gate[i, j] = np.interp(-gm_id, -gm, gate_sweep)
        width = self._clip_width(width)
        axis_l, axis_w = self.data["length"], self.data["width"]
        return (math.exp(_interp_log_axes(axis_l, axis_w, log_density, length, width)),
                _interp_log_axes(axis_l, axis_w, gate, length, width))

    def _gate_grid(self, density, length, vsb, vds):
        self._check_length(length)
        density_curves = self._curves("id_w", vsb, vds)
        vgs = self.data["vgs"]
        shape = density_curves.shape[:2]
        gate = np.zeros(shape)
        for i in range(shape[0]):
            for j in range(shape[1]):
                curve = np.maximum.accumulate(np.maximum(density_curves[i, j], 1e-30))
                gate[i, j] = np.interp(math.log(density), np.log(curve), vgs)
        return gate

    def gate_voltage(self, density, length, width, vsb=0.0, vds=0.6):
        """VGS that gives a current density (A/um)."""
        gate = self._gate_grid(density, length, vsb, vds)
        return _interp_log_axes(self.data["length"], self.data["width"], gate, length, self._clip_width(width))

    def gm_id_at(self, density, length, width, vsb=0.0, vds=0.6):
        """gm/ID at a current density (A/um)."""
        gate = self._gate_grid(density, length, vsb, vds)
        gm_curves = self._curves("gm_id", vsb, vds)
        vgs = self.data["vgs"]
        efficiency = np.array([[np.interp(gate[i, j], vgs, gm_curves[i, j]) for j in range(gate.shape[1])]
                               for i in range(gate.shape[0])])
        return _interp_log_axes(self.data["length"], self.data["width"], efficiency, length, self._clip_width(width))


def size_mos(entry, tables):
    table = tables.mos(entry.flavour, "tt")
    current = entry.current / entry.count
    width = 10.0
    for _ in range(8):
        density, _ = table.density(entry.gm_id, entry.length, width, entry.vsb, entry.vds)
        width = current / density
    notes = []
    drawn = snap(width)
    if drawn < MIN_WIDTH:
        notes.append(f"{entry.name}: W {width:.3f} um raised to the minimum {MIN_WIDTH} um")
        drawn = MIN_WIDTH
    if drawn > devices.FINGER_LIMIT:
        notes.append(f"{entry.name}: W {drawn:.2f} um is wider than {devices.FINGER_LIMIT} um, split it into more instances")
    table_widths = table.data["width"]
    if not table_widths.min() <= drawn <= table_widths.max():
        notes.append(f"{entry.name}: W {drawn:.2f} um is outside the table widths, ID/W taken at the nearest")
    density = current / drawn
    vgs_tt = table.gate_voltage(density, entry.length, drawn, entry.vsb, entry.vds)
    vgs_ss = tables.mos(entry.flavour, "ss").gate_voltage(density, entry.length, drawn, entry.vsb, entry.vds)
    return dict(name=entry.name, flavour=entry.flavour, width=drawn, length=entry.length, count=entry.count,
                current=entry.current, gm_id=entry.gm_id, vsb=entry.vsb, vgs_tt=vgs_tt, vgs_ss=vgs_ss,
                reason=entry.reason), notes


def fixed_row(entry, tables):
    row = dict(name=entry.name, flavour=entry.flavour, width=snap(entry.width), length=snap(entry.length),
               count=entry.count, current=entry.current, gm_id=None, reason=entry.reason)
    if entry.current is None:
        return row

    # read back at the drawn density
    density = entry.current / entry.count / row["width"]
    table = tables.mos(entry.flavour, "tt")
    row["gm_id"] = table.gm_id_at(density, row["length"], row["width"])
    row["vgs_tt"] = table.gate_voltage(density, row["length"], row["width"])
    row["vgs_ss"] = tables.mos(entry.flavour, "ss").gate_voltage(density, row["length"], row["width"])
    return row


# CORE RESISTORS AND PNP

def resistor_fit(table):
    """Per temperature, R = slope * L + offset for the unit width."""
    temperature = table["temperature"]
    slope = np.zeros(len(temperature))
    offset = np.zeros(len(temperature))
    for k in range(len(temperature)):
        slope[k], offset[k] = np.polyfit(table["length"], table["resistance"][k], 1)
    return temperature, slope, offset


def vbe_along(pnp, temperature, current):
    """Vbe of one unit at the grid temperatures, each at its own current."""
    if not np.allclose(pnp["temperature"], temperature):
        raise ValueError("pnp and resistor tables have different temperature grids")
    log_current = np.log(pnp["emitter_current"])
    if np.any(current < pnp["emitter_current"].min()) or np.any(current > pnp["emitter_current"].max()):
        raise ValueError("core current is outside the Vbe table")
    return np.array([np.interp(math.log(i), log_current, row) for i, row in zip(current, pnp["vbe"])])


def core_design(tables, r3_segments=None, corner="tt"):
    """The drawn core by default, or the ideal-core choice for another R3 segment count."""
    drawn = r3_segments is None
    r3_segments = r3_segments or devices.R3_SEGMENTS
    resistor = tables.load(f"res_{corner}.npz")
    pnp = tables.load(f"pnp_{corner}.npz")
    if abs(float(resistor["width"]) - devices.SEGMENT_WIDTH) > 1e-9:
        raise ValueError("resistor table width differs from the unit segment width")
    temperature, slope, offset = resistor_fit(resistor)
    t0 = devices.DESIGN_TEMPERATURE
    ln_ratio = math.log(devices.AREA_RATIO)
    kq_ln = BOLTZMANN / CHARGE * ln_ratio

    r3_target = float(thermal_voltage(t0)) * ln_ratio / devices.BRANCH_CURRENT
    segment_target = r3_target / r3_segments
    segment_length = snap((segment_target - np.interp(t0, temperature, offset)) / np.interp(t0, temperature, slope))
    segment = slope * segment_length + offset
    segment_t0 = float(np.interp(t0, temperature, segment))
    r3 = r3_segments * segment
    current = thermal_voltage(temperature) * ln_ratio / r3
    vbe = vbe_along(pnp, temperature, current)

    # Slope at the design temperature from a quartic through the whole grid.
    fit = np.polyfit(temperature - t0, vbe, 4)
    dvbe_dt = fit[-2]
    ratio = -dvbe_dt / kq_ln

    # Same with a resistor free of tempco, which keeps I proportional to T.
    current_ptat = float(np.interp(t0, temperature, current)) * (temperature + KELVIN) / (t0 + KELVIN)
    ratio_ptat = -np.polyfit(temperature - t0, vbe_along(pnp, temperature, current_ptat), 4)[-2] / kq_ln

    r4_segments = devices.R4_SEGMENTS if drawn else int(round(ratio * r3_segments))
    drawn_ratio = r4_segments / r3_segments
    vr = vbe + drawn_ratio * thermal_voltage(temperature) * ln_ratio
    vr_t0 = float(np.polyval(np.polyfit(temperature - t0, vr, 4), 0.0))
    vr_ideal = vbe + ratio * thermal_voltage(temperature) * ln_ratio
    vr_ideal_t0 = float(np.polyval(np.polyfit(temperature - t0, vr_ideal, 4), 0.0))
    span = temperature[-1] - temperature[0]
    tc_segment = float(np.polyfit(temperature - t0, segment, 2)[-2]) / segment_t0
    return dict(
        r3_segments=r3_segments, r4_segments=r4_segments, segment_length=segment_length,
        segment_t0=segment_t0, r3=r3_segments * segment_t0, r4=r4_segments * segment_t0,
        r3_target=r3_target, current_t0=float(np.interp(t0, temperature, current)),
        ratio=ratio, ratio_ptat=ratio_ptat, drawn_ratio=drawn_ratio,
        vr_t0=vr_t0, vr_ideal_t0=vr_ideal_t0, dvbe_dt=dvbe_dt,
        slope_error=(drawn_ratio - ratio) * kq_ln,
        box_ppm=(vr.max() - vr.min()) / vr_t0 / span * 1e6,
        box_ppm_ideal=(vr_ideal.max() - vr_ideal.min()) / vr_ideal_t0 / span * 1e6,
        tc_segment=tc_segment, temperature=temperature, vr=vr,
    )


class Tables:
    def __init__(self, folder=DEFAULT_TABLES):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise TablesMissing(f"{self.folder} is missing: run `make tables` first")
        self._mos = {}

    def load(self, name):
        return load(self.folder, name)

    def mos(self, flavour, corner):
        key = (flavour, corner)
        if key not in self._mos:
            self._mos[key] = MosTable(self.folder, flavour, corner)
        return self._mos[key]


def compute_sizes(folder=DEFAULT_TABLES):
    """Rows for every device entry, the core design and any notes."""
    tables = Tables(folder)
    core = core_design(tables)
    rows, notes = [], []
    for entry in devices.DEVICES:
        if isinstance(entry, Mos):
            row, entry_notes = size_mos(entry, tables)
            notes += entry_notes
        elif isinstance(entry, Fixed):
            row = fixed_row(entry, tables)
        elif isinstance(entry, Pnp):
            row = dict(name=entry.name, flavour=entry.flavour, width=PNP_SIDE, length=PNP_SIDE, count=entry.count,
                       current=core["current_t0"], gm_id=None, reason=entry.reason)
        elif isinstance(entry, CoreResistor):
            segments = core["r3_segments"] if entry.role == "R3" else core["r4_segments"]
            row = dict(name=entry.name, flavour=entry.flavour, width=snap(devices.SEGMENT_WIDTH),
                       length=core["segment_length"], count=segments, current=core["current_t0"], gm_id=None,
                       reason=entry.reason)
        else:
            raise TypeError(f"unknown entry {entry!r}")
        row["kind"] = type(entry).__name__
        rows.append(row)
    return rows, core, notes


# REPORT

def format_table(rows):
    header = ["block.instance", "flavour", "W um", "L um", "count", "ID uA", "gm/ID", "VGS tt", "VGS ss", "reason"]
    lines = []
    for row in rows:
        current = "" if row["current"] is None else f"{row['current'] * 1e6:.2f}"
        gm_id = "" if row["gm_id"] is None else f"{row['gm_id']:.1f}"
        vgs_tt = f"{row['vgs_tt']:.3f}" if "vgs_tt" in row else ""
        vgs_ss = f"{row['vgs_ss']:.3f}" if "vgs_ss" in row else ""
        lines.append([row["name"], row["flavour"], f"{row['width']:.2f}", f"{row['length']:.2f}", str(row["count"]),
                      current, gm_id, vgs_tt, vgs_ss, row["reason"]])
    widths = [max(len(header[k]), *(len(line[k]) for line in lines)) for k in range(len(header) - 1)]
    numeric = {2, 3, 4, 5, 6, 7, 8}

    def render(cells):
        parts = [cell.rjust(widths[k]) if k in numeric else cell.ljust(widths[k]) for k, cell in enumerate(cells[:-1])]
        return "  ".join(parts + [cells[-1]])

    out = [render(header), render(["-" * w for w in widths] + ["-" * 6])]
    out += [render(line) for line in lines]
    return "\n".join(out)


def format_core(core):
    t0 = devices.DESIGN_TEMPERATURE
    lines = [
        (f"I at {t0:.0f} C", f"{core['current_t0'] * 1e6:.3f} uA (target {devices.BRANCH_CURRENT * 1e6:.3f} uA)"),
        (f"R3 = VT ln {devices.AREA_RATIO} / I", f"{core['r3'] / 1e3:.3f} kohm (target {core['r3_target'] / 1e3:.3f} kohm)"),
        ("R4", f"{core['r4'] / 1e3:.3f} kohm"),
        ("unit segment", f"res_high_po w {devices.SEGMENT_WIDTH:.2f} um, l {core['segment_length']:.2f} um, "
                         f"{core['segment_t0']:.1f} ohm, tc {core['tc_segment'] * 1e6:.0f} ppm/C at {t0:.0f} C"),
        ("segments", f"R3 {core['r3_segments']}, R4 {core['r4_segments']}"),
        ("dVbe/dT along I(T)", f"{core['dvbe_dt'] * 1e3:.4f} mV/C"),
        ("zero-tempco R4/R3", f"{core['ratio']:.3f} (drawn {core['drawn_ratio']:.3f}, "
                              f"{core['ratio_ptat']:.3f} with a resistor free of tempco)"),
        (f"VR at {t0:.0f} C", f"{core['vr_t0']:.4f} V drawn, {core['vr_ideal_t0']:.4f} V at the exact ratio"),
        ("slope from rounding", f"{core['slope_error'] * 1e6:+.1f} uV/C"),
        ("box tempco, ideal core", f"{core['box_ppm']:.1f} ppm/C drawn, {core['box_ppm_ideal']:.1f} ppm/C "
                                   f"at the exact ratio, -40 to 125 C"),
    ]
    return "\n".join(f"{label:24s}{text}" for label, text in lines)


def format_segment_choices(tables):
    lines = ["R3 segments  R4 segments  unit l um  R4/R3 error  slope uV/C"]
    for n3 in range(1, 7):
        core = core_design(tables, r3_segments=n3)
        if core["segment_length"] <= 0:
            continue
        lines.append(f"{n3:11d}  {core['r4_segments']:11d}  {core['segment_length']:9.2f}  "
                     f"{core['drawn_ratio'] - core['ratio']:+11.3f}  {core['slope_error'] * 1e6:+10.1f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Print device sizes from the tables and the device list.")
    parser.add_argument("--tables", default=str(DEFAULT_TABLES))
    args = parser.parse_args()
    try:
        rows, core, notes = compute_sizes(args.tables)
        choices = format_segment_choices(Tables(args.tables))
    except TablesMissing as error:
        print(error, file=sys.stderr)
        return 1
    print("DEVICES (tt, 27 C)")
    print(format_table(rows))
    print()
    print("CORE (tt)")
    print(format_core(core))
    print()
    print("SEGMENT CHOICES (tt)")
    print(choices)
    if notes:
        print()
        print("NOTES")
        for note in notes:
            print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
