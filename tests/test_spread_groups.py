import re
from pathlib import Path

import pytest

from armgap import spread_groups
from armgap.spread_groups import FULL, NONE, REST

CASES = Path(__file__).resolve().parent / "cases"
BLOCK = (CASES / "spread_core.spice").read_text()
MODELS = (CASES / "spread_models.spice",)
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
RESISTOR = "sky130_fd_pr__res_high_po"
STARTUP = "XMU KICK PDI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 $ weak pull-up\n"


def model_of(text, instance):
    line = next(line for line in text.splitlines() if line.split()[:1] == [instance])
    return [word for word in line.split("$")[0].split() if "=" not in word][-1]


# GROUP ASSIGNMENT

@pytest.mark.parametrize("block, instance, group", [
    ("bg_mirror", "XMP0", "mirror"),
    ("bg_mirror", "XMP4", "mirror"),
    ("bg_mirror", "XMPD", REST),
    ("bg_mirror", "XMC3", "cascode"),
    ("bg_mirror", "XMPB", "cascode"),
    ("bg_mirror", "XMPQ", REST),
    ("bg_sense", "XMNA", "sense"),
    ("bg_sense", "xmnb", "sense"),
    ("bg_sense", "XMNR", REST),
    ("bg_amp", "XMNC", "gain"),
    ("bg_amp", "XMPC", "gain"),
    ("bg_amp", "XMNF", REST),
    ("bg_core", "XQ2_8", "pnp"),
    ("bg_core", "XR3_5", "r3_r4"),
    ("bg_core", "XR4_50", "r3_r4"),
    ("bg_buffer", "XC1", "buffer"),
    ("bg_startup", "XMNS", REST),
])
def test_group_of(block, instance, group):
    assert spread_groups.group_of(block, instance) == group


def test_members_of_the_cases():
    found = spread_groups.members({"bg_core": BLOCK, "bg_startup": STARTUP})
    assert found["pnp"] == ["bg_core/XQ1", "bg_core/XQ2_1"]
    assert found["r3_r4"] == ["bg_core/XR3_1", "bg_core/XR4_1"]
    assert found[REST] == ["bg_startup/XMU"]
    assert not found["mirror"]


def test_device_in_two_groups_is_refused(monkeypatch):
    monkeypatch.setitem(spread_groups.GROUPS, "q1", {"bg_core": ["XQ1"]})
    with pytest.raises(SystemExit, match="more than one group"):
        spread_groups.group_of("bg_core", "XQ1")


# DEVICES MOVED

@pytest.mark.parametrize("run, kept, moved", [
    ("pnp", ["XQ1", "XQ2_1"], ["XR3_1", "XR4_1"]),
    ("r3_r4", ["XR3_1", "XR4_1"], ["XQ1", "XQ2_1"]),
    (FULL, ["XQ1", "XQ2_1", "XR3_1", "XR4_1"], []),
    (NONE, [], ["XQ1", "XQ2_1", "XR3_1", "XR4_1"]),
    (REST, [], ["XQ1", "XQ2_1", "XR3_1", "XR4_1"]),
    ("mirror", [], ["XQ1", "XQ2_1", "XR3_1", "XR4_1"]),
])
def test_only_the_group_keeps_kit_models(run, kept, moved):
    text, devices = spread_groups.block_copy(BLOCK, "bg_core", run)
    for instance in kept:
        assert model_of(text, instance).startswith("sky130_fd_pr__")
    for instance in moved:
        assert model_of(text, instance).startswith("nominal_bg_core_")
    assert devices == sorted({model_of(BLOCK, instance) for instance in moved})
    assert model_of(text, "CWA") == "20f"
    assert "$ one segment of R4" in text


def test_full_run_leaves_the_block_alone():
    assert spread_groups.copy_text(BLOCK, "bg_core", FULL, MODELS) == BLOCK


def test_startup_copy_gets_its_own_prefix():
    text, devices = spread_groups.block_copy(STARTUP, "bg_startup", NONE)
    assert devices == ["sky130_fd_pr__pfet_01v8"]
    assert model_of(text, "XMU") == "nominal_bg_startup_pfet_01v8"


# NOMINAL MODELS

def test_copy_defines_mismatch_free_models_once():
    text = spread_groups.copy_text(BLOCK, "bg_core", NONE, MODELS)
    for device in (PNP, RESISTOR):
        name = spread_groups.nominal_name("bg_core", device)
        assert len(re.findall(rf"(?im)^\.subckt\s+{name}\s", text)) == 1
        assert len(re.findall(rf"(?im)^\.ends\s+{name}$", text)) == 1
    assert not re.search(r"(?i)mc_mm_switch", text)
    assert text.count("0*AGAUSS(0,1.0,1)") == 2
    assert not re.search(r"(?im)^\.subckt\s+sky130_fd_pr__", text)


def test_inner_kit_model_is_renamed():
    text = spread_groups.copy_text(BLOCK, "bg_core", "r3_r4", MODELS)
    assert "Qsky130_fd_pr__pnp_05v5_W3p40L3p40 c b e c nominal_pnp_05v5_W3p40L3p40_model" in text
    assert ".model nominal_pnp_05v5_W3p40L3p40_model pnp" in text
    assert "res_high_po" not in text.split("NOMINAL MODELS")[1]


def test_model_without_switch_is_refused():
    text = spread_groups.kit_subcircuit("sky130_fd_pr__cap_mim_m3_1", MODELS)
    with pytest.raises(SystemExit, match="no MC_MM_SWITCH"):
        spread_groups.nominal_subcircuit(text, "sky130_fd_pr__cap_mim_m3_1", "nominal_bg_amp_cap_mim_m3_1")


def test_missing_kit_model_is_refused():
    with pytest.raises(SystemExit, match="0 definitions"):
        spread_groups.kit_subcircuit("sky130_fd_pr__nfet_01v8", MODELS)


def test_kit_model_defined_twice_is_refused():
    with pytest.raises(SystemExit, match="2 definitions"):
        spread_groups.kit_subcircuit(RESISTOR, MODELS * 2)


# DRAWS IN NGSPICE

def operating_point(ngspice, folder, run):
    folder.mkdir()
    (folder / "core_copy.spice").write_text(spread_groups.copy_text(BLOCK, "bg_core", run, MODELS))
    values = dict(re.findall(r"(?m)^(v\(va\)|drop) = (\S+)$", ngspice("spread_draws.cir", folder)))
    return float(values["v(va)"]), float(values["drop"])


def test_kept_devices_draw_as_in_the_full_run(ngspice, tmp_path):
    # XR4_1 draws after both pnps, so it only matches the full run if the nominal pnps still draw.
    full, pnp, resistors, none = (operating_point(ngspice, tmp_path / run, run) for run in (FULL, "pnp", "r3_r4", NONE))
    assert abs(full[0] - none[0]) > 1e-6 and abs(full[1] - none[1]) > 1e-7
    assert pnp[0] == pytest.approx(full[0], abs=1e-10) and pnp[1] == pytest.approx(none[1], abs=1e-10)
    assert resistors[0] == pytest.approx(none[0], abs=1e-10) and resistors[1] == pytest.approx(full[1], abs=1e-10)


# SAMPLES

def write_sample(runs, index, text):
    folder = runs / f"tt_sample_{index}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_samples_are_read_in_order(tmp_path):
    for index in range(1, 11):
        write_sample(tmp_path, index, f"settle_us = 7.0\nvref_v = {1.2 + index / 1000}\n")
    assert spread_groups.read_samples(tmp_path, 10) == pytest.approx([1.2 + index / 1000 for index in range(1, 11)])


@pytest.mark.parametrize("logs, message", [
    ({1: "vref_v = 1.2\n", 2: "vref_v = 1.21\n"}, "2 of 3 samples"),
    ({1: "vref_v = 1.2\n", 2: "vref_v = 1.21\n", 3: "vref_v = 1.22\n", 4: "vref_v = 1.23\n"}, "and 1 others"),
    ({1: "vref_v = 1.2\n", 2: "vref_v = 1.21\n", 3: None}, "no single vref_v"),
    ({1: "vref_v = 1.2\n", 2: "vref_v = 1.21\nvref_v = 1.22\n", 3: "vref_v = 1.22\n"}, "no single vref_v"),
    ({1: "vref_v = 1.2\n", 2: "vref_v = nan\n", 3: "vref_v = 1.22\n"}, "no single vref_v"),
])
def test_failed_or_missing_sample_is_an_error(tmp_path, logs, message):
    for index, text in logs.items():
        if text is None:
            (tmp_path / f"tt_sample_{index}").mkdir()
        else:
            write_sample(tmp_path, index, text)
    with pytest.raises(SystemExit, match=message):
        spread_groups.read_samples(tmp_path, 3)


# TABLE

def test_root_sum_of_squares_and_residual():
    results = {FULL: [1.0, 1.005], "mirror": [1.0, 1.003], "sense": [1.0, 1.004]}
    devices = {"mirror": ["bg_mirror/XMP0"], "sense": ["bg_sense/XMNA", "bg_sense/XMNB"]}
    arguments = type("Arguments", (), {"samples": 2, "seed": 0})
    lines = spread_groups.table(results, 1.0, devices, arguments, "commit 0000000")
    assert "| mirror | 1 | 2.12 |" in lines[4]
    assert "| root sum of squares | 3 | 3.54 |" in lines[6]
    assert "| full run | 3 | 3.54 |" in lines[7]
    assert lines[-1].endswith("1.414 mV rms")


def test_blob_matches_git_hash_object():
    assert spread_groups.blob("hello\n") == "ce01362"
