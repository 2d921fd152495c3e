import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from armgap import model
from armgap.model import Core, Legs, Pnp, Resistor, REFERENCE_C
from armgap.trim_bench import TARGET_V

ROOT = Path(__file__).resolve().parents[1]
SEGMENT_LENGTH, SEGMENT_WIDTH = 22.35, 2.85  # unit segment of bg_core_trim, um
R3_SEGMENTS_ARMGAP = 5                       # the fit's R3 is that of bg_core
FOLLOWER_SLOPE = 1.3                         # weak-inversion slope n of the lvt followers
ALTERNATIVE_TC = 320e-6                      # R4/R3 tempco of the alternative, per C
REQUIRED_RANGE_V = 24e-3                     # each side of the middle code, at the core

# OFFSET BUDGET
# sigma of VREF by device group from make spread-groups (doc/core.md), scaled by the square
# root of the gate area to the present sizes: mirror mains 519 to 778 um wide, buffer pair doubled.
MIRROR_SIGMA_V = 4.20e-3 * np.sqrt(519.0 / 778.32)
SENSE_SIGMA_V = 2.23e-3
BUFFER_SIGMA_V = 1.17e-3 * np.sqrt(0.5)
# gm/ID of a leg main at its own PTAT current, at 27 and 125 C (one-device run of the design review)
MAIN_GM_OVER_ID = (17.85, 15.13)


# NETLIST

def instance(text, name):
    """(w, l) of one instance line of a SPICE file."""
    match = re.search(rf"^{name}\s.*?\bw=([0-9.]+)\s+l=([0-9.]+)", text, flags=re.M | re.I)
    if not match:
        raise SystemExit(f"{name} not found in the netlist")
    return float(match.group(1)), float(match.group(2))


def count(text, pattern):
    return len(re.findall(pattern, text, flags=re.M))


def design(fit, legs):
    """The trimmed core as the netlists draw it, on the pnp and R3 fitted at one corner.
    Resistors of another shape scale with their squares, heads left out."""
    core_text = (ROOT / "spice/bg_core_trim.spice").read_text()
    curv_text = (ROOT / "spice/bg_curv.spice").read_text()
    divider_text = (ROOT / "spice/bg_divider.spice").read_text()
    mirror_text = (ROOT / "spice/bg_mirror.spice").read_text()

    segment = model.scaled(Resistor(**fit["r3"]), 1.0 / R3_SEGMENTS_ARMGAP)
    square = segment.ohm / (SEGMENT_LENGTH / SEGMENT_WIDTH)

    def shaped(name):
        width, length = instance(curv_text, name)
        return model.scaled(segment, length / width * square / segment.ohm)

    leg_width = instance(mirror_text, "XMP1")[0]
    branch = model.Branch(copy=instance(curv_text, "XMPP")[0] / leg_width,
                         rx=shaped("XRX"), rc=shaped("XRC"),
                         ctat_copy=count(curv_text, r"^XMP2\w* XC DX VM VM"),
                         slope=FOLLOWER_SLOPE,
                         widths=tuple(instance(curv_text, name)[0] for name in ("XMNP", "XMN1", "XMNC", "XMN2")))
    upper, lower = count(divider_text, r"^XRT"), count(divider_text, r"^XRB_")
    pnp = Pnp(**fit["pnp"])
    r3 = count(core_text, r"^XR3_")
    core = Core(pnp, model.scaled(segment, r3), model.scaled(segment, 1))
    return model.TrimCore(core, segment, count(core_text, r"^XR4T_"), count(core_text, r"^XR4B_"),
                         branch, (upper + lower) / lower)


def alternative(trim_core, legs):
    """No branch, and R4 at ALTERNATIVE_TC above R3. The bottom count is searched so that
    the best tap lies nearest the middle code."""
    best = None
    for bottom in range(20, 90):
        candidate = model.TrimCore(trim_core.core, trim_core.segment, trim_core.top, bottom, None,
                                  trim_core.gain, r4_tc_extra=ALTERNATIVE_TC)
        fraction, tempco = model.best_fraction(candidate, legs)
        if best is None or abs(fraction - 0.5) < abs(best[1] - 0.5):
            best = (candidate, fraction, tempco)
    return best


def corner_row(folder):
    fit = json.loads((folder / "fit.json").read_text())
    parameters = json.loads((folder / "parameters.json").read_text())
    legs = Legs(parameters["leg2_ratio"], parameters["leg3_ratio"])
    trim_core = design(fit, legs)

    fraction, best_tempco = model.best_fraction(trim_core, legs)
    code, trimmed_vref, trimmed_tempco = model.trimmed(trim_core, legs, TARGET_V)
    i1, ic, vrt, vr = (float(value[0]) for value in trim_core.nodes(REFERENCE_C, legs))
    spare, spare_fraction, spare_tempco = alternative(trim_core, legs)
    return {
        "corner": parameters["corner"],
        "I1 at 27 C": f"{i1 * 1e6:.3f} uA",
        "Ic at 27 C": f"{ic * 1e6:.3f} uA",
        "factor of VT ln(T/T0) at VR": f"{model.curvature_factor(trim_core, legs):.2f}",
        "best tap": f"{fraction * trim_core.taps:.1f}",
        "core level at the best tap": f"{float(trim_core.tap(fraction * trim_core.taps, REFERENCE_C, legs)[0]):.4f} V",
        "output at the best tap": f"{float(trim_core.vref(fraction * trim_core.taps, REFERENCE_C, legs)[0]):.4f} V",
        "tempco at the best tap": f"{best_tempco:.2f} ppm/C",
        "code for the target": f"{code}",
        "trimmed output": f"{trimmed_vref:.4f} V",
        "trimmed tempco": f"{trimmed_tempco:.2f} ppm/C",
        "step at the output": f"{float(trim_core.step(REFERENCE_C, legs)[0]) * 1e3:.3f} mV",
        "range at the core": f"±{(vr - vrt) / 2 * 1e3:.1f} mV",
        "alternative core level": f"{float(spare.tap(spare_fraction * spare.taps, REFERENCE_C, legs)[0]):.4f} V",
        "alternative tempco": f"{spare_tempco:.2f} ppm/C",
    }, trim_core


def offset_groups():
    temperature_ratio = (125.0 + 273.15) / (REFERENCE_C + 273.15)
    gm_ratio = MAIN_GM_OVER_ID[1] / MAIN_GM_OVER_ID[0] * temperature_ratio
    return [model.Offset("mirror legs", MIRROR_SIGMA_V, model.flat_share(gm_ratio, temperature_ratio)),
            model.Offset("sense pair", SENSE_SIGMA_V, 1.0),
            model.Offset("buffer", BUFFER_SIGMA_V, 1.0)]


def budget(gain, vref):
    offsets = offset_groups()
    rows = [(offset.name, f"{offset.sigma_v * 1e3:.2f} mV", f"{offset.flat_share * 100:.0f} %",
             f"{offset.tempco_ppm(vref):.1f} ppm/C") for offset in offsets]
    rows.append(("root sum of squares", "", "", f"{model.trimmed_tempco_sigma(offsets, vref):.1f} ppm/C"))
    return rows


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m armgap.trim_design",
                                     description="Design figures of armgap_trim from the model fitted at each corner.")
    parser.add_argument("folders", nargs="+", type=Path, help="model bench run folders with fit.json and parameters.json")
    arguments = parser.parse_args(argv)

    columns = []
    for folder in arguments.folders:
        try:
            row, trim_core = corner_row(folder)
        except (OSError, KeyError, ValueError, ArithmeticError) as error:
            print(f"trim design: {folder}: {error}", file=sys.stderr)
            return 1
        columns.append(row)
    gain = trim_core.gain
    names = [name for name in columns[0] if name != "corner"]
    print(table(["Figure"] + [column["corner"] for column in columns],
                [[name] + [column[name] for column in columns] for name in names]))
    print()
    print(f"Divider gain {gain:.5f}, target {TARGET_V:.4f} V, range needed {REQUIRED_RANGE_V * 1e3:.0f} mV each side.")
    print()
    print(table(["Group", "sigma of VREF in armgap", "flat share", "trimmed tempco per sigma"],
                budget(gain, TARGET_V)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
