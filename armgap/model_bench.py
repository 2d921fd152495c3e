import dataclasses
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from armgap import model, noise, post, rawfile, stable_point
from sizing import ngspice
from armgap.model import Legs

TEMPERATURES = [-40.0, -25.0, -10.0, 5.0, 20.0, 27.0, 35.0, 50.0, 65.0, 80.0, 95.0, 110.0, 125.0]
SUPPLIES = (1.62, 1.8, 1.98)
EMITTER_CURRENTS = np.geomspace(0.1e-6, 20e-6, 24)
FIT_CURRENTS = (0.15e-6, 12e-6)       # range of the pnp fit, A
FIT_STEP_C = 5.0                       # temperature step of the device sweep
CORE_CURRENT = 4e-6                    # forced into bg_core for R3 and R4, A
OFFSET_STEPS = (-1e-3, -0.5e-3, 0.0, 0.5e-3, 1e-3)  # VA - VB of the pair sweep, V
MISMATCH_COPIES = 24
MIRROR_PASSES = 2
LEG_CLOSURE = 0.01                     # leg 1 of the last pass against the model's I1
SETTLE_BAND = 50e-6                    # VREF change over the last 2 us, V
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


class BenchError(Exception):
    pass


@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    root: Path
    corner: str
    vdd: float
    celsius: float

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set, so this is not a signoff run")
        return cls(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), Path.cwd(), os.environ["SIGNOFF_CORNER"],
                   float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))

    def includes(self, whole_macro=False):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if whole_macro:
            lines += [f".include {self.root / 'spice/armgap_open.spice'}",
                      f".include {self.root / 'spice/armgap.spice'}"]
        return lines


def simulate(setting, name, lines):
    deck = setting.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = deck.with_suffix(".log")
    try:
        text = ngspice.run(deck)
    except RuntimeError as error:
        raise BenchError(str(error)) from None
    for line in text.splitlines():
        if line.lower().startswith("error"):
            raise BenchError(f"{log}: {line.strip()}")

        # A failed operating point silently becomes a transient one, so no DC figure may be read after it.
        if "transient op" in line.lower():
            raise BenchError(f"{log}: the operating point failed ({line.strip()})")


def load(setting, name):
    path = setting.folder / name
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return rawfile.read_single(path)


def control(lines):
    return [".control", "set num_threads=1", "set filetype=binary", *lines, ".endc", ".end"]


# UNIT PNP AND CORE RESISTORS

def pnp_lines():
    lines = []
    for index, current in enumerate(EMITTER_CURRENTS):
        lines += [f"ie{index} 0 e{index} {current:.6e}",
                  f"vc{index} c{index} 0 0",
                  f"vb{index} b{index} 0 0",
                  f"xq{index} c{index} b{index} e{index} {PNP}"]
    return lines


def pnp_saves():
    return [f"v(e{index}) i(vc{index}) i(vb{index})" for index in range(len(EMITTER_CURRENTS))]


def sweep_celsius(plot):
    return plot.real("temp-sweep") if "temp-sweep" in plot.data else plot.real("v(temp-sweep)")


def fit_unit_pnp(plot):
    """The unit pnp fitted to the sweeps of pnp_lines, and its largest Vbe residual."""
    celsius = sweep_celsius(plot)
    vbe = np.column_stack([plot.real(f"e{index}") for index in range(len(EMITTER_CURRENTS))])
    collector = np.abs(np.column_stack([plot.real(f"i(vc{index})") for index in range(len(EMITTER_CURRENTS))]))
    base = np.abs(np.column_stack([plot.real(f"i(vb{index})") for index in range(len(EMITTER_CURRENTS))]))
    emitter = np.broadcast_to(EMITTER_CURRENTS, vbe.shape)
    grid = np.broadcast_to(celsius[:, None], vbe.shape)
    if not np.allclose(collector + base, emitter, rtol=1e-6):
        raise BenchError("collector and base currents of the unit pnp do not add up to its emitter current")

    used = (emitter >= FIT_CURRENTS[0]) & (emitter <= FIT_CURRENTS[1])
    pnp = model.fit_pnp(emitter[used], grid[used], vbe[used], collector[used], base[used])
    residual = pnp.vbe(emitter[used], grid[used]) - vbe[used]
    return pnp, float(np.max(np.abs(residual)))


def devices(setting):
    lines = ["model bench: unit pnp and core resistors against temperature", *setting.includes(), *pnp_lines()]

    # The drawn core, forced at one current in each leg, gives R3 and R4 with their wiring.
    lines += ["xcore va vb vr 0 bg_core",
              f"iva 0 va {CORE_CURRENT:.6e}",
              f"ivb 0 vb {CORE_CURRENT:.6e}",
              f"ivr 0 vr {CORE_CURRENT:.6e}"]

    saves = pnp_saves() + ["v(va) v(vb) v(vr) v(xcore.e2) v(xcore.e3)"]
    lines += control(["save " + " ".join(saves),
                      f"dc temp {TEMPERATURES[0]} {TEMPERATURES[-1]} {FIT_STEP_C}",
                      "write devices.raw"])
    simulate(setting, "devices", lines)

    plot = load(setting, "devices.raw")
    celsius = sweep_celsius(plot)
    pnp, residual = fit_unit_pnp(plot)

    r3 = (plot.real("vb") - plot.real("xcore.e2")) / CORE_CURRENT
    r4 = (plot.real("vr") - plot.real("xcore.e3")) / CORE_CURRENT
    resistor3 = model.fit_resistor(celsius, r3)
    resistor4 = model.fit_resistor(celsius, r4)
    resistor_residual = max(np.max(np.abs(resistor3.at(celsius) / r3 - 1)),
                            np.max(np.abs(resistor4.at(celsius) / r4 - 1)))

    # Q1 and the Q2 bank of the drawn core against the fitted unit
    q1 = plot.real("va") - pnp.vbe(np.full_like(celsius, CORE_CURRENT), celsius)
    q2 = plot.real("xcore.e2") - pnp.vbe(np.full_like(celsius, CORE_CURRENT / model.UNITS), celsius)
    checks = {
        "fit_vbe_uv": residual * 1e6,
        "fit_r_ppm": float(resistor_residual * 1e6),
        "core_q1_uv": float(np.max(np.abs(q1)) * 1e6),
        "core_q2_uv": float(np.max(np.abs(q2)) * 1e6),
    }
    return model.Core(pnp, resistor3, resistor4), checks


# MIRROR, SENSE PAIR AND BUFFER

def mirror(setting, core, points, name):
    """points: (celsius, vdd, legs guess). Each point forces the master current that
    the model asks for, holds VA at the model's Vbe1 and VR at the model's VR, and
    sweeps VA - VB. D2 is held at D1, as the potential matching of the core intends."""
    lines = [f"model bench: mirror legs, sense pair and buffer ({name})", *setting.includes(),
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
             "vr vr 0 1.2",
             "xbuffer vdd 0 vr out out ib pdi pdb bg_buffer",
             "cload out 0 5p",
             "rload out 0 100k"]
    steps = []
    for index, (celsius, vdd, legs) in enumerate(points):
        current = core.branch_current(celsius, legs)
        vr = core.vr(celsius, legs)
        steps += [f"option temp = {celsius}",
                  f"alter vsup dc = {vdd}",
                  f"alter vpdb dc = {vdd}",
                  f"alter va dc = {float(core.pnp.vbe(current, celsius)):.9f}",
                  f"alter vr dc = {vr:.9f}",
                  f"alter isink dc = {current * legs.master:.6e}",
                  f"dc vofs {OFFSET_STEPS[0]} {OFFSET_STEPS[-1]} {OFFSET_STEPS[1] - OFFSET_STEPS[0]}",
                  f"write {name}_{index}.raw i(vl1) i(vl2) i(vl3) i(vl4) i(vmb) v(out) v(vr) v(d1) v(pg)",
                  "destroy all"]
    simulate(setting, name, lines + control(steps))

    measured = []
    for index, (celsius, vdd, legs) in enumerate(points):
        plot = load(setting, f"{name}_{index}.raw")
        offset = plot.real("v-sweep") if "v-sweep" in plot.data else plot.real("v(v-sweep)")
        leg1, leg2, leg3 = plot.real("i(vl1)"), plot.real("i(vl2)"), plot.real("i(vl3)")
        pair = plot.real("i(vmb)")

        pair_offset = balance(offset, pair - leg2, f"{name}_{index}.raw")

        middle = len(offset) // 2
        buffer_offset = float(plot.real("out")[middle] - plot.real("vr")[middle])
        if abs(buffer_offset) > 0.02:
            raise BenchError(f"{name}_{index}.raw: buffer offset {buffer_offset * 1e3:.1f} mV, the buffer is not working")
        forced = legs.master * core.branch_current(celsius, legs)
        measured.append(Point(celsius, vdd,
                              ModelLegs(leg2[middle] / leg1[middle], leg3[middle] / leg1[middle],
                                        pair_offset, buffer_offset, master=forced / leg1[middle]),
                              leg1_a=float(leg1[middle]),
                              leg4_ratio=float(plot.real("i(vl4)")[middle] / leg1[middle])))
    return measured


def balance(offset, excess, source):
    """Vos, where MNb carries exactly the current of leg 2, from a sweep of VA - VB
    and the current of MNb beyond leg 2."""
    if not (np.all(np.diff(excess) > 0) or np.all(np.diff(excess) < 0)):
        raise BenchError(f"{source}: MNb current is not monotonic in VA - VB")
    pair_offset = float(np.interp(0.0, excess, offset) if excess[0] < excess[-1]
                        else np.interp(0.0, excess[::-1], offset[::-1]))
    if not OFFSET_STEPS[0] < pair_offset < OFFSET_STEPS[-1]:
        raise BenchError(f"{source}: the pair balances outside the sweep of VA - VB")
    return pair_offset


@dataclass
class ModelLegs(Legs):
    master: float = 1.0        # master current against leg 1


@dataclass
class Point:
    celsius: float
    vdd: float
    legs: ModelLegs
    leg1_a: float = 0.0
    leg4_ratio: float = 0.0


def settle_legs(setting, core, conditions, name):
    """Run the mirror bench MIRROR_PASSES times, each pass with the master current
    that gave the model's I1 in leg 1 in the pass before."""
    points = [(celsius, vdd, ModelLegs(1.0, 1.0)) for celsius, vdd in conditions]
    for attempt in range(MIRROR_PASSES):
        measured = mirror(setting, core, points, f"{name}{attempt}")
        points = [(point.celsius, point.vdd, point.legs) for point in measured]

    closure = max(abs(point.leg1_a / core.branch_current(point.celsius, point.legs) - 1) for point in measured)
    if closure > LEG_CLOSURE:
        raise BenchError(f"leg 1 of the last mirror pass misses the model's I1 by {closure * 100:.2f} %")
    return measured, closure


# WHOLE MACRO

def macro(setting, conditions):
    lines = ["model bench: whole macro against temperature and supply", *setting.includes(whole_macro=True),
             "vsup vdd 0 {vdd}",
             "vpd pdin 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)",
             "rpd pdin pd 1k",
             "xdut vdd 0 pd vref armgap",
             "cload vref 0 5p",
             "rload vref 0 100k",
             ".save v(vref) v(xdut.xopen.vr)",
             ".option method=gear klu"]
    steps = []
    for index, (celsius, vdd) in enumerate(conditions):
        # Each point starts from power-down, so none inherits a stuck operating point. The supply is
        # altered in place, because alterparam needs a reset, which parses the whole netlist again.
        steps += [f"alter vsup dc = {vdd}",
                  f"alter vpd pwl = [ 0 {vdd} 1u {vdd} 1.01u 0 ]",
                  f"option temp = {celsius}",
                  "tran 20n 30u 0 200n",
                  f"write macro_{index}.raw v(vref) v(xdut.xopen.vr)",
                  "destroy all"]
    simulate(setting, "macro", lines + control(steps))

    results = []
    for index, (celsius, vdd) in enumerate(conditions):
        plot = load(setting, f"macro_{index}.raw")
        time, vref, vr = plot.real("time"), plot.real("vref"), plot.real("xdut.xopen.vr")
        earlier = np.interp(time[-1] - 2e-6, time, vref)
        if not post.VREF_WINDOW[0] <= vref[-1] <= post.VREF_WINDOW[1]:
            raise BenchError(f"macro_{index}.raw: VREF = {vref[-1]:.4f} V at {celsius} C and {vdd} V")
        if abs(vref[-1] - earlier) > SETTLE_BAND:
            raise BenchError(f"macro_{index}.raw: VREF still moves by {abs(vref[-1] - earlier) * 1e6:.0f} uV "
                             f"over the last 2 us at {celsius} C and {vdd} V")
        results.append((float(vref[-1]), float(vr[-1])))
    return results


# MISMATCH OF THE CORE DEVICES

def mismatch(setting, core, legs):
    """Copies of the drawn core, each forced at the stable-point currents, with the
    kit's mismatch switched on. The spread over the copies gives sigma of the unit
    Vbe, of Vbe1 - Vbe2 and of R4/R3."""
    celsius = setting.celsius
    current = core.branch_current(celsius, legs)
    lines = ["model bench: mismatch of the core devices", *setting.includes(),
             "* Mismatch on, in this deck alone.",
             ".param MC_MM_SWITCH=1"]
    for copy in range(MISMATCH_COPIES):
        lines += [f"xcore{copy} va{copy} vb{copy} vr{copy} 0 bg_core",
                  f"iva{copy} 0 va{copy} {current:.6e}",
                  f"ivb{copy} 0 vb{copy} {legs.leg2 * current:.6e}",
                  f"ivr{copy} 0 vr{copy} {legs.leg3 * current:.6e}"]
    saves = [f"v(va{copy}) v(vb{copy}) v(vr{copy}) v(xcore{copy}.e2) v(xcore{copy}.e3)"
             for copy in range(MISMATCH_COPIES)]
    lines += control([f"option temp = {celsius}", "save " + " ".join(saves), "op", "write mismatch.raw"])
    simulate(setting, "mismatch", lines)

    plot = load(setting, "mismatch.raw")
    value = lambda name: np.array([float(plot.real(name.format(copy))[0]) for copy in range(MISMATCH_COPIES)])
    va, vb, vr = value("va{}"), value("vb{}"), value("vr{}")
    e2, e3 = value("xcore{}.e2"), value("xcore{}.e3")
    ratio = ((vr - e3) / legs.leg3) / ((vb - e2) / legs.leg2)
    sigma = {
        "vbe": float(np.std(e3, ddof=1)),
        "difference": float(np.std(va - e2, ddof=1)),
        "ratio": float(np.std(ratio, ddof=1) / np.mean(ratio)),
    }
    if min(sigma.values()) <= 0:
        raise BenchError("mismatch.raw: a device group shows no spread, so the mismatch switch did not act")
    return sigma


# BENCH

def run(setting):
    figures = []
    core, checks = devices(setting)
    figures += list(checks.items())

    conditions = [(celsius, setting.vdd) for celsius in TEMPERATURES]
    conditions += [(setting.celsius, vdd) for vdd in SUPPLIES]
    points, closure = settle_legs(setting, core, conditions, "mirror")
    figures.append(("leg1_closure_pct", closure * 100))
    macro_results = macro(setting, conditions)

    count = len(TEMPERATURES)
    model_vref = np.array([core.vref(point.celsius, point.legs) for point in points])
    model_vr = np.array([core.vr(point.celsius, point.legs) for point in points])
    circuit_vref = np.array([result[0] for result in macro_results])
    circuit_vr = np.array([result[1] for result in macro_results])

    error = (model_vref - circuit_vref)[:count]
    figures += [("err_mv", float(np.max(np.abs(error)) * 1e3)),
                ("vr_err_mv", float(np.max(np.abs(model_vr - circuit_vr)[:count]) * 1e3))]

    supply = slice(count, count + len(SUPPLIES))
    span = SUPPLIES[-1] - SUPPLIES[0]
    figures += [("line_model_mv_v", float((model_vref[supply][-1] - model_vref[supply][0]) / span * 1e3)),
                ("line_circuit_mv_v", float((circuit_vref[supply][-1] - circuit_vref[supply][0]) / span * 1e3))]

    if setting.celsius not in TEMPERATURES:
        raise BenchError(f"corner temperature {setting.celsius} C is not in the temperature list")
    corner_point = points[TEMPERATURES.index(setting.celsius)]
    sigma = mismatch(setting, core, corner_point.legs)
    terms = model.spread(core, setting.celsius, corner_point.legs, sigma["vbe"], sigma["difference"], sigma["ratio"])
    figures += [(f"spread_{name}", value) for name, value in terms.items()]
    figures += [("spread_pct", terms["total_mv"] * 1e-3 / core.vref(setting.celsius, corner_point.legs) * 100)]

    figures += noise.run(setting.folder)

    fit = {"pnp": dataclasses.asdict(core.pnp), "r3": dataclasses.asdict(core.r3), "r4": dataclasses.asdict(core.r4)}
    (setting.folder / "fit.json").write_text(json.dumps(fit, indent=1, default=float) + "\n")

    parameters = stable_parameters(setting, core, corner_point)
    (setting.folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    figures += list(stable_point.departures(parameters).items())

    with open(setting.folder / "curves.csv", "w") as handle:
        handle.write("temperature_c,vref_circuit_v,vref_model_v,vr_circuit_v,vr_model_v\n")
        for index in range(count):
            handle.write(f"{TEMPERATURES[index]},{circuit_vref[index]:.7f},{model_vref[index]:.7f},"
                         f"{circuit_vr[index]:.7f},{model_vr[index]:.7f}\n")
    figures += [("model_minus_circuit_uv", float(value * 1e6)) for value in error]
    return figures


def stable_parameters(setting, core, point):
    """The corner's figures in the symbols of the stable-point derivation. The
    ideality is the one that gives the model's own Vbe1 - Vbe2, so it carries the
    Early effect, the knee and the series resistance of the pnp."""
    celsius, legs = point.celsius, point.legs
    current = core.branch_current(celsius, legs)
    currents = {"q1": current, "q2": legs.leg2 * current / core.units, "q3": legs.leg3 * current}
    beta = {name: float(core.pnp.beta_of(value, celsius)) for name, value in currents.items()}
    alpha = {name: value / (1 + value) for name, value in beta.items()}
    difference = float(core.pnp.vbe(currents["q1"], celsius) - core.pnp.vbe(currents["q2"], celsius))
    vt = float(model.thermal_voltage(celsius))
    ideality = difference / (vt * np.log(core.units * alpha["q1"] / (legs.leg2 * alpha["q2"])))
    return {
        "corner": setting.corner,
        "temperature_c": celsius,
        "vt": vt,
        "units": core.units,
        "ideality": float(ideality),
        "leg2_ratio": float(legs.leg2),
        "leg3_ratio": float(legs.leg3),
        "r3_ohm": float(core.r3.at(celsius)),
        "r4_ohm": float(core.r4.at(celsius)),
        "beta_q1": beta["q1"],
        "beta_q2": beta["q2"],
        "beta_q3": beta["q3"],
        "pair_offset_v": float(legs.pair_offset_v),
        "branch_current_a": float(current),
        "vr_v": core.vr(celsius, legs),
    }


def main():
    try:
        setting = Setting.from_environment()
        figures = run(setting)
    except (BenchError, noise.NoiseError, rawfile.RawFileError, ArithmeticError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
