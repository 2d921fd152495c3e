import importlib.util
from pathlib import Path

import pytest

from test_top import subcircuits

ROOT = Path(__file__).resolve().parents[1]
BITS = 7
TRIM_PORTS = ["vdd", "vss", "pd"] + [f"trim{bit}" for bit in range(BITS)] + ["vref"]


def generator(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "spice" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tap_index(net):
    if net == "vrt":
        return 0
    if net.startswith("t") and net[1:].isdigit():
        return int(net[1:])
    return None


def selected_tap(text, code):
    """Tap that VT reaches through the pfets that code turns on."""
    low = {f"trim{bit}": not (code >> bit) & 1 for bit in range(BITS)}
    low.update({f"trimb{bit}": bool((code >> bit) & 1) for bit in range(BITS)})
    switches = [element for element in subcircuits(text, "bg_trim.spice")["bg_trim"]["elements"]
                if element[0].startswith("xs_") and element[5].endswith("pfet_01v8")]
    node, path = "vt", []
    while tap_index(node) is None:
        on = [element for element in switches if element[3] == node and low.get(element[2], False)]
        if len(on) != 1:
            raise AssertionError(f"code {code}: {len(on)} switches on below {node}")
        node = on[0][1]
        path.append(node)
        if len(path) > BITS:
            raise AssertionError(f"code {code}: no tap after {BITS} levels")
    return tap_index(node)


# GENERATED FILES

@pytest.mark.parametrize("name, function, output", [
    ("bg_core_netlist", "netlist", "bg_core.spice"),
    ("bg_core_netlist", "trim_netlist", "bg_core_trim.spice"),
    ("bg_trim_netlist", "netlist", "bg_trim.spice"),
])
def test_generated_file_matches_its_generator(name, function, output):
    assert getattr(generator(name), function)() == (ROOT / "spice" / output).read_text()


# TAP STRING AND TREE

def test_string_runs_from_vrt_to_vr():
    elements = subcircuits((ROOT / "spice/bg_trim.spice").read_text(), "bg_trim.spice")["bg_trim"]["elements"]
    string = [element for element in elements if element[0].startswith("xrs_")]
    assert len(string) == 128
    assert [element[1] for element in string] == ["vrt"] + [f"t{index}" for index in range(1, 128)]
    assert [element[2] for element in string] == [f"t{index}" for index in range(1, 128)] + ["vr"]


@pytest.mark.parametrize("code", [0, 1, 2, 63, 64, 85, 126, 127])
def test_code_reaches_its_own_tap(code):
    assert selected_tap((ROOT / "spice/bg_trim.spice").read_text(), code) == code


def reached(text, code):
    try:
        return selected_tap(text, code)
    except AssertionError:
        return None


def test_crossed_bits_are_caught():
    text = (ROOT / "spice/bg_trim.spice").read_text()
    crossed = text.replace(" TRIM0 ", " SWAP ").replace(" TRIM1 ", " TRIM0 ").replace(" SWAP ", " TRIM1 ")
    assert any(reached(crossed, code) != code for code in range(128))


def test_crossed_taps_are_caught():
    lines = (ROOT / "spice/bg_trim.spice").read_text().splitlines()
    swap = {"T5": "T6", "T6": "T5"}
    crossed = "\n".join(" ".join([words[0], swap.get(words[1], words[1]), *words[2:]]) if line.startswith("XS_") else line
                        for line, words in ((line, line.split()) for line in lines))
    assert [reached(crossed, code) for code in (4, 5, 6, 7)] == [4, 6, 5, 7]


# TOP LEVEL

def test_trim_top_joins_the_loops():
    text = (ROOT / "spice/armgap_trim.spice").read_text()
    top = subcircuits(text, "armgap_trim.spice")["armgap_trim"]
    assert top["ports"] == TRIM_PORTS
    (element,) = top["elements"]
    assert element[-1] == "armgap_trim_open"
    opened = subcircuits((ROOT / "spice/armgap_trim_open.spice").read_text(), "armgap_trim_open.spice")
    ports = opened["armgap_trim_open"]["ports"]
    assert ports == TRIM_PORTS + ["pg_amp", "pg", "fb", "inn"]
    nets = dict(zip(ports, element[1:-1]))
    assert nets["pg_amp"] == nets["pg"] and nets["fb"] == nets["inn"]
    assert all(nets[port] == port for port in TRIM_PORTS)
