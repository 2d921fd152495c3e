import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "verilog" / "armgap.v"
BENCH = ROOT / "verilog" / "armgap_tb.v"


def table_cell(text, section, first_cell, column):
    """One cell of the row whose first cell matches, in a section of the datasheet."""
    body = ("\n" + text).split(f"\n## {section}\n", 1)
    if len(body) != 2:
        raise AssertionError(f"the datasheet has no section {section}")
    for line in body[1].split("\n## ", 1)[0].splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] == first_cell:
            return cells[column]
    raise AssertionError(f"section {section} has no row {first_cell}")


def number(cell, unit):
    found = re.fullmatch(rf"([0-9.]+) {unit}", cell)
    if not found:
        raise AssertionError(f"{cell!r} is not a figure in {unit}")
    return float(found.group(1))


def datasheet_figures(text):
    typical = number(table_cell(text, "Extracted macro", "tt", 1), "V")
    wake = number(table_cell(text, "Extracted macro", "tt", 2), "us")
    return typical, wake


def simulate(folder, sources, parameters=()):
    """Compile the sources with Icarus and run them, returning what the bench printed."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("Icarus Verilog is not on PATH")
    image = folder / "bench.vvp"
    compiled = subprocess.run([iverilog, "-g2012", *parameters, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def run_bench(folder, view_text, typical, wake_us):
    view = folder / "armgap.v"
    view.write_text(view_text)
    return simulate(folder, [view, BENCH], [f"-Parmgap_tb.TYPICAL={typical}", f"-Parmgap_tb.WAKE_NS={wake_us * 1000.0}"])


def test_datasheet_figures_are_read():
    text = "## Results\n\n| tt | 1.3000 V | 9.0 us |\n\n## Extracted macro\n\n| Corner | VREF | Settling |\n|---|---|---|\n" \
           "| ss_cold | 1.1000 V | 9.0 us |\n| tt | 1.2000 V | 5.0 us |\n\n## Noise\n\n| tt | 1.4 V | 7.0 us |\n"
    assert datasheet_figures(text) == (1.2, 5.0)


@pytest.mark.parametrize("text", [
    "## Extracted macro\n\n| ss_cold | 1.2 V | 5.0 us |\n",
    "## Extracted macro\n\n| tt | 1.2 mV | 5.0 us |\n",
    "## Extracted macro\n\n| tt | 1.2 V | 5.0 ms |\n",
    "## Results\n\n| tt | 1.2 V | 5.0 us |\n",
])
def test_missing_or_garbled_datasheet_fails(text):
    with pytest.raises(AssertionError):
        datasheet_figures(text)


def test_view_meets_the_datasheet(tmp_path):
    typical, wake = datasheet_figures((ROOT / "doc" / "datasheet.md").read_text())
    output = run_bench(tmp_path, VIEW.read_text(), typical, wake)
    assert output.splitlines()[-2:-1] == ["PASS"], output


@pytest.mark.parametrize("change", [
    ("parameter real WAKE_NS = ", "parameter real WAKE_NS = 2.0 * "),     # wake twice as long
    ("parameter real WAKE_NS = ", "parameter real WAKE_NS = 0.5 * "),     # wake half as long
    ("parameter real VREF_TYPICAL = ", "parameter real VREF_TYPICAL = 0.99 * "),
    ("if (PD === 1'b0) begin", "if (PD === 1'b1) begin"),               # PD sense swapped
    ("VREF = VREF_TYPICAL *", "VREF = $bitstoreal(64'h7ff8_0000_0000_0000) *"),  # unknown while running
])
def test_bench_catches_a_wrong_view(tmp_path, change):
    text = VIEW.read_text()
    assert change[0] in text
    typical, wake = datasheet_figures((ROOT / "doc" / "datasheet.md").read_text())
    output = run_bench(tmp_path, text.replace(change[0], change[1], 1), typical, wake)
    assert "PASS" not in output.splitlines(), output


# ARMGAP_TRIM

TRIM_VIEW = ROOT / "verilog" / "armgap_trim.v"
TRIM_BENCH = ROOT / "verilog" / "armgap_trim_tb.v"


def trim_datasheet_figures(text):
    codes = [number(table_cell(text, "Trim transfer", code, 1), "V") for code in ("0", "64", "127")]
    wake = number(table_cell(text, "Extracted trimmed macro", "tt", 5), "us")
    move = max(number(table_cell(text, "Code change", change, 1), "us") for change in ("0 to 127", "127 to 0"))
    return (*codes, wake, move)


def run_trim_bench(folder, view_text, figures):
    view = folder / "armgap_trim.v"
    view.write_text(view_text)
    code0, code64, code127, wake_us, move_us = figures
    parameters = [f"-Parmgap_trim_tb.CODE0={code0}", f"-Parmgap_trim_tb.CODE64={code64}",
                  f"-Parmgap_trim_tb.CODE127={code127}", f"-Parmgap_trim_tb.WAKE_NS={wake_us * 1000.0}",
                  f"-Parmgap_trim_tb.MOVE_NS={move_us * 1000.0}"]
    return simulate(folder, [view, TRIM_BENCH], parameters)


def test_trim_figures_are_read():
    text = ("## Trim transfer\n\n| Code | VREF |\n|---|---|\n| 0 | 1.1900 V |\n| 64 | 1.2200 V |\n| 127 | 1.2500 V |\n\n"
            "## Code change\n\n| Change | Settling |\n|---|---|\n| 0 to 127 | 2.0 us |\n| 127 to 0 | 3.0 us |\n\n"
            "## Extracted trimmed macro\n\n| Corner | a | b | c | d | Settling |\n|---|---|---|---|---|---|\n"
            "| tt | x | x | x | x | 9.0 us |\n")
    assert trim_datasheet_figures(text) == (1.19, 1.22, 1.25, 9.0, 3.0)


def test_trim_view_meets_the_datasheet(tmp_path):
    figures = trim_datasheet_figures((ROOT / "doc" / "datasheet.md").read_text())
    output = run_trim_bench(tmp_path, TRIM_VIEW.read_text(), figures)
    assert output.splitlines()[-2:-1] == ["PASS"], output


@pytest.mark.parametrize("change", [
    ("parameter real WAKE_NS = ", "parameter real WAKE_NS = 2.0 * "),      # wake twice as long
    ("parameter real VREF_CODE127 = ", "parameter real VREF_CODE127 = 1.01 * "),
    ("wire [6:0] code = {TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};",
     "wire [6:0] code = {TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM0, TRIM1};"),  # two bits crossed
    ("if (PD === 1'b0) begin", "if (PD === 1'b1) begin"),                # PD sense swapped
    ("VREF = target + (start - target) *", "VREF = $bitstoreal(NAN_BITS) + (start - target) *"),
    ("tau_ns = (VREF == VREF) ? MOVE_NS / LN200", "tau_ns = (VREF == VREF) ? 10.0 * MOVE_NS / LN200"),
])
def test_trim_bench_catches_a_wrong_view(tmp_path, change):
    text = TRIM_VIEW.read_text()
    assert change[0] in text
    figures = trim_datasheet_figures((ROOT / "doc" / "datasheet.md").read_text())
    output = run_trim_bench(tmp_path, text.replace(change[0], change[1], 1), figures)
    assert "PASS" not in output.splitlines(), output


# PD LOW FROM THE START

TIED_BENCH = """`timescale 1ns / 1ps
module tied_tb;
    reg pd = 1'b0;
    reg [6:0] trim = 7'd64;
    wire vdd, vss;
    real vref;
    INSTANCE
    initial begin
        #100000;
        if (vref != vref || vref < 1.1 || vref > 1.3) $display("FAIL VREF %f", vref);
        else $display("PASS");
        $finish;
    end
endmodule
"""

TIED_INSTANCES = {
    "armgap": "armgap dut (.VDD(vdd), .VSS(vss), .PD(pd), .VREF(vref));",
    "armgap_trim": "armgap_trim dut (.VDD(vdd), .VSS(vss), .PD(pd), .TRIM0(trim[0]), .TRIM1(trim[1]), "
                   ".TRIM2(trim[2]), .TRIM3(trim[3]), .TRIM4(trim[4]), .TRIM5(trim[5]), .TRIM6(trim[6]), .VREF(vref));",
}


@pytest.mark.parametrize("name", sorted(TIED_INSTANCES))
def test_view_wakes_with_pd_low_from_the_start(tmp_path, name):
    bench = tmp_path / "tied_tb.v"
    bench.write_text(TIED_BENCH.replace("INSTANCE", TIED_INSTANCES[name]))
    output = simulate(tmp_path, [ROOT / "verilog" / f"{name}.v", bench])
    assert "PASS" in output.splitlines(), output
