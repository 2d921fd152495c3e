import shutil
from pathlib import Path

import pytest

from armgap import plots
from armgap.plots import PlotError

CASES = Path(__file__).resolve().parent / "cases"
MODEL_FILES = {"vref_temperature": "curves.csv", "noise": "noise_density.csv"}


@pytest.fixture
def runs(tmp_path):
    """A spec folder whose model bench has the case files at every corner."""
    for corner in plots.CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        for name in MODEL_FILES.values():
            shutil.copy(CASES / f"plots_{name}", folder / name)
    return tmp_path / "spec"


def test_model_plots(runs, tmp_path, capsys):
    out = tmp_path / "png"
    assert plots.main([str(runs), str(out), "--only", *MODEL_FILES]) == 0, capsys.readouterr().err
    for name in MODEL_FILES:
        png = out / f"{name}.png"
        assert png.is_file()
        assert 0 < png.stat().st_size < 400_000


@pytest.mark.parametrize("plot", sorted(MODEL_FILES))
def test_missing_corner_is_named(runs, tmp_path, plot):
    missing = runs / "model" / "ff_hot_low" / MODEL_FILES[plot]
    missing.unlink()
    with pytest.raises(PlotError, match=str(missing)):
        plots.PLOTS[plot](runs, tmp_path / "png")


def test_missing_corner_fails_the_command(runs, tmp_path, capsys):
    missing = runs / "model" / "tt" / "curves.csv"
    missing.unlink()
    assert plots.main([str(runs), str(tmp_path / "png")]) == 1
    assert str(missing) in capsys.readouterr().err
    assert not (tmp_path / "png" / "vref_temperature.png").exists()


def test_unparsed_line_is_refused(runs, tmp_path):
    broken = runs / "model" / "ss_cold" / "noise_density.csv"
    broken.write_text(broken.read_text() + "1e5,n/a\n")
    with pytest.raises(PlotError, match="not a number"):
        plots.noise(runs, tmp_path / "png")


def test_short_temperature_sweep_is_refused(runs, tmp_path):
    short = runs / "model" / "ff_hot" / "curves.csv"
    short.write_text("\n".join(short.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(PlotError, match="not -40 to 125 C"):
        plots.vref_temperature(runs, tmp_path / "png")
