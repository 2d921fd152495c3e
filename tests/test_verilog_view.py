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


def run_bench(folder, view_text, typical, wake_us):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("Icarus Verilog is not on PATH")
    view = folder / "armgap.v"
    view.write_text(view_text)
    image = folder / "bench.vvp"
    compiled = subprocess.run([iverilog, "-g2012", f"-Parmgap_tb.TYPICAL={typical}",
                               f"-Parmgap_tb.WAKE_NS={wake_us * 1000.0}", "-o", str(image), str(view), str(BENCH)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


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
