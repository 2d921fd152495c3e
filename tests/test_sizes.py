import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import netlist, size  # noqa: E402

TABLES = ROOT / "build" / "tables"
SPICE = ROOT / "spice"
CASE = Path(__file__).resolve().parent / "cases" / "netlist_parser.spice"


def case_rows():
    return [
        dict(name="bg_mirror.XMP0", flavour="pfet_01v8", width=2.15, length=4.0, count=2),
        dict(name="bg_mirror.XMP1", flavour="pfet_01v8", width=2.15, length=4.0, count=1),
        dict(name="bg_mirror.XMP2", flavour="pfet_01v8", width=2.15, length=4.0, count=1),
        dict(name="bg_core.XR3", flavour="res_high_po", width=1.0, length=12.63, count=2),
        dict(name="bg_core.XQ1", flavour="pnp_05v5_W3p40L3p40", width=3.4, length=3.4, count=1),
        dict(name="bg_core.XQ2", flavour="pnp_05v5_W3p40L3p40", width=3.4, length=3.4, count=3),
    ]


# PARSER, KNOWN ANSWERS

@pytest.fixture(scope="module")
def case():
    return netlist.parse_files([CASE])


def test_case_scopes_and_comments(case):
    names = sorted(inst.full_name for inst in case.instances)
    assert names == sorted([
        "bg_mirror.xmp0_1", "bg_mirror.xmp0_2", "bg_mirror.xmp1", "bg_mirror.xmp2",
        "bg_core.xr3_1", "bg_core.xr3_2", "bg_core.xq1", "bg_core.xq2a", "bg_core.xq2b", "bg_core.xq2c",
        "armgap_open.xmirror", "armgap_open.xcore", "armgap_open.xmsw",
    ])
    assert set(case.subckts) == {"bg_mirror", "bg_core", "armgap_open"}


def test_case_continuation_lines(case):
    first = next(inst for inst in case.instances if inst.name == "xmp0_1")
    assert first.cell == "sky130_fd_pr__pfet_01v8"
    assert first.nodes == ["pg", "pg", "vdd", "vdd"]
    assert case.value(first, "pd") == pytest.approx(4.98)
    mirror = next(inst for inst in case.instances if inst.name == "xmirror")
    assert mirror.params == {"m": "2"}


def test_case_parameter_values(case):
    second = next(inst for inst in case.instances if inst.name == "xmp0_2")
    assert case.value(second, "w") == pytest.approx(2.15)
    assert case.value(second, "l") == pytest.approx(4.0)
    assert case.value(second, "nf") is None


def test_case_numbers():
    assert netlist.parse_number("4.5u") == pytest.approx(4.5e-6)
    assert netlist.parse_number("2meg") == pytest.approx(2e6)
    assert netlist.parse_number("3M") == pytest.approx(3e-3)
    assert netlist.evaluate("{2*w + 0.5}", {"w": "1.25"}) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        netlist.evaluate("{nowhere}", {})


def test_case_multiplier_is_caught(case):
    problems = netlist.multiplier_violations(case)
    assert len(problems) == 1
    assert "armgap_open.xmirror" in problems[0] and "m=" in problems[0]


def test_case_junction_areas(case):
    problems = netlist.missing_junction_params(case)
    assert len(problems) == 1
    assert "bg_mirror.xmp1" in problems[0]


def test_case_sizes(case):
    problems = netlist.size_mismatches(case, case_rows())
    assert len(problems) == 1
    assert "bg_mirror.xmp2" in problems[0] and "w=2.16" in problems[0]


def test_case_count_and_missing_entry(case):
    rows = case_rows()
    rows[3] = dict(rows[3], count=3)
    problems = netlist.size_mismatches(case, rows)
    assert any("xr3_3 missing" in p for p in problems)
    rows[5] = dict(rows[5], count=2)
    problems = netlist.size_mismatches(case, rows)
    assert any("xq2c" in p and "more instances" in p for p in problems)
    problems = netlist.uncovered_mos(case, case_rows())
    assert len(problems) == 1 and "armgap_open.xmsw" in problems[0]


def test_case_resistor_and_pnp_entries(case):
    assert netlist.uncovered_resistors_and_pnps(case, case_rows()) == []
    rows = [row for row in case_rows() if row["name"] != "bg_core.XR3"]
    problems = netlist.uncovered_resistors_and_pnps(case, rows)
    assert len(problems) == 2
    assert "bg_core.xr3_1" in problems[0] and "bg_core.xr3_2" in problems[1]


def test_case_garbled_netlist():
    with pytest.raises(ValueError):
        netlist.parse_text(".subckt open a b\nX1 a b sky130_fd_pr__nfet_01v8 w=1 l=1\n", "garbled")
    with pytest.raises(ValueError):
        netlist.parse_text("+ w=1\n", "garbled")


# PROJECT NETLISTS AGAINST THE SIZING SCRIPT

# These fail rather than skip when the tables or netlists are missing, because a
# check that can't run must not pass.
_cache = {}


def sizes():
    if "sizes" not in _cache:
        if not (TABLES / "done").exists():
            pytest.fail(f"no tables in {TABLES}: run `make tables` first")
        _cache["sizes"] = size.compute_sizes(TABLES)[0]
    return _cache["sizes"]


def project():
    if "project" not in _cache:
        paths = sorted(SPICE.glob("*.spice"))
        if not paths:
            pytest.fail(f"no netlists in {SPICE}")
        _cache["project"] = netlist.parse_files(paths)
    return _cache["project"]


def test_core_follows_the_classical_form():
    sizes()
    core = size.core_design(size.Tables(TABLES))
    r3 = float(size.thermal_voltage(27.0)) * math.log(8) / 4e-6
    assert core["r3"] == pytest.approx(r3, rel=0.005)
    assert core["r4"] / core["r3"] == pytest.approx(core["r4_segments"] / core["r3_segments"])
    assert 8.0 < core["ratio"] < 11.0
    assert 1.15 < core["vr_t0"] < 1.30


def test_netlist_sizes_match_script():
    problems = netlist.size_mismatches(project(), sizes())
    assert not problems, "\n".join(problems)


def test_every_mos_has_an_entry():
    problems = netlist.uncovered_mos(project(), sizes())
    assert not problems, "\n".join(problems)


def test_every_resistor_and_pnp_has_an_entry():
    problems = netlist.uncovered_resistors_and_pnps(project(), sizes())
    assert not problems, "\n".join(problems)


def test_every_mos_has_junction_areas():
    problems = netlist.missing_junction_params(project())
    assert not problems, "\n".join(problems)


def test_no_multiplier_on_project_subcircuits():
    problems = netlist.multiplier_violations(project())
    assert not problems, "\n".join(problems)
