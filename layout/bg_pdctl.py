import gdstk

import drawing
from drawing import NWELL, snap
from bg_sense import Drawing, Strip, ring, content, CLEAR, RING, BUS, BUS_PITCH

# DEVICES
FIRST_P_W = 1
SECOND_P_W = 2
N_W = 1
GATE_L = 1
DEVICE_GAP = 1.0
WELL_GAP = 1.0  # n-well to the p-tap ring

# EDGES
MARGIN = 2.0  # clear of wells and taps at every side
BUS_LENGTH = 21.0  # at least 20 um for the via2 drops of the macro
BUSES = ["PD", "PDB", "PDI", "VDD"]  # bottom up, above the rings
PORTS = ["VDD", "VSS", "PD", "PDI", "PDB"]


# TOP CELL
def build(path):
    library = gdstk.Library("armgap", unit=1e-6, precision=1e-9)
    top = library.new_cell("bg_pdctl")
    draw = Drawing(top)

    # PFETS IN THEIR N-WELL
    first = Strip(draw, 0, 0, FIRST_P_W, GATE_L, ["PDB", "VDD"], ["PD"], kind="p", lvt=False)
    second = Strip(draw, first.x1 + DEVICE_GAP, 0, SECOND_P_W, GATE_L, ["VDD", "PDI"], ["PDB"], kind="p", lvt=False)
    wx0, wy0, wx1, wy1 = content([first, second])
    wx0, wy0, wx1, wy1 = wx0 - CLEAR, wy0 - CLEAR, wx1 + CLEAR, wy1 + CLEAR
    vdd_bar = ring(draw, wx0, wy0, wx1, wy1, "n")
    well = (wx0 - RING - 0.2, wy0 - RING - 0.2, wx1 + RING + 0.2, wy1 + RING + 0.2)
    draw.box(NWELL, *well)
    vdd_x = wx0 - RING / 2

    # NFETS IN THEIR P-TAP RING
    # Both nfets share the VSS source in the middle of one diffusion.
    x = well[2] + WELL_GAP + RING + CLEAR
    pair = Strip(draw, x, 0, N_W, GATE_L, ["PDB", "VSS", "PDI"], ["PD", "PDB"], lvt=False)
    nx0, ny0, nx1, ny1 = content([pair])
    nx0, ny0, nx1, ny1 = nx0 - CLEAR, ny0 - CLEAR, nx1 + CLEAR, ny1 + CLEAR
    vss_bar = ring(draw, nx0, ny0, nx1, ny1, "p")

    # BUSES
    ring_top = max(well[3], ny1 + RING)
    buses = {net: ring_top + 0.6 + index * BUS_PITCH for index, net in enumerate(BUSES)}
    buses["VSS"] = min(well[1], ny0 - RING) - MARGIN + BUS / 2
    left, right = well[0] - MARGIN, nx1 + RING + MARGIN
    stretch = max(0.0, BUS_LENGTH - (right - left)) / 2
    left, right = snap(left - stretch), snap(right + stretch)

    # WIRING
    first.wire(buses, vdd_bar, {"VDD"})
    second.wire(buses, vdd_bar, {"VDD"})
    draw.riser(vdd_x, vdd_bar, buses["VDD"])
    pair.wire(buses, vss_bar, {"VSS"})
    draw.riser(nx1 + RING / 2, vss_bar, buses["VSS"])

    # PORT BUSES
    draw.port_buses(buses, left, right, PORTS, BUS)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return top


if __name__ == "__main__":
    drawing.main("bg_pdctl", build)
