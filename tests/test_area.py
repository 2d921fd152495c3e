import pytest

from armgap import area


def test_core_devices():
    areas = area.block_areas("spice")
    core = areas["bg_core"]
    assert core["pnp"] == pytest.approx(10 * area.PNP_CELL_UM ** 2)
    assert core["resistor"] == pytest.approx(55 * 2.85 * 22.35)
    assert core["mos"] == 0.0


def test_every_block_has_devices():
    areas = area.block_areas("spice")
    assert set(areas) == set(area.BLOCKS)
    assert all(sum(kinds.values()) > 0 for kinds in areas.values())


def test_unknown_kit_device(tmp_path):
    for block in area.BLOCKS:
        text = f".subckt {block} A B\n"
        if block == "bg_core":
            text += "X1 A B sky130_fd_pr__diode_pw2nd_05v5 area=1\n"
        (tmp_path / f"{block}.spice").write_text(text + ".ends\n")
    with pytest.raises(ValueError, match="no area rule"):
        area.block_areas(tmp_path)
