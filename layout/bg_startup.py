import gdstk

import drawing
from drawing import NWELL, POLY, POLYRES, LICON, LI, MCON, MET1, RPM, PSDM, NPC, snap
from bg_sense import Drawing, Strip, ring, content, CLEAR, RING, BUS, BUS_PITCH

# DEVICES
PULL_W, PULL_L = 0.42, 20
SENSE_W, SENSE_L = 3.99, 4
CLAMP_W, CLAMP_L = 1, 1
KICK_W, KICK_L = 2, 1
DEVICE_GAP = 1.0
WELL_GAP = 1.5  # n-well to the nfets and to the resistor

# RESISTOR
SEGMENT_W = 1
SEGMENT_L = 35.87  # three in series read 35.27 kohm at tt, as one of l 110 does
SEGMENTS = 3
END = 2.08  # poly beyond the body at each end
SLOTS = (0.085, 0.275)  # edges of the licon slots, off the centre line
LAND = SEGMENT_W / 2 - 0.05
SEGMENT_PITCH = 2.0
RES_CLEAR = 0.8  # implant of the resistor to the tap ring

# EDGES
MARGIN = 2.0  # clear of wells and taps at every side
BUSES = ["KICK", "PG", "NB", "PDI", "VDD"]  # bottom up, above the ring
PORTS = ["VDD", "VSS", "PG", "NB", "PDI"]


# RESISTOR SEGMENT
# Drawn along x, with the kit's slotted contacts in each head.
def segment(draw, x, y):
    top, right = y + SEGMENT_W, x + SEGMENT_L
    middle = y + SEGMENT_W / 2
    draw.box(POLY, x - END, y, right + END, top)
    draw.box(POLYRES, x, y, right, top)
    draw.box(NPC, x - END - 0.095, y - 0.095, right + END + 0.095, top + 0.095)
    lands = []
    for edge, out in ((x, -1), (right, 1)):
        for inner, outer in (SLOTS, (-SLOTS[1], -SLOTS[0])):
            draw.box(LICON, edge, middle + inner, edge + out * 2.0, middle + outer)
        draw.box(LI, edge - out * 0.08, y, edge + out * END, top)
        draw.cuts(MCON, 0.17, 0.19, edge + out * 0.01, y + 0.08, edge + out * 1.98, top - 0.08)
        draw.box(MET1, edge - out * 0.055, middle - LAND, edge + out * 2.05, middle + LAND)
        lands.append((edge + out * 1.0, middle))
    return lands


# TOP CELL
def build(path):
    library = gdstk.Library("armgap", unit=1e-6, precision=1e-9)
    top = library.new_cell("bg_startup")
    draw = Drawing(top)

    # PULL-UP IN ITS N-WELL
    pull = Strip(draw, 0, 0, PULL_W, PULL_L, ["VDD", "KICK"], ["PDI"], kind="p", lvt=False)
    wx0, wy0, wx1, wy1 = content([pull])
    wx0, wy0, wx1, wy1 = wx0 - CLEAR, wy0 - CLEAR, wx1 + CLEAR, wy1 + CLEAR
    vdd_bar = ring(draw, wx0, wy0, wx1, wy1, "n")
    well = (wx0 - RING - 0.2, wy0 - RING - 0.2, wx1 + RING + 0.2, wy1 + RING + 0.2)
    draw.box(NWELL, *well)
    vdd_x = wx0 - RING / 2

    # NFETS
    # The kick sits at the right end, so that KS can turn right to the resistor head.
    x = well[2] + WELL_GAP
    sense = Strip(draw, x, 0, SENSE_W, SENSE_L, ["VSS", "KICK"], ["NB"], lvt=False)
    clamp = Strip(draw, sense.x1 + DEVICE_GAP, 0, CLAMP_W, CLAMP_L, ["KICK", "VSS"], ["PDI"], lvt=False)
    kick = Strip(draw, clamp.x1 + DEVICE_GAP, 0, KICK_W, KICK_L, ["PG", "KS"], ["KICK"], lvt=False)
    nfets = content([sense, clamp, kick])

    # RESISTOR ABOVE THE DEVICES
    # Every riser from the devices crosses a body, clear of the heads and their bridges.
    body_x = snap(vdd_x - 1.0)
    body_y = snap(max(nfets[3], well[3]) + WELL_GAP)
    lands = [segment(draw, body_x, body_y + index * SEGMENT_PITCH) for index in range(SEGMENTS)]
    rx0, ry0 = body_x - END, body_y
    rx1, ry1 = body_x + SEGMENT_L + END, body_y + (SEGMENTS - 1) * SEGMENT_PITCH + SEGMENT_W
    draw.box(RPM, rx0 - 0.2, ry0 - 0.2, rx1 + 0.2, ry1 + 0.2)
    draw.box(PSDM, rx0 - 0.11, ry0 - 0.11, rx1 + 0.11, ry1 + 0.11)

    # VSS TAP RING AROUND EVERYTHING
    gx0 = min(well[0] - 1.0, nfets[0] - CLEAR, rx0 - RES_CLEAR)
    gy0 = min(well[1] - 1.0, nfets[1] - CLEAR)
    gx1 = max(well[2] + 1.0, nfets[2] + CLEAR, rx1 + RES_CLEAR)
    gy1 = ry1 + RES_CLEAR
    gx0, gy0, gx1, gy1 = (snap(value) for value in (gx0, gy0, gx1, gy1))
    vss_bar = ring(draw, gx0, gy0, gx1, gy1, "p")

    # BUSES
    buses = {net: gy1 + RING + 0.6 + index * BUS_PITCH for index, net in enumerate(BUSES)}
    buses["VSS"] = gy0 - RING - MARGIN + BUS / 2
    left, right = gx0 - RING - MARGIN, gx1 + RING + MARGIN

    # DEVICE WIRING
    pull.wire(buses, vdd_bar, {"VDD"})
    draw.riser(vdd_x, vdd_bar, buses["VDD"])
    sense.wire(buses, vss_bar, {"VSS"})
    clamp.wire(buses, vss_bar, {"VSS"})
    turn = body_y - 0.8
    kick.wire(buses, turn, {"KS"})

    # SNAKE FROM KS TO VSS
    # KS turns right under the first segment, and the last left head ties to the ring above it.
    ks_x = next(centre for centre, net in kick.regions if net == "KS")
    land_x, land_y = lands[0][1]
    draw.box(MET1, ks_x - 0.145, turn - 0.145, land_x + 0.145, turn + 0.145)
    draw.box(MET1, land_x - 0.145, turn - 0.145, land_x + 0.145, land_y)
    for index in range(SEGMENTS - 1):
        end = index % 2
        (xa, ya), (xb, yb) = lands[index][end], lands[index + 1][end]
        draw.box(MET1, xa - 1.0, ya, xb + 1.0, yb)
    last_x, last_y = lands[-1][0 if SEGMENTS % 2 else 1]
    draw.box(MET1, last_x - 0.3, last_y, last_x + 0.3, gy1 + RING)
    draw.cuts(MCON, 0.17, 0.19, last_x - 0.3, gy1 + 0.12, last_x + 0.3, gy1 + RING - 0.12)

    # VSS BAR TO ITS BUS
    for x in (gx0 + 1.0, (gx0 + gx1) / 2, gx1 - 1.0):
        draw.riser(x, vss_bar, buses["VSS"])

    # PORT BUSES
    draw.port_buses(buses, left, right, PORTS, BUS)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return top


if __name__ == "__main__":
    drawing.main("bg_startup", build)
