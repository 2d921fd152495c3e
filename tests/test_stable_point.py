import json
import math
import subprocess
import sys
from pathlib import Path

import pytest
import sympy as sp
from scipy.optimize import root

from armgap import stable_point
from armgap.stable_point import (DESCRIPTIONS, N, R3, R4, Is, VT, Vos, a, alpha1, alpha2, alpha3, b, n)

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "tests" / "cases" / "stable_point_parameters.json"
KELVIN = 273.15
SATURATION = 7e-18  # Is of a unit, which every figure must cancel
TOLERANCE = 1e-7  # in mV or percent
IDEAL = {"leg2_ratio": 1.0, "leg3_ratio": 1.0, "beta_q1": 1e12, "beta_q2": 1e12, "ideality": 1.0,
         "pair_offset_v": 0.0}
STAGES = {
    "legs_mv": ["leg2_ratio", "leg3_ratio"],
    "base_mv": ["beta_q1", "beta_q2"],
    "ideality_mv": ["ideality"],
    "offset_mv": ["pair_offset_v"],
}


def sample():
    return json.loads(SAMPLE.read_text())


def reversed_case():
    """Every term of the sample with its sign turned, at 125 C, with the bench's I1 from the circuit."""
    parameters = {**sample(), "corner": "reversed", "temperature_c": 125.0, "vt": 0.0343092,
                  "leg2_ratio": 0.97, "leg3_ratio": 1.02, "beta_q1": 14.0, "beta_q2": 17.5, "ideality": 0.998,
                  "pair_offset_v": 4e-5}
    parameters["branch_current_a"] = circuit(parameters)[0]
    return parameters


# CIRCUIT SOLVED NUMERICALLY

def alpha(beta):
    return beta / (1 + beta)


def circuit(parameters, r3_scale=1.0, r4_scale=1.0, celsius=None):
    """I1, VR and Vbe3 from a root of the two branch equations in I1 and VA."""
    p = parameters
    if celsius is None:
        celsius = p["temperature_c"]
    vt = p["vt"] * (celsius + KELVIN) / (p["temperature_c"] + KELVIN)
    r3 = p["r3_ohm"] * r3_scale
    r4 = p["r4_ohm"] * r4_scale
    slope = p["ideality"] * vt
    ratio = p["leg2_ratio"]

    def branches(unknowns):
        current, va = unknowns[0] * 1e-6, unknowns[1]
        vb = ratio * current * r3 + slope * math.log(alpha(p["beta_q2"]) * ratio * current / (p["units"] * SATURATION))
        return [va - slope * math.log(alpha(p["beta_q1"]) * current / SATURATION),
                va - vb - p["pair_offset_v"]]

    # hybr reports slow progress once the residual reaches rounding, so the residual is judged instead.
    found = root(branches, [4.0, 0.7], method="hybr")
    assert max(map(abs, branches(found.x))) < 1e-14, found.message
    current = found.x[0] * 1e-6
    vbe3 = slope * math.log(alpha(p["beta_q3"]) * p["leg3_ratio"] * current / SATURATION)
    return current, vbe3 + p["leg3_ratio"] * current * r4, vbe3


def difference(parameters):
    """VR less the classical form with the same Vbe3, in mV."""
    _, vr, vbe3 = circuit(parameters)
    return 1000 * (vr - vbe3 - parameters["r4_ohm"] / parameters["r3_ohm"] * parameters["vt"]
                   * math.log(parameters["units"]))


def reference(parameters):
    """Every figure of departures() from the numeric circuit."""
    figures = {}
    staged = {**parameters, **IDEAL}
    for name, keys in STAGES.items():
        before = difference(staged)
        staged.update({key: parameters[key] for key in keys})
        figures[name] = difference(staged) - before
    figures["departure_mv"] = difference(parameters)

    current, vr, vbe3 = circuit(parameters)
    figures["ptat_ratio"] = (vr - vbe3) / (parameters["vt"] * math.log(parameters["units"]))
    figures["current_closure_pct"] = 100 * (current / parameters["branch_current_a"] - 1)
    for name, scales in [("r3_step", (1.01, 1.0)), ("both_step", (1.01, 1.01))]:
        changed, changed_vr, _ = circuit(parameters, *scales)
        figures[f"{name}_mv"] = 1000 * (changed_vr - vr)
        figures[f"{name}_current_pct"] = 100 * (changed / current - 1)
    for label, celsius in [("cold", -40.0), ("hot", 125.0)]:
        scale = 1 + 100e-6 * (celsius - parameters["temperature_c"])
        held, held_vr, _ = circuit(parameters, celsius=celsius)
        changed, changed_vr, _ = circuit(parameters, r3_scale=scale, celsius=celsius)
        figures[f"tc_{label}_mv"] = 1000 * (changed_vr - held_vr)
        figures[f"tc_{label}_current_pct"] = 100 * (changed / held - 1)
    return figures


def disagreements(model, numeric):
    """Names whose sign or value differs between the derivation and the numeric circuit."""
    assert set(model) <= set(numeric)
    wrong = []
    for name, value in model.items():
        turned = abs(numeric[name]) > TOLERANCE and (value > 0) != (numeric[name] > 0)
        if turned or not math.isclose(value, numeric[name], rel_tol=1e-6, abs_tol=TOLERANCE):
            wrong.append(name)
    return wrong


# KNOWN ANSWER

def test_ideal_core_gives_the_classical_form():
    current, vr, vbe3 = stable_point.stable_point()
    ideal = {a: 1, b: 1, alpha1: 1, alpha2: 1, alpha3: 1, n: 1, Vos: 0}
    assert sp.simplify(sp.expand_log(current.subs(ideal) - VT * sp.log(N) / R3, force=True)) == 0
    classical = n * VT * sp.log(alpha3 * b * VT * sp.log(N) / (R3 * Is)) + R4 / R3 * VT * sp.log(N)
    assert sp.simplify(sp.expand_log(vr.subs(ideal) - classical.subs(ideal), force=True)) == 0
    assert vbe3.subs(ideal).free_symbols == {VT, N, R3, Is}


def test_ideal_core_has_no_departure():
    parameters = {**sample(), **IDEAL, "beta_q1": 900.0, "beta_q2": 900.0}
    parameters["branch_current_a"] = parameters["vt"] * math.log(8) / parameters["r3_ohm"]
    figures = stable_point.departures(parameters)
    for name in ["legs_mv", "base_mv", "ideality_mv", "offset_mv", "departure_mv", "current_closure_pct"]:
        assert figures[name] == pytest.approx(0, abs=1e-12), name
    assert figures["ptat_ratio"] == pytest.approx(parameters["r4_ohm"] / parameters["r3_ohm"], rel=1e-12)
    assert figures["both_step_mv"] == pytest.approx(-1000 * parameters["vt"] * math.log(1.01), rel=1e-12)


def test_terms_add_up_to_the_whole_difference():
    terms, whole = stable_point.split()
    assert sp.simplify(sp.expand_log(sum(terms.values()) - whole, force=True)) == 0
    figures = stable_point.departures(sample())
    assert sum(figures[name] for name in STAGES) == pytest.approx(figures["departure_mv"], rel=1e-12)


def test_figures_cancel_saturation_current():
    for name, expression in stable_point.derivation().items():
        assert Is not in expression.free_symbols, name


# AGAINST THE NUMERIC CIRCUIT

@pytest.mark.parametrize("case", [sample, reversed_case])
def test_every_figure_matches_the_numeric_circuit(case):
    parameters = case()
    model = stable_point.departures(parameters)
    numeric = reference(parameters)
    assert disagreements(model, numeric) == []
    for name in STAGES:
        assert abs(model[name]) > 0.1, f"{name} is too small to test its sign"


def test_reversed_case_turns_every_term():
    forward = stable_point.departures(sample())
    backward = stable_point.departures(reversed_case())
    for name in STAGES:
        assert forward[name] * backward[name] < 0, name


SWAPS = {
    "offset sign": ({Vos: -Vos}, ["offset_mv"]),
    "alpha1 and alpha2": ({alpha1: alpha2, alpha2: alpha1}, ["base_mv", "ideality_mv"]),
    "a and b": ({a: b, b: a}, ["legs_mv"]),
}


@pytest.mark.parametrize("swap", SWAPS)
@pytest.mark.parametrize("case", [sample, reversed_case])
def test_swapped_sign_fails_the_numeric_check(swap, case):
    change, caught = SWAPS[swap]
    parameters = case()
    figures = stable_point.derivation()
    swapped = {name: expression.subs(change, simultaneous=True) for name, expression in figures.items()}
    wrong = disagreements(stable_point.evaluate(swapped, parameters), reference(parameters))
    assert set(caught) <= set(wrong)
    assert disagreements(stable_point.evaluate(figures, parameters), reference(parameters)) == []


# PARAMETERS

@pytest.mark.parametrize("change, message", [
    ({"vt": 25.86}, "vt = 25.86"),
    ({"vt": 0.0300}, "kT/q"),
    ({"beta_q2": "15"}, "beta_q2 must be a finite number"),
    ({"ideality": float("nan")}, "ideality must be a finite number"),
    ({"units": 8.5}, "whole number"),
    ({"pair_offset_v": 0.05}, "pair_offset_v"),
    ({"corner": ""}, "corner must be a name"),
    ({"extra_v": 1.0}, "unknown extra_v"),
    ({"branch_current_a": 4.3e-6}, "misses the bench's"),
])
def test_bad_parameters_are_refused(change, message):
    with pytest.raises(ValueError, match=message):
        stable_point.departures({**sample(), **change})


def test_missing_key_is_refused():
    parameters = sample()
    del parameters["beta_q3"]
    with pytest.raises(ValueError, match="missing beta_q3"):
        stable_point.departures(parameters)


# TABLE

def test_table_of_the_sample(capsys):
    assert stable_point.main([str(SAMPLE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = stable_point.departures(sample())
    header = lines.index("| Departure | Meaning | tt |")
    rows = lines[header + 2:]
    assert [row.split(" | ")[0].removeprefix("| ") for row in rows] == list(DESCRIPTIONS)
    for row, name in zip(rows, DESCRIPTIONS):
        assert row == f"| {name} | {DESCRIPTIONS[name]} | {stable_point.number_text(name, figures[name])} |"
    assert float(rows[0].split(" | ")[2].rstrip(" |")) == pytest.approx(figures["legs_mv"], abs=1e-3)
    assert any(line.startswith("I1 = ") for line in lines[:header])


def test_table_has_a_column_a_corner(tmp_path):
    other = tmp_path / "parameters.json"
    other.write_text(json.dumps(reversed_case()))
    done = subprocess.run([sys.executable, "-m", "armgap.stable_point", str(SAMPLE), str(other)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "| Departure | Meaning | tt | reversed |" in done.stdout
    legs = next(line for line in done.stdout.splitlines() if line.startswith("| legs_mv |"))
    assert len(legs.split(" | ")) == 4


@pytest.mark.parametrize("text, message", [(None, "no such file"), ("{", "not JSON")])
def test_unreadable_file_stops_the_table(tmp_path, text, message):
    path = tmp_path / "parameters.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SystemExit, match=message):
        stable_point.main([str(path)])


def test_same_corner_twice_stops_the_table():
    with pytest.raises(SystemExit, match="more than one parameter set"):
        stable_point.main([str(SAMPLE), str(SAMPLE)])
