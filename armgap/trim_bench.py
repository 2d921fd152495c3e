import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from armgap import measure, post, rawfile
from sizing import ngspice

TARGET_V = 1.2253            # trimmed VREF at 27 C, V
TRIM_CELSIUS = 27.0
CODES = 128
BITS = 7
FULL_SWEEP = (25.0, 5.0)     # start and step of the full sweeps, 34 temperatures, C
SHORT_SWEEP = (20.0, 15.0)   # the same in CI, 12 temperatures
SPAN = (-40.0, 125.0)
AGREEMENT_V = 0.5e-3         # operating point against the woken transient
MACRO = ["spice/armgap_trim_open.spice", "spice/armgap_trim.spice"]


class BenchError(Exception):
    pass


@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    root: Path
    corner: str
    celsius: float
    vdd: float
    sample: bool
    full_sweep: bool

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set, so this is not a signoff run")
        seed = os.environ.get("SIGNOFF_SEED", "")
        # make trim-codes and make datasheet-trim set the deck parameter full_sweep, which sweeps every 5 C.
        full_sweep = os.environ.get("SIGNOFF_FULL_SWEEP", "0") not in ("", "0", "0.0")
        return cls(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), Path.cwd(), os.environ["SIGNOFF_CORNER"],
                   float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]), seed not in ("", "0"),
                   full_sweep)


# DECKS

def levels(code, vdd):
    """The voltage of each trim pin, TRIM0 first, for a code."""
    if not 0 <= code < CODES:
        raise BenchError(f"code {code} lies outside 0 to {CODES - 1}")
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(BITS)]


def code_sources(code, vdd):
    # Each pin is held at a rail through 1 kohm, as a host's register would hold it.
    lines = []
    for bit, level in enumerate(levels(code, vdd)):
        lines += [f"vtrim{bit} trim{bit}_in 0 {level:g}", f"rtrim{bit} trim{bit}_in trim{bit} 1k"]
    return lines


def set_code(code, vdd):
    # The sources are altered in place, because alterparam needs a reset, which parses the whole
    # netlist again and cost more than the operating point itself.
    return [f"alter vtrim{bit} dc = {level:g}" for bit, level in enumerate(levels(code, vdd))]


def holds_macro(netlist):
    """True when the netlist is the extracted macro, which then stands in for the schematic levels."""
    return re.search(r"^\.subckt\s+armgap_trim\s", Path(netlist).read_text(), flags=re.M | re.I) is not None


def deck(setting, title, code, steps):
    pins = " ".join(f"trim{bit}" for bit in range(BITS))
    lines = [f"trim bench: {title}", f".include {setting.header}", f".include {setting.netlist}"]
    if not holds_macro(setting.netlist):
        lines += [f".include {setting.root / name}" for name in MACRO]
    lines += ["vsup vdd 0 {vdd}",
              "* The transient starts in power-down, and an operating point takes the dc value, awake.",
              "vpd pdin 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)",
              "rpd pdin pd 1k",
              *code_sources(code, setting.vdd),
              f"xdut vdd 0 pd {pins} vref armgap_trim",
              "cload vref 0 5p",
              "rload vref 0 100k",
              ".save v(vref)",
              ".option method=gear klu",
              ".control",
              "set num_threads=1",
              "set filetype=binary",
              # The default reltol leaves steps of 0.3 mV between operating points.
              "option reltol=1e-5",
              *steps,
              ".endc",
              ".end"]
    return lines


def simulate(setting, name, lines):
    path = setting.folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    try:
        text = ngspice.run(path)
    except RuntimeError as error:
        raise BenchError(str(error)) from None
    for line in text.splitlines():
        if line.lower().startswith("error"):
            raise BenchError(f"{path.with_suffix('.log')}: {line.strip()}")


def load(setting, name):
    path = setting.folder / name
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return rawfile.read_single(path)


def operating_points(setting, name, codes):
    """VREF at 27 C at each code, from one operating point each."""
    steps = [f"option temp = {TRIM_CELSIUS}"]
    for code in codes:
        steps += [*set_code(code, setting.vdd), "op", "let vref = v(vref)", f"write {name}_{code}.raw vref"]
    simulate(setting, name, deck(setting, f"{name} at codes {', '.join(map(str, codes))}", codes[0], steps))
    values = {}
    for code in codes:
        plot = load(setting, f"{name}_{code}.raw")
        values[code] = post.check_vref(plot.real("vref"), plot.path)
    return values


def sweep(setting, code):
    """VREF against temperature at code, up and down from the sweep's start, and
    VREF 30 us after a release from power-down at the corner's temperature."""
    start, step = FULL_SWEEP if setting.full_sweep else SHORT_SWEEP
    steps = [f"option temp = {start}",
             f"dc temp {start} {SPAN[1]} {step}", "let vref = v(vref)", "write sweep_up.raw vref",
             f"dc temp {start} {SPAN[0]} {-step}", "let vref = v(vref)", "write sweep_down.raw vref",
             # The transient runs last, because an operating point taken after it found a false state.
             f"option temp = {setting.celsius}", "tran 50n 30u 0 200n", "let vref = v(vref)",
             "write sweep_wake.raw vref"]
    simulate(setting, "sweep", deck(setting, f"temperature sweep at code {code}", code, steps))

    plots = [load(setting, "sweep_up.raw"), load(setting, "sweep_down.raw")]
    temperature, vref = measure.merge_temperatures(
        np.concatenate([post.sweep_temperature(plot) for plot in plots]),
        np.concatenate([plot.real("vref") for plot in plots]), tolerance=post.SWEEP_START_BAND)
    if not np.all(np.isfinite(vref)):
        raise BenchError(f"sweep at code {code}: VREF is not a number at some temperature")
    woken = float(load(setting, "sweep_wake.raw").real("vref")[-1])
    gap = float(np.interp(setting.celsius, temperature, vref)) - woken
    if abs(gap) > AGREEMENT_V:
        raise BenchError(f"sweep at code {code}: {gap * 1e3:.2f} mV from the woken VREF at {setting.celsius:g} C")
    return temperature, vref, gap


# TRIM

def nearest_code(low, high, target=TARGET_V):
    """Code whose VREF lies nearest to target, on the straight line through the two
    end codes. Fails when target lies outside them."""
    if not low < high:
        raise BenchError(f"VREF does not rise with the code: {low:.4f} V at code 0, {high:.4f} V at code 127")
    if not low <= target <= high:
        raise BenchError(f"target {target:.4f} V lies outside the trim range {low:.4f} to {high:.4f} V")
    step = (high - low) / (CODES - 1)
    return int(np.clip(round((target - low) / step), 0, CODES - 1)), step


def neighbour(code, low, step, target=TARGET_V):
    """The code beside code on the side of target, by the line through the end codes,
    or the one inside the range at either end."""
    beside = code + 1 if target > low + code * step else code - 1
    if not 0 <= beside < CODES:
        beside = 2 * code - beside
    return beside


@dataclass
class Trim:
    code: int                  # the trimmed code
    computed_code: int         # the code from the line through the end codes
    values: dict               # VREF at 27 C by code
    step: float                # VREF a code, V


def trim(setting):
    ends = operating_points(setting, "ends", [0, CODES - 1])
    code, step = nearest_code(ends[0], ends[CODES - 1])

    # One more run confirms the computed code against its neighbour on the side of the target.
    values = operating_points(setting, "confirm", sorted({code, neighbour(code, ends[0], step)}))
    final = min(values, key=lambda key: abs(values[key] - TARGET_V))
    return Trim(final, code, {**ends, **values}, step)


def run(setting):
    result = trim(setting)
    final, values, step = result.code, result.values, result.step
    temperature, vref, gap = sweep(setting, final)
    return [("code", final),
            ("computed_code", result.computed_code),
            ("vref_v", values[final]),
            ("error_steps", abs(values[final] - TARGET_V) / step),
            ("step_mv", step * 1e3),
            ("vref_code0_v", values[0]),
            ("vref_code127_v", values[CODES - 1]),
            ("tempco_ppm", measure.box_tempco(temperature, vref, SPAN)),
            ("sweep_minus_wake_uv", gap * 1e6),
            ("temperatures", len(temperature))]


def main():
    try:
        setting = Setting.from_environment()
        figures = run(setting)
    except (BenchError, post.BenchError, measure.MeasurementError, rawfile.RawFileError, OSError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
