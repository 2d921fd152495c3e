import gdstk

import bg_core
import drawing
import bg_sense
from bg_core import guard_ring
from bg_sense import Strip, SplitPfet, ring, pocket, content, CLEAR, RING, HEAD, WELL_GAP, WELL_RING, BUS, BUS_PITCH
from drawing import MET1, MET2, MET2_LABEL, VIA2, MET3, VIA3, MET4, CAPM, RPM, PSDM

EDGE = 2.1  # clear space beyond the outer rings and wells
BUS_START = 1.4  # first bus above the top of the row
NETS = ["F", "Y", "S", "VM", "PG", "PG_AMP", "PDI", "D2", "VSS"]  # bottom bus first; F and Y are local

# GAIN STAGE
MNC_W, MNC_L = 40.345, 4  # two fingers, 80.69 in all
WELL_SPACE = 4.6  # deep n-well to the n-well of XMPC

# FOLLOWER AND SWITCH
MNF_W, MNF_L = 3.97, 1
MDY_W, MDY_L = 1, 1

# RESISTOR ROW
SEGMENT_W, SEGMENT_L = 1.0, 50.0
SLOTS = (0.085,)  # two contact slots across the head
PITCH = 1.48
RF_SEGMENTS, RZ_SEGMENTS = 5, 32
DUMMIES = 2  # at each end
SIDE_GAP, END_GAP = 1.2, 2.2  # segments to the inside of the guard ring
GUARD = 0.6

# COMPENSATION CAPACITOR
MIM_SIDE = 28.3
PLATE = 0.3  # bottom plate beyond capm
TAB = 1.3  # more bottom plate above capm, for the D2 vias
ISLAND = 1.5  # met3 that brings the top plate down to met2
ISLAND_GAP = 1.6  # island to capm, which keeps it 1.2 um from the bottom plate


class Drawing(bg_sense.Drawing):
    def stack(self, cut, lower, upper, x0, y0, x1, y1):
        """Cuts of 0.2 um between two metals, both 0.1 um beyond them."""
        self.box(lower, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.box(upper, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.cuts(cut, 0.2, 0.2, x0, y0, x1, y1)

    def track(self, y, x0, x1):
        self.box(MET2, x0, y - BUS / 2, x1, y + BUS / 2)


def segment(draw, x, y):
    return bg_core.segment(draw, x, y, SEGMENT_W, SEGMENT_L, SLOTS)


# RESISTOR ROW
def resistor_row(draw, left, top):
    """RF and RZ in one row between two dummies at each end, inside a VSS guard ring whose outer
    top left corner is (left, top). Returns the head pads of the three ends and the ring box."""
    count = RF_SEGMENTS + RZ_SEGMENTS + 2 * DUMMIES
    head = bg_core.HEAD
    land = SEGMENT_W / 2 - 0.05
    x0 = left + GUARD + SIDE_GAP + SEGMENT_W / 2
    y0 = top - GUARD - END_GAP - head - SEGMENT_L
    pads = [segment(draw, x0 + index * PITCH, y0) for index in range(count)]
    body_left, body_right = x0 - SEGMENT_W / 2, x0 + (count - 1) * PITCH + SEGMENT_W / 2
    bottom, upper = y0 - head, y0 + SEGMENT_L + head
    draw.box(RPM, body_left - 0.2, bottom - 0.2, body_right + 0.2, upper + 0.2)
    draw.box(PSDM, body_left - 0.11, bottom - 0.11, body_right + 0.11, upper + 0.11)
    inner = (body_left - SIDE_GAP, bottom - END_GAP, body_right + SIDE_GAP, upper + END_GAP)
    guard_ring(draw, *inner, width=GUARD)

    def bridge(first, second, end):
        (xa, y), (xb, _) = pads[first][end], pads[second][end]
        draw.box(MET1, xa + land, y - 1.0, xb - land, y + 1.0)

    # dummies to VSS at both heads
    for end in (0, 1):
        for first, ring_x in ((0, inner[0]), (count - DUMMIES, inner[2])):
            for index in range(first, first + DUMMIES - 1):
                bridge(index, index + 1, end)
            outer = first if first == 0 else count - 1
            x, y = pads[outer][end]
            draw.box(MET1, x, y - 1.0, ring_x, y + 1.0)

    # RF from F at the top, down to VSS, then RZ from Y at the top to CM at the top
    # Each segment ends at the head where the next one starts, bottom heads after even segments.
    rf = list(range(DUMMIES, DUMMIES + RF_SEGMENTS))
    rz = list(range(rf[-1] + 1, rf[-1] + 1 + RZ_SEGMENTS))
    for chain in (rf, rz):
        for position, (index, following) in enumerate(zip(chain, chain[1:])):
            bridge(index, following, 0 if position % 2 == 0 else 1)
    x, y = pads[rf[-1]][0]
    draw.box(MET1, x - land, inner[1], x + land, y)
    return {"F": pads[rf[0]][1], "Y": pads[rz[0]][1], "CM": pads[rz[-1]][1]}, inner


# COMPENSATION CAPACITOR
def capacitor(draw, left, top):
    """cap_mim_m3_1 whose box has its top left corner at (left, top), with the top plate brought
    down on a met3 island at the left. Returns the top plate's via, the D2 via and the box."""
    island_x = left
    cx0 = island_x + ISLAND + ISLAND_GAP
    cy1 = top - TAB - PLATE
    cx1, cy0 = cx0 + MIM_SIDE, cy1 - MIM_SIDE
    draw.box(CAPM, cx0, cy0, cx1, cy1)
    draw.box(MET3, cx0 - PLATE, cy0 - PLATE, cx1 + PLATE, top)

    # top plate, through via3 to met4 and over to the island
    # met4 covers only a strip of the top plate. Magic counts met4 over the bottom plate as about
    # 68 fF across Cc, which capm shields in silicon.
    draw.cuts(VIA3, 0.2, 0.2, cx0 + 0.7, cy0 + 1.0, cx0 + 1.3, cy1 - 1.0)
    draw.box(MET4, cx0 + 0.5, cy0 + 0.5, cx0 + 1.5, cy1 - 0.5)
    island = (island_x, cy1 - 2.0, island_x + ISLAND, top)
    draw.box(MET3, *island)
    arm_y = cy1 - 1.5
    draw.box(MET4, island[0] + 0.1, arm_y - 0.45, cx0 + 1.0, arm_y + 0.45)
    draw.cuts(VIA3, 0.2, 0.2, island[0] + 0.3, arm_y - 0.25, island[2] - 0.3, arm_y + 0.25)
    landing = (island_x + ISLAND / 2, top - 0.6)
    draw.stack(VIA2, MET2, MET3, landing[0] - 0.3, landing[1] - 0.2, landing[0] + 0.3, landing[1] + 0.2)

    # bottom plate to D2, at the right end of the tab
    d2 = (cx1 - 1.0, top - 0.6)
    draw.stack(VIA2, MET2, MET3, d2[0] - 0.3, d2[1] - 0.2, d2[0] + 0.3, d2[1] + 0.2)
    return landing, d2, (island_x, cy0 - PLATE, cx1 + PLATE, top)


# TOP CELL
def build(path):
    library = gdstk.Library("armgap", unit=1e-6, precision=1e-9)
    top = library.new_cell("bg_amp")
    draw = Drawing(top)
    buses = {net: BUS_START + index * BUS_PITCH for index, net in enumerate(NETS)}

    # The outer well or ring of every group below ends at y = 0 on top.
    # XMNC POCKET
    margin = CLEAR + RING + WELL_GAP + WELL_RING
    mnc = Strip(draw, EDGE + margin, -margin - HEAD - MNC_W, MNC_W, MNC_L,
                ["S", "S", "Y", "S", "S"], [None, "D2", "D2", None])
    geometry = pocket(draw, [mnc], *content([mnc]))

    # XMPC
    mpc = SplitPfet(draw, geometry["deep"][2] + WELL_SPACE, -(CLEAR + RING + 0.2), "Y")

    # XMNF AND XMDY
    x = mpc.well[2] + 1.0 + RING + CLEAR
    strip_top = -(CLEAR + RING + HEAD)
    follower = Strip(draw, x, strip_top - MNF_W, MNF_W, MNF_L, ["PG_AMP", "F"], ["Y"], lvt=False)
    switch = Strip(draw, follower.x1 + 1.0, strip_top - MDY_W, MDY_W, MDY_L, ["Y", "VSS"], ["PDI"], lvt=False)
    nx0, ny0, nx1, ny1 = content([follower, switch])
    vss_bar = ring(draw, nx0 - CLEAR, ny0 - CLEAR, nx1 + CLEAR, ny1 + CLEAR, "p")

    # RF, RZ AND CC
    ends, guard = resistor_row(draw, nx1 + CLEAR + RING + 1.0, 0)
    landing, d2, mim = capacitor(draw, guard[2] + GUARD + 1.5, 0)

    # VSS
    # A strap under the lowest ring ties both rings from below as well, and keeps the bottom edge
    # clear of wells and taps.
    bottom = min(geometry["outer"][1], mpc.well[1], guard[1] - GUARD - 0.125)  # the ring's implant
    strap_y = bottom - EDGE + BUS / 2
    for x in (guard[0] - GUARD / 2, guard[2] + GUARD / 2):
        draw.riser(x, guard[1] - GUARD / 2, strap_y)
        draw.riser(x, guard[3] + GUARD / 2, buses["VSS"])
    draw.riser(nx0 - CLEAR - RING / 2, vss_bar, strap_y)
    draw.riser(nx0 - CLEAR - RING / 2, vss_bar, buses["VSS"])

    # WIRING
    mnc.wire(buses, geometry["bar_y"], {"S"})
    draw.riser(geometry["ring_left"], geometry["bar_y"], buses["S"])
    draw.riser(geometry["vm_x"], geometry["vm_y"], buses["VM"])
    mpc.wire(buses)
    follower.wire(buses, vss_bar, {"VSS"})
    switch.wire(buses, vss_bar, {"VSS"})

    # resistor ends over the guard ring on met2
    for net in ("F", "Y"):
        x, y = ends[net]
        draw.via1(x, y)
        draw.box(MET2, x - 0.16, y, x + 0.16, buses[net])

    # CM above the guard ring to the top plate
    x, y = ends["CM"]
    cm_y = 0.6
    draw.via1(x, y)
    draw.box(MET2, x - 0.16, y, x + 0.16, cm_y + BUS / 2)
    draw.track(cm_y, x - 0.16, landing[0] + 0.2)
    draw.box(MET2, landing[0] - 0.2, landing[1], landing[0] + 0.2, cm_y)

    # D2 on met1 up across the buses below its own
    draw.via1(d2[0] - 0.7, d2[1])
    draw.box(MET2, d2[0] - 0.86, d2[1] - 0.2, d2[0], d2[1] + 0.2)
    draw.riser(d2[0] - 0.7, d2[1], buses["D2"])

    # BUSES
    right = mim[2] + 1.0
    draw.track(buses["F"], follower.regions[1][0] - 0.3, ends["F"][0] + 0.16)
    draw.track(buses["Y"], mnc.regions[2][0] - 0.3, ends["Y"][0] + 0.16)
    draw.track(strap_y, 0, right)
    for net, y in buses.items():
        if net not in ("F", "Y"):
            draw.track(y, 0, right)
            draw.label(MET2_LABEL, net, 1.0, y)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return top


if __name__ == "__main__":
    drawing.main("bg_amp", build)
