import argparse
import sys
from pathlib import Path

from sizing import netlist as parser

BLOCKS = ["bg_mirror", "bg_sense", "bg_core", "bg_amp", "bg_startup", "bg_buffer", "bg_pdctl",
          "bg_core_trim", "bg_trim", "bg_curv", "bg_divider"]
MACROS = {
    "armgap": ["bg_mirror", "bg_sense", "bg_core", "bg_amp", "bg_startup", "bg_buffer", "bg_pdctl"],
    "armgap_trim": ["bg_mirror", "bg_sense", "bg_amp", "bg_startup", "bg_buffer", "bg_pdctl", "bg_core_trim",
                    "bg_trim", "bg_curv", "bg_divider"],
}
PNP_CELL_UM = 6.7  # side of the kit's pnp_05v5_W3p40L3p40 cell


def device_area(instance, netlist):
    """Area of one kit device in um2: gate area of a MOS, plate area of a MIM
    capacitor, body area of a poly resistor, and the cell of a pnp."""
    cell = instance.cell.lower()
    if "fet" in cell or "cap_mim" in cell or "res_high_po" in cell:
        width, length = netlist.value(instance, "w"), netlist.value(instance, "l")
        if width is None or length is None:
            raise ValueError(f"{instance.source}: {instance.name} has no w or l")
        return "mos" if "fet" in cell else "capacitor" if "cap_mim" in cell else "resistor", width * length
    if "pnp_05v5_w3p40l3p40" in cell:
        return "pnp", PNP_CELL_UM ** 2
    if cell.startswith("sky130_fd_pr__"):
        raise ValueError(f"{instance.source}: no area rule for {cell}")
    return None, 0.0


def block_areas(folder):
    netlist = parser.parse_files([Path(folder) / f"{block}.spice" for block in BLOCKS])
    areas = {block: {"mos": 0.0, "capacitor": 0.0, "resistor": 0.0, "pnp": 0.0} for block in BLOCKS}
    for instance in netlist.instances:
        if instance.scope not in areas:
            continue
        kind, area = device_area(instance, netlist)
        if kind:
            areas[instance.scope][kind] += area
    return areas


def main(argv=None):
    arguments = argparse.ArgumentParser(description="device area of each block, from its netlist")
    arguments.add_argument("--netlists", default="spice")
    options = arguments.parse_args(argv)
    try:
        areas = block_areas(options.netlists)
    except (OSError, ValueError) as error:
        print(f"armgap.area: {error}", file=sys.stderr)
        return 1
    print("| Block | MOS gates | MIM capacitors | Poly resistors | pnp cells | Total |")
    print("|---|---|---|---|---|---|")
    for block, kinds in areas.items():
        cells = " | ".join(f"{kinds[kind]:.0f}" for kind in ("mos", "capacitor", "resistor", "pnp"))
        print(f"| {block} | {cells} | {sum(kinds.values()):.0f} |")
    for macro, blocks in MACROS.items():
        total = sum(sum(areas[block].values()) for block in blocks)
        print(f"| blocks of {macro} | | | | | {total:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
