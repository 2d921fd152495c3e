import json
import re
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from armgap import measure, model, model_bench, post, rawfile, trim_bench, trim_design
from armgap.model_bench import BenchError, Setting, control, load, simulate
from armgap.trim_bench import TARGET_V

CONDITIONS = [-40.0, -25.0, -10.0, 5.0, 20.0, 27.0, 35.0, 50.0, 65.0, 80.0, 95.0, 110.0, 125.0]
FIT_STEP_C = 5.0
CORE_CURRENT = 3e-6            # forced into each leg of bg_core_trim, A
RX_CURRENT = 0.8e-6            # forced into RX, A
RC_CURRENT = 0.45e-6           # forced into RC, A
STRING_LEVELS = (1.15, 1.10)   # VR and VRT held across the string bench, V
STRING_CODES = (0, 64, 127)
MIDDLE_CODE = 64
MIRROR_PASSES = 2
LEG_CLOSURE = 0.01
SAMPLE_DRAWS = 30              # draws of the offsets, as many as the trim bench's samples
DRAW_SEED = 1
FOLLOWER_GUESS = (1.3, 0.0)    # n and Vf before the fit
FOLLOWER_BOUNDS = ([0.5, -0.2], [3.0, 0.2])
FOLLOWER_RATIO = 1.25          # the two currents of the device run of n
MISMATCH_COPIES = 24           # copies of bg_curv with the kit's mismatch on
HOT_C = 125.0                  # the second temperature of the copies
ROOT = Path(__file__).resolve().parents[1]


# NETLISTS

def netlist_text(name):
    return (ROOT / "spice" / f"{name}.spice").read_text()


def branch_resistors(netlist, prefix):
    """Copies of the resistors of bg_curv as the simulated netlist has them, drawn or not,
    on nets of their own. RX runs from SX to VSS and RC from X to EP, so their copies do too."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+bg_curv\b.*?^\.ends", text, flags=re.M | re.S | re.I)
    if not found:
        raise BenchError(f"{netlist} holds no subcircuit bg_curv")
    lines = []
    for line in found.group(0).splitlines():
        fields = line.split("$")[0].split()
        if len(fields) < 5 or not fields[0].upper().startswith("X") or "res_high_po" not in fields[4]:
            continue
        nodes = ["0" if node.upper() == "VSS" else f"{prefix}{node.lower()}" for node in fields[1:4]]
        lines.append(" ".join([f"x{prefix}{fields[0][1:].lower()}", *nodes, *fields[4:]]))
    if not lines:
        raise BenchError(f"{netlist}: bg_curv holds no res_high_po")
    return lines


def counts():
    core, divider = netlist_text("bg_core_trim"), netlist_text("bg_divider")
    return {"r3": trim_design.count(core, r"^XR3_"), "top": trim_design.count(core, r"^XR4T_"),
            "bottom": trim_design.count(core, r"^XR4B_"),
            "upper": trim_design.count(divider, r"^XRT"), "lower": trim_design.count(divider, r"^XRB_")}


# DEVICES

def devices(setting):
    """The unit pnp, the segments of bg_core_trim and the resistors of bg_curv against temperature."""
    lines = ["trim model bench: unit pnp, core segments and branch resistors", *setting.includes(),
             *model_bench.pnp_lines(),
             "xcore core_va core_vb core_vr core_vrt core_e3 0 bg_core_trim",
             f"iva 0 core_va {CORE_CURRENT:.6e}",
             f"ivb 0 core_vb {CORE_CURRENT:.6e}",
             f"ivr 0 core_vr {CORE_CURRENT:.6e}",
             *branch_resistors(setting.netlist, "curv_"),
             f"irx 0 curv_sx {RX_CURRENT:.6e}",
             f"irc 0 curv_x {RC_CURRENT:.6e}",
             "vrc curv_ep 0 0",
             *follower_lines()]
    saves = model_bench.pnp_saves() + ["v(core_vb) v(core_vr) v(core_vrt) v(core_e3) v(xcore.e2) v(curv_sx) v(curv_x)",
                                       "v(follower_low) v(follower_high)"]
    lines += control(["save " + " ".join(saves), f"dc temp {CONDITIONS[0]} {CONDITIONS[-1]} {FIT_STEP_C}",
                      "write devices.raw"])
    simulate(setting, "devices", lines)

    plot = load(setting, "devices.raw")
    celsius = model_bench.sweep_celsius(plot)
    pnp, residual = model_bench.fit_unit_pnp(plot)
    number = counts()
    per_segment = {
        "r3": (plot.real("core_vb") - plot.real("xcore.e2")) / CORE_CURRENT / number["r3"],
        "top": (plot.real("core_vr") - plot.real("core_vrt")) / CORE_CURRENT / number["top"],
        "bottom": (plot.real("core_vrt") - plot.real("core_e3")) / CORE_CURRENT / number["bottom"],
    }
    segment = model.fit_resistor(celsius, per_segment["bottom"])
    r3 = model.fit_resistor(celsius, per_segment["r3"] * number["r3"])
    rx = model.fit_resistor(celsius, plot.real("curv_sx") / RX_CURRENT)
    rc = model.fit_resistor(celsius, plot.real("curv_x") / RC_CURRENT)
    spread = max(float(np.max(np.abs(values / per_segment["bottom"] - 1))) for values in per_segment.values())

    # n of MN2 alone at its own current, from VGS at two currents, at 27 C, printed beside the fit
    slope = (plot.real("follower_high") - plot.real("follower_low")) / (
        model.thermal_voltage(celsius) * np.log(FOLLOWER_RATIO))
    follower_slope = float(np.interp(model.REFERENCE_C, celsius, slope))
    checks = {"fit_vbe_uv": residual * 1e6, "segment_spread_ppm": spread * 1e6,
              "rx_kohm": rx.ohm * 1e-3, "rc_kohm": rc.ohm * 1e-3, "device_slope": follower_slope}
    core = model.Core(pnp, r3, segment)
    return core, segment, rx, rc, follower_slope, checks


def follower_lines():
    """MN2 as a diode with its body on its source, at its current in the branch and 1.25 times it."""
    width, length = trim_design.instance(netlist_text("bg_curv"), "XMN2")
    lines = []
    for name, current in (("low", RC_CURRENT), ("high", RC_CURRENT * FOLLOWER_RATIO)):
        lines += [f"xfollower_{name} follower_{name} follower_{name} 0 0 sky130_fd_pr__nfet_01v8_lvt "
                  f"w={width:g} l={length:g}",
                  f"ifollower_{name} 0 follower_{name} {current:.6e}"]
    return lines


# TAP STRING

def string(setting, levels):
    """bg_trim alone at three codes, VR and VRT held: Rs against temperature and the
    fraction of VR - VRT at each tap."""
    high, low = levels
    lines = ["trim model bench: tap string and tree", *setting.includes(),
             f"vsup vdd 0 {setting.vdd}", f"vr vr 0 {high}", f"vrt vrt 0 {low}"]
    for code in STRING_CODES:
        levels_of_code = trim_bench.levels(code, setting.vdd)
        lines += [f"vt{code}_{bit} t{code}_{bit} 0 {level:g}" for bit, level in enumerate(levels_of_code)]
        lines += [f"vs{code} vr vr{code} 0",
                  f"xtrim{code} vdd 0 vr{code} vrt {' '.join(f't{code}_{bit}' for bit in range(trim_bench.BITS))} "
                  f"vt{code} bg_trim"]
    saves = [f"i(vs{code}) v(vt{code})" for code in STRING_CODES]
    lines += control(["save " + " ".join(saves), f"dc temp {CONDITIONS[0]} {CONDITIONS[-1]} {FIT_STEP_C}",
                      "write string.raw"])
    simulate(setting, "string", lines)

    plot = load(setting, "string.raw")
    celsius = model_bench.sweep_celsius(plot)
    resistance = (high - low) / np.abs(plot.real(f"i(vs{MIDDLE_CODE})"))
    fit = model.fit_resistor(celsius, resistance)
    error = max(float(np.max(np.abs((plot.real(f"vt{code}") - low) / (high - low) * trim_bench.CODES - code)))
                for code in STRING_CODES)
    bow = (plot.real(f"vt{MIDDLE_CODE}") - low) / (high - low) - MIDDLE_CODE / trim_bench.CODES
    checks = {"string_kohm": fit.ohm * 1e-3, "tap_error_steps": error,
              "bow_hot_steps": float(bow[-1] * trim_bench.CODES)}
    return fit, (tuple(map(float, celsius)), tuple(map(float, bow))), checks


# LEGS, BRANCH AND BUFFER

@dataclass
class Point:
    celsius: float
    legs: model_bench.ModelLegs
    branch_a: float = 0.0      # Ic out of VRT
    gain: float = 1.0          # VREF over FB
    leg1_a: float = 0.0
    vm_v: float = 0.0          # the mirror's supply node
    pg_v: float = 0.0          # the mirror's gate
    nb_v: float = 0.0          # the sink bias


def held_levels(trim_core, point, branch_a):
    i1 = trim_core.core.branch_current(point.celsius, point.legs)
    vrt, vr = trim_core.levels(i1, branch_a, point.celsius, point.legs)
    tap = vrt + MIDDLE_CODE / trim_core.taps * (vr - vrt)
    return i1, float(vrt), float(vr), float(tap)


def legs(setting, trim_core, points, name):
    """Mirror, sense pair, branch and buffer with its divider. Each point forces the master
    current that the model asks for, holds VA at the model's Vbe1, VR and VRT at the model's
    levels and VT at the middle tap, and sweeps VA - VB."""
    lines = [f"trim model bench: legs, branch and buffer ({name})", *setting.includes(),
             "vsup vdd 0 1.8",
             "vpdb pdb 0 1.8",
             "vpdi pdi 0 0",
             "xmirror vdd 0 vm pg d1m d2m vrm ibm pdb pdi nb bg_mirror",
             "vl1 d1m d1 0",
             "vl2 d2m d2 0",
             "vl3 vrm vr 0",
             "vl4 ibm ib 0",
             "xsense vm 0 d1 d2s va vb s pdi pg nb bg_sense",
             "vmb d2 d2s 0",
             "ed2 d2 0 d1 0 1",
             "va va 0 0.7",
             "vofs va vb 0",
             "isink pg 0 4u",
             "vr vr 0 1.15",
             "xcurv vm 0 pg nb vrtc pdi bg_curv",
             "vvrt vrtc 0 1.1",
             "vt vt 0 1.12",
             "xbuffer vdd 0 vt fb out ib pdi pdb bg_buffer",
             "xdivider out fb 0 bg_divider",
             "cload out 0 5p",
             "rload out 0 100k"]
    steps = []
    for index, point in enumerate(points):
        i1, vrt, vr, tap = held_levels(trim_core, point, point.branch_a)
        steps += [f"option temp = {point.celsius}",
                  f"alter vsup dc = {setting.vdd}",
                  f"alter vpdb dc = {setting.vdd}",
                  f"alter va dc = {float(trim_core.core.pnp.vbe(i1, point.celsius)):.9f}",
                  f"alter vr dc = {vr:.9f}",
                  f"alter vvrt dc = {vrt:.9f}",
                  f"alter vt dc = {tap:.9f}",
                  f"alter isink dc = {i1 * point.legs.master:.6e}",
                  f"dc vofs {model_bench.OFFSET_STEPS[0]} {model_bench.OFFSET_STEPS[-1]} "
                  f"{model_bench.OFFSET_STEPS[1] - model_bench.OFFSET_STEPS[0]}",
                  f"write {name}_{index}.raw i(vl1) i(vl2) i(vl3) i(vmb) i(vvrt) v(out) v(fb) v(vt) v(vm) v(pg) v(nb)",
                  "destroy all"]
    simulate(setting, name, lines + control(steps))

    measured = []
    for index, point in enumerate(points):
        plot = load(setting, f"{name}_{index}.raw")
        offset = plot.real("v-sweep") if "v-sweep" in plot.data else plot.real("v(v-sweep)")
        leg1, leg2, leg3 = plot.real("i(vl1)"), plot.real("i(vl2)"), plot.real("i(vl3)")
        pair_offset = model_bench.balance(offset, plot.real("i(vmb)") - leg2, f"{name}_{index}.raw")
        middle = len(offset) // 2
        fb, vt, out = plot.real("fb")[middle], plot.real("vt")[middle], plot.real("out")[middle]
        buffer_offset = float(fb - vt)
        if abs(buffer_offset) > 0.02:
            raise BenchError(f"{name}_{index}.raw: buffer offset {buffer_offset * 1e3:.1f} mV, the buffer is not working")
        branch_a = float(abs(plot.real("i(vvrt)")[middle]))
        forced = point.legs.master * trim_core.core.branch_current(point.celsius, point.legs)
        found = model_bench.ModelLegs(leg2[middle] / leg1[middle], leg3[middle] / leg1[middle], pair_offset,
                                      buffer_offset, master=forced / leg1[middle])
        measured.append(Point(point.celsius, found, branch_a, float(out / fb), float(leg1[middle]),
                              float(plot.real("vm")[middle]), float(plot.real("pg")[middle]),
                              float(plot.real("nb")[middle])))
    return measured


def settle(setting, trim_core, name):
    """MIRROR_PASSES runs of the legs bench, each with the master current and the branch
    current that the pass before found."""
    start = trim_core.branch.solve(trim_core.core.pnp, np.array([3e-6]), np.array([model.REFERENCE_C]))[0][0]
    points = [Point(celsius, model_bench.ModelLegs(1.0, 1.0), float(start)) for celsius in CONDITIONS]
    for attempt in range(MIRROR_PASSES):
        points = legs(setting, trim_core, points, f"{name}{attempt}")
    closure = max(abs(point.leg1_a / trim_core.core.branch_current(point.celsius, point.legs) - 1)
                  for point in points)
    if closure > LEG_CLOSURE:
        raise BenchError(f"leg 1 of the last pass misses the model's I1 by {closure * 100:.2f} %")
    return points, closure


def fit_branch(branch, pnp, core, points):
    """n and Vf of the followers from the branch current at each point. The followers sit
    between weak and moderate inversion, where a diode of MN2 alone gives an n near 1.7 and the
    branch then misses by 6 %, so both are fitted and stand as the branch's own terms."""
    celsius = np.array([point.celsius for point in points])
    i1 = np.array([core.branch_current(point.celsius, point.legs) for point in points])
    measured = np.array([point.branch_a for point in points])

    def error(values):
        trial = replace(branch, slope=values[0], follower_v=values[1])
        return np.log(trial.solve(pnp, i1, celsius)[0] / measured)

    found = optimize.least_squares(error, FOLLOWER_GUESS, bounds=FOLLOWER_BOUNDS, x_scale=[0.1, 0.01],
                                   xtol=1e-12, ftol=1e-12)
    fitted = replace(branch, slope=float(found.x[0]), follower_v=float(found.x[1]))
    return fitted, float(np.max(np.abs(np.expm1(error(found.x)))))


# MISMATCH OF THE BRANCH

def branch_mismatch(setting, trim_core, points):
    """Copies of bg_curv with the kit's mismatch on, each at the mirror's supply, gate and sink
    bias and with VRT held as the points at 27 C and at HOT_C give them. The spread of Ic gives the
    branch's group of the offset budget, and the change of each copy's error with temperature
    its flat share."""
    chosen = {name: next(point for point in points if point.celsius == celsius)
              for name, celsius in (("mismatch_middle", model.REFERENCE_C), ("mismatch_hot", HOT_C))}
    held = {}
    for name, point in chosen.items():
        i1 = trim_core.core.branch_current(point.celsius, point.legs)
        held[name] = (i1, float(trim_core.levels(i1, point.branch_a, point.celsius, point.legs)[0]))
    lines = ["trim model bench: mismatch of the branch", *setting.includes(),
             "* Mismatch on, in this deck alone.",
             ".param MC_MM_SWITCH=1",
             "vvm vm 0 1.5",
             "vpg pg 0 1",
             "vnb nb 0 0.7",
             "vpdi pdi 0 0"]
    for copy in range(MISMATCH_COPIES):
        lines += [f"xcurv{copy} vm 0 pg nb vrt{copy} pdi bg_curv", f"vvrt{copy} vrt{copy} 0 1.1"]
    saves = " ".join(f"i(vvrt{copy})" for copy in range(MISMATCH_COPIES))
    named = [f"let copy{copy} = i(vvrt{copy})" for copy in range(MISMATCH_COPIES)]
    written = " ".join(f"copy{copy}" for copy in range(MISMATCH_COPIES))
    steps = [f"save {saves}"]
    for name, point in chosen.items():
        steps += [f"option temp = {point.celsius}", f"alter vvm dc = {point.vm_v:.6f}", f"alter vpg dc = {point.pg_v:.6f}",
                  f"alter vnb dc = {point.nb_v:.6f}",
                  *[f"alter vvrt{copy} dc = {held[name][1]:.6f}" for copy in range(MISMATCH_COPIES)],
                  "op", *named, f"write {name}.raw {written}"]
    simulate(setting, "mismatch", lines + control(steps))

    errors = {}
    for name in chosen:
        plot = load(setting, f"{name}.raw")
        currents = np.abs(np.array([float(plot.real(f"copy{copy}")[0]) for copy in range(MISMATCH_COPIES)]))
        point = chosen[name]
        i1, vrt = held[name]

        # Ic leaves R4 below VRT, so an error in it moves VREF by G dVRT/dIc.
        step = 1e-9
        moved = float(trim_core.levels(i1, point.branch_a + step, point.celsius, point.legs)[0])
        errors[name] = point.gain * (moved - vrt) / step * (currents - np.mean(currents))
    middle, hot = errors["mismatch_middle"], errors["mismatch_hot"]
    if np.std(middle) <= 0:
        raise BenchError("mismatch.raw: the branch currents show no spread, so the mismatch switch did not act")

    ratio = float(np.polyfit(middle, hot, 1)[0])
    share = model.flat_share(ratio, model.kelvin(HOT_C) / model.kelvin(model.REFERENCE_C))
    offset = model.Offset("curvature branch", float(np.std(middle, ddof=1)), abs(float(share)))
    return offset, {"branch_sigma_mv": offset.sigma_v * 1e3, "branch_hot_ratio": ratio,
                    "branch_flat_share": offset.flat_share}


# MODEL

def model_vref(trim_core, point, code):
    i1 = trim_core.core.branch_current(point.celsius, point.legs)
    ic = trim_core.branch.solve(trim_core.core.pnp, np.array([i1]), np.array([point.celsius]))[0][0]
    vrt, vr = trim_core.levels(i1, ic, point.celsius, point.legs)
    tap = vrt + trim_core.fraction(code, point.celsius) * (vr - vrt)
    return float(point.gain * (tap + point.legs.buffer_offset_v))


def model_curve(trim_core, points, code, temperatures):
    """VREF at code, at the temperatures of the points, and interpolated to temperatures."""
    celsius = np.array([point.celsius for point in points])
    values = np.array([model_vref(trim_core, point, code) for point in points])
    return np.interp(temperatures, celsius, values)


# BENCH

def run(setting):
    figures = []
    core, segment, rx, rc, _, checks = devices(setting)
    figures += list(checks.items())

    curv, mirror = netlist_text("bg_curv"), netlist_text("bg_mirror")
    number = counts()
    branch = model.Branch(copy=trim_design.instance(curv, "XMPP")[0] / trim_design.instance(mirror, "XMP1")[0],
                          rx=rx, rc=rc, ctat_copy=trim_design.count(curv, r"^XMP2\w* XC DX VM VM"),
                          slope=FOLLOWER_GUESS[0], follower_v=FOLLOWER_GUESS[1],
                          widths=tuple(trim_design.instance(curv, name)[0]
                                       for name in ("XMNP", "XMN1", "XMNC", "XMN2")))
    gain = (number["upper"] + number["lower"]) / number["lower"]
    trim_core = model.TrimCore(core, segment, number["top"], number["bottom"], branch, gain)

    measured_string, bow, string_checks = string(setting, STRING_LEVELS)
    figures += list(string_checks.items())
    trim_core = replace(trim_core, string=measured_string, bow=bow)

    points, closure = settle(setting, trim_core, "legs")
    figures.append(("leg1_closure_pct", closure * 100))
    fitted, branch_error = fit_branch(branch, core.pnp, core, points)
    trim_core = replace(trim_core, branch=fitted)
    figures += [("follower_slope", fitted.slope), ("follower_mv", fitted.follower_v * 1e3),
                ("branch_fit_pct", branch_error * 100),
                ("gain", float(np.mean([point.gain for point in points])))]

    # TRANSISTORS
    # The whole macro, trimmed and swept as the trim bench does it for a sample.
    circuit_setting = trim_bench.Setting(setting.folder, setting.header, setting.netlist, setting.root,
                                         setting.corner, setting.celsius, setting.vdd, True, False)
    result = trim_bench.trim(circuit_setting)
    temperature, circuit, gap = trim_bench.sweep(circuit_setting, result.code)

    reference = next(point for point in points if point.celsius == model.REFERENCE_C)
    low, high = (model_vref(trim_core, reference, code) for code in (0, trim_bench.CODES - 1))
    model_code, _ = trim_bench.nearest_code(low, high)
    predicted = model_curve(trim_core, points, result.code, temperature)
    own = model_curve(trim_core, points, model_code, temperature)
    error = predicted - circuit
    figures += [("err_mv", float(np.max(np.abs(error)) * 1e3)),
                ("code", result.code),
                ("model_code", model_code),
                ("model_vref_code0_v", low),
                ("model_vref_code127_v", high),
                ("circuit_vref_code0_v", result.values[0]),
                ("circuit_vref_code127_v", result.values[trim_bench.CODES - 1]),
                ("tempco_circuit_ppm", measure.box_tempco(temperature, circuit, trim_bench.SPAN)),
                ("tempco_model_ppm", measure.box_tempco(temperature, predicted, trim_bench.SPAN)),
                ("model_trimmed_tempco_ppm", measure.box_tempco(temperature, own, trim_bench.SPAN)),
                ("sweep_minus_wake_uv", gap * 1e6)]

    # MISMATCH
    branch_offset, mismatch_checks = branch_mismatch(setting, trim_core, points)
    figures += list(mismatch_checks.items())
    offsets = trim_design.offset_groups() + [branch_offset]
    figures.append(("offset_tempco_sigma_ppm", model.trimmed_tempco_sigma(offsets, TARGET_V)))
    draws = model.trimmed_tempco_draws(temperature, own, offsets, SAMPLE_DRAWS, DRAW_SEED)
    figures += [("samples_mean_ppm", float(np.mean(draws))), ("samples_sigma_ppm", float(np.std(draws, ddof=1))),
                ("samples_worst_ppm", float(np.max(draws)))]
    figures += [("model_minus_circuit_uv", float(value * 1e6)) for value in error]

    fit = {"pnp": asdict(core.pnp), "r3": asdict(core.r3), "segment": asdict(segment), "string": asdict(measured_string),
           "branch": {**asdict(fitted), "rx": asdict(rx), "rc": asdict(rc)},
           "points": [{"celsius": point.celsius, **asdict(point.legs), "branch_a": point.branch_a,
                       "gain": point.gain} for point in points]}
    (setting.folder / "fit.json").write_text(json.dumps(fit, indent=1, default=float) + "\n")
    with open(setting.folder / "curves.csv", "w") as handle:
        handle.write("temperature_c,vref_circuit_v,vref_model_v\n")
        for index, value in enumerate(temperature):
            handle.write(f"{value},{circuit[index]:.7f},{predicted[index]:.7f}\n")
    return figures


def main():
    try:
        setting = Setting.from_environment()
        figures = run(setting)
    except (BenchError, trim_bench.BenchError, post.BenchError, measure.MeasurementError, rawfile.RawFileError,
            ArithmeticError, ValueError, OSError) as error:
        print(f"trim model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
