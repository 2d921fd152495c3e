import argparse
import functools
import json
import math
import sys
from pathlib import Path

import sympy as sp

KELVIN = 273.15
BOLTZMANN_OVER_CHARGE = 8.617333262e-5  # V/K
STEP = 0.01  # resistor step
TC_DIFFERENCE = 100e-6  # tc of R3 minus tc of R4, per C
TEMPERATURES = {"cold": -40.0, "hot": 125.0}
CLOSURE_LIMIT = 5.0  # percent between the model's I1 and the bench's

# SYMBOLS
N, R3, R4, a, b, n, VT, Is, I1, m = sp.symbols("N R3 R4 a b n VT Is I1 m", positive=True)
alpha1, alpha2, alpha3 = sp.symbols("alpha1:4", positive=True)
Vos, VA, VB = sp.symbols("Vos VA VB", real=True)
s, d, T, T0 = sp.symbols("s d T T0", real=True)  # step, tc difference, kelvin away from the corner and at it
HEATED_CURRENT = sp.Symbol("I1_T", positive=True)  # I1 at T with R3 and R4 drifting alike

# PARAMETERS
# key of parameters.json, symbol, lowest and highest accepted value
KEYS = {
    "corner": None,
    "temperature_c": (T0, -60.0, 175.0),
    "vt": (VT, 0.015, 0.040),
    "units": (N, 2, 64),
    "ideality": (n, 0.95, 1.10),
    "leg2_ratio": (a, 0.5, 2.0),
    "leg3_ratio": (b, 0.5, 2.0),
    "r3_ohm": (R3, 100.0, 1e7),
    "r4_ohm": (R4, 100.0, 1e8),
    "beta_q1": (alpha1, 1.0, 1000.0),
    "beta_q2": (alpha2, 1.0, 1000.0),
    "beta_q3": (alpha3, 1.0, 1000.0),
    "pair_offset_v": (Vos, -0.01, 0.01),
    "branch_current_a": (None, 1e-8, 1e-4),
    "vr_v": (None, 0.3, 1.8),
}

DESCRIPTIONS = {
    "legs_mv": "leg ratios a and b",
    "base_mv": "base currents, alpha1 against alpha2",
    "ideality_mv": "ideality n",
    "offset_mv": "offset of the sense pair",
    "departure_mv": "VR less the classical form, sum of the four above",
    "ptat_ratio": "(VR - Vbe3) / (VT ln N), against R4/R3 in the classical form",
    "current_closure_pct": "model I1 against the bench's I1",
    "r3_step_mv": "VR after R3 rises by 1 %",
    "r3_step_current_pct": "I1 after R3 rises by 1 %",
    "both_step_mv": "VR after R3 and R4 rise by 1 %",
    "both_step_current_pct": "I1 after R3 and R4 rise by 1 %",
    "tc_cold_mv": "VR at -40 C with R3 at 100 ppm/C above R4",
    "tc_cold_current_pct": "I1 at -40 C with R3 at 100 ppm/C above R4",
    "tc_hot_mv": "VR at 125 C with R3 at 100 ppm/C above R4",
    "tc_hot_current_pct": "I1 at 125 C with R3 at 100 ppm/C above R4",
}


class DerivationError(RuntimeError):
    pass


def same(left, right):
    return sp.simplify(sp.expand_log(left - right, force=True)) == 0


# STABLE POINT

VA_BRANCH = n * VT * sp.log(alpha1 * I1 / Is)
VB_BRANCH = a * I1 * R3 + n * VT * sp.log(alpha2 * a * I1 / (N * Is))


@functools.cache
def stable_point():
    """Branch current I1 and VR of the core, with Vbe3 kept whole."""
    # Leg 2 supplies a*I1 into D2, and MNb, a times MNa, draws a*I1 only while VA - VB equals the pair's offset.
    supplied = a * I1
    drawn = a * I1 * sp.exp((VA - VB - Vos) / (m * VT))
    balance = sp.solve(sp.Eq(supplied, drawn), VB)
    if balance != [VA - Vos]:
        raise DerivationError(f"the sense pair balances at VB = {balance}, not at VA - Vos")

    condition = sp.expand(sp.expand_log(VA_BRANCH - VB_BRANCH - Vos, force=True))
    solved = sp.solve(condition, I1)
    current = (n * VT * sp.log(N * alpha1 / (a * alpha2)) - Vos) / (a * R3)
    if len(solved) != 1 or not same(solved[0], current):
        raise DerivationError(f"the stable point solves to {solved}, not to {current}")

    vbe3 = n * VT * sp.log(alpha3 * b * current / Is)
    return current, vbe3 + b * R4 * current, vbe3


# DEPARTURES FROM THE CLASSICAL FORM

IDEAL = {a: 1, b: 1, alpha1: 1, alpha2: 1, n: 1, Vos: 0}
STAGES = {
    "legs_mv": (a, b),
    "base_mv": (alpha1, alpha2),
    "ideality_mv": (n,),
    "offset_mv": (Vos,),
}


@functools.cache
def split():
    """The four terms of VR less the classical form, each checked against the circuit in stages."""
    current, vr, vbe3 = stable_point()
    ratio = R4 / R3
    classical = vbe3 + ratio * VT * sp.log(N)
    whole = vr - classical
    terms = {
        "legs_mv": ratio * VT * (b / a * (sp.log(N) - sp.log(a)) - sp.log(N)),
        "base_mv": b / a * ratio * VT * sp.log(alpha1 / alpha2),
        "ideality_mv": b / a * ratio * (n - 1) * VT * sp.log(N * alpha1 / (a * alpha2)),
        "offset_mv": -b / a * ratio * Vos,
    }
    if not same(sum(terms.values()), whole):
        raise DerivationError("the four terms do not add up to VR less the classical form")

    # Each term is the change of the difference as its parameters leave their ideal values, the earlier ones
    # already left. Vbe3 cancels in the difference, so the terms hold at the actual current of leg 3.
    ideal = dict(IDEAL)
    if not same(whole.subs(ideal), 0):
        raise DerivationError("the ideal core does not give the classical form")
    for name, symbols in STAGES.items():
        before = whole.subs(ideal)
        for symbol in symbols:
            ideal.pop(symbol)
        if not same(whole.subs(ideal) - before, terms[name]):
            raise DerivationError(f"{name} is not the change of the difference at its stage")
    return terms, whole


# RESISTOR DRIFT

@functools.cache
def drift():
    """Changes of VR and of I1 after a step s of R3 or of both, and at T with R3 drifting by d per kelvin more.

    Each change is kept twice: written with the branch current before the change (I1, or I1_T at T), for the
    notes, and with that current solved, for the numbers."""
    current, vr, _ = stable_point()

    # Common drift of R3 and R4 belongs to the design, so only the difference is applied at T. The betas and
    # the pair's offset keep their values at the corner.
    heated = {VT: VT * T / T0}
    cases = {
        "r3_step": ({}, {R3: R3 * (1 + s)}, I1),
        "both_step": ({}, {R3: R3 * (1 + s), R4: R4 * (1 + s)}, I1),
        "tc": (heated, {**heated, R3: R3 * (1 + d * (T - T0))}, HEATED_CURRENT),
    }
    shown, changes = {}, {}
    for name, (before, after, held) in cases.items():
        start = current.subs(before, simultaneous=True)
        factor = sp.simplify(sp.expand_log(current.subs(after, simultaneous=True) / start, force=True))
        if factor.free_symbols & {Is, I1, Vos, alpha1, alpha2}:
            raise DerivationError(f"{name} scales I1 by {factor}, which is not a resistor ratio")
        voltage = n * VT.subs(before) * sp.log(factor) + b * held * sp.simplify(R4.subs(after) * factor - R4)
        whole = vr.subs(after, simultaneous=True) - vr.subs(before, simultaneous=True)
        if not same(voltage.subs(held, start), whole):
            raise DerivationError(f"{name} does not agree with VR solved before and after the change")
        shown[f"{name}_mv"] = voltage
        shown[f"{name}_current_pct"] = sp.simplify(factor - 1)
        changes[f"{name}_mv"], changes[f"{name}_current_pct"] = voltage.subs(held, start), factor - 1
    return shown, changes


@functools.cache
def derivation():
    """Every figure as an expression in its printed unit, free of Is and of I1."""
    terms, whole = split()
    _, vr, vbe3 = stable_point()
    _, changes = drift()
    figures = {name: 1000 * term for name, term in terms.items()}
    figures["departure_mv"] = 1000 * whole
    figures["ptat_ratio"] = sp.simplify(sp.expand_log((vr - vbe3) / (VT * sp.log(N)), force=True))
    figures["r3_step_mv"] = 1000 * changes["r3_step_mv"]
    figures["r3_step_current_pct"] = 100 * changes["r3_step_current_pct"]
    figures["both_step_mv"] = 1000 * changes["both_step_mv"]
    figures["both_step_current_pct"] = 100 * changes["both_step_current_pct"]
    for label in TEMPERATURES:
        figures[f"tc_{label}_mv"] = 1000 * changes["tc_mv"]
        figures[f"tc_{label}_current_pct"] = 100 * changes["tc_current_pct"]
    return figures


# NUMBERS

def checked(parameters):
    """Symbol values from a parameters dict, after every key and range is checked."""
    if not isinstance(parameters, dict):
        raise ValueError(f"parameters must be a dict, not {type(parameters).__name__}")
    missing = sorted(set(KEYS) - set(parameters))
    unknown = sorted(set(parameters) - set(KEYS))
    if missing:
        raise ValueError(f"parameters of {parameters.get('corner', '?')}: missing {', '.join(missing)}")
    if unknown:
        raise ValueError(f"parameters of {parameters['corner']}: unknown {', '.join(unknown)}")
    corner = parameters["corner"]
    if not isinstance(corner, str) or not corner.strip():
        raise ValueError(f"corner must be a name, not {corner!r}")

    values = {}
    for key, (symbol, lowest, highest) in ((key, spec) for key, spec in KEYS.items() if spec):
        value = parameters[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{corner}: {key} must be a finite number, not {value!r}")
        if not lowest <= value <= highest:
            raise ValueError(f"{corner}: {key} = {value:g} lies outside {lowest:g} to {highest:g}")
        if symbol is not None:
            values[symbol] = float(value)

    if parameters["units"] != int(parameters["units"]):
        raise ValueError(f"{corner}: units = {parameters['units']} is not a whole number of pnps")
    for key, symbol in [("beta_q1", alpha1), ("beta_q2", alpha2), ("beta_q3", alpha3)]:
        values[symbol] = values[symbol] / (1 + values[symbol])
    values[T0] = parameters["temperature_c"] + KELVIN

    # A vt in mV or taken at another temperature fails here.
    thermal = BOLTZMANN_OVER_CHARGE * values[T0]
    if abs(values[VT] / thermal - 1) > 0.01:
        raise ValueError(f"{corner}: vt = {values[VT]:g} V, while kT/q at {parameters['temperature_c']:g} C "
                         f"is {thermal:.6g} V")
    return values


def evaluate(figures, parameters):
    """Numbers of a dict of figure expressions, at the corner of parameters."""
    values = checked(parameters)
    corner = parameters["corner"]
    common = {**values, s: STEP, d: TC_DIFFERENCE}
    numbers = {}
    for name, expression in figures.items():
        point = dict(common)
        for label, celsius in TEMPERATURES.items():
            if name.startswith(f"tc_{label}_"):
                point[T] = celsius + KELVIN
        loose = expression.free_symbols - set(point)
        if loose:
            raise ValueError(f"{corner}: {name} needs {', '.join(sorted(map(str, loose)))}")
        number = complex(expression.subs(point).evalf())
        if number.imag or not math.isfinite(number.real):
            raise ValueError(f"{corner}: {name} evaluates to {number}")
        numbers[name] = number.real
    return numbers


def model_current(parameters):
    current, _, _ = stable_point()
    value = float(current.subs(checked(parameters)))
    if not value > 0:
        raise ValueError(f"{parameters['corner']}: the stable point gives I1 = {value:g} A, "
                         f"so the offset outweighs the PTAT voltage")
    return value


def departures(parameters):
    """Every departure of the corner, in mV, percent or as a plain ratio."""
    numbers = evaluate(derivation(), parameters)
    closure = 100 * (model_current(parameters) / parameters["branch_current_a"] - 1)
    if abs(closure) > CLOSURE_LIMIT:
        raise ValueError(f"{parameters['corner']}: the model's I1 misses the bench's by {closure:+.2f} %, "
                         f"beyond {CLOSURE_LIMIT:g} %, so the parameters do not describe one circuit")
    numbers["current_closure_pct"] = closure
    return {name: numbers[name] for name in DESCRIPTIONS}


# REPORT

def equations():
    current, _, _ = stable_point()
    terms, _ = split()
    shown, _ = drift()
    lines = [f"VA = {sp.sstr(VA_BRANCH)}", f"VB = {sp.sstr(VB_BRANCH)}", "VA - VB = Vos",
             f"I1 = {sp.sstr(current)}", "VR = Vbe3 + b*R4*I1", "",
             "VR - (Vbe3 + R4/R3*VT*log(N)) = legs + base + ideality + offset"]
    lines += [f"{name.removesuffix('_mv')} = {sp.sstr(term)}" for name, term in terms.items()]
    lines.append("")
    for name, expression in shown.items():
        case = name.removesuffix("_mv").removesuffix("_current_pct")
        lines.append(f"{case}: " + ("dI1/I1" if name.endswith("_pct") else "dVR") + f" = {sp.sstr(expression)}")
    return lines


def number_text(name, value):
    return f"{value:.4f}" if name.endswith("ratio") else f"{value:+.3f}"


def table(parameter_sets):
    columns = [departures(parameters) for parameters in parameter_sets]
    corners = [parameters["corner"] for parameters in parameter_sets]
    if len(set(corners)) != len(corners):
        raise ValueError(f"more than one parameter set for a corner: {', '.join(corners)}")
    lines = ["| Departure | Meaning | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for name, meaning in DESCRIPTIONS.items():
        lines.append(f"| {name} | {meaning} | "
                     + " | ".join(number_text(name, column[name]) for column in columns) + " |")
    return lines


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SystemExit(f"{path}: not JSON ({error})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m armgap.stable_point",
                                     description="Stable-point equations of the core and their departures by corner.")
    parser.add_argument("files", nargs="+", metavar="FILE", help="parameters.json of the model bench, one a corner")
    arguments = parser.parse_args(argv)
    parameter_sets = [read(path) for path in arguments.files]
    try:
        lines = table(parameter_sets)
    except ValueError as error:
        raise SystemExit(str(error))
    print("```")
    print("\n".join(equations()))
    print("```")
    print()
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
