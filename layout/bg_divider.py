import gdstk

import drawing
from drawing import MET1, MET1_LABEL, MET2, MET2_LABEL, VIA2, MET3, VIA3, MET4, CAPM, RPM, PSDM
from bg_core import Drawing, segment, guard_ring

# RESISTOR ROW
# Each unit of l 215 is drawn as five pieces of l 43 side by side, which LVS merges in series,
# to keep the block near square.
PIECE_W = 0.35
PIECE_L = 43.0
PIECES = 5  # a unit
UNITS = 15
UPPER_UNIT = 7  # XRT, in the middle of the row
SLOT = (-0.095,)  # one licon slot on the centre line, as the kit's 0.35 head
LAND = PIECE_W / 2 - 0.05
HEAD = 2.08
PITCH = 0.83
DUMMIES = 2  # at each end
TRACK = 0.8  # beyond the heads
RING_GAP = 2.0
RING_WIDTH = 0.6
STUB = 1.5  # port stubs beyond the ring

# MIM CAP
CAP_W = CAP_L = 22.0
CAP_GAP = 3.0  # ring to the bottom plate
PLATE = 0.2  # met3 beyond the cap
CUT_INSET = 0.3
TOP_INSET = 0.195  # met4 inside the cap
ISLAND_GAP = 1.5  # cap to the met3 island of the top plate


def mim(draw, x0, y0):
    """XCF, with via2 to its bottom plate below it and a met3 island for its top plate above it."""
    x1, y1 = x0 + CAP_W, y0 + CAP_L
    draw.box(CAPM, x0, y0, x1, y1)
    draw.cuts(VIA3, 0.2, 0.2, x0 + CUT_INSET, y0 + CUT_INSET, x1 - CUT_INSET, y1 - CUT_INSET)
    middle = (x0 + x1) / 2

    # bottom plate, with a strip of via2 below the cap
    strip = y0 - 1.2
    draw.box(MET3, x0 - PLATE, strip - 0.3, x1 + PLATE, y1 + PLATE)
    draw.box(MET2, x0, strip - 0.3, x1, strip + 0.3)
    draw.cuts(VIA2, 0.2, 0.2, x0 + 0.1, strip - 0.2, x1 - 0.1, strip + 0.2)

    # top plate out to its island
    island = y1 + ISLAND_GAP + 0.7
    draw.box(MET4, x0 + TOP_INSET, y0 + TOP_INSET, x1 - TOP_INSET, y1 - TOP_INSET)
    draw.box(MET4, middle - 1.0, y1 - TOP_INSET, middle + 1.0, island + 0.7)
    draw.box(MET3, middle - 1.0, island - 0.7, middle + 1.0, island + 0.7)
    draw.cuts(VIA3, 0.2, 0.2, middle + 0.1, island - 0.5, middle + 0.9, island + 0.5)
    draw.box(MET2, middle - 1.0, island - 0.7, middle, island + 0.7)
    draw.cuts(VIA2, 0.2, 0.2, middle - 0.9, island - 0.5, middle - 0.1, island + 0.5)
    return (x0, strip), (middle - 0.5, island)


# TOP CELL
def build(path):
    library = gdstk.Library("armgap", unit=1e-6, precision=1e-9)
    top = library.new_cell("bg_divider")
    draw = Drawing(top)

    # resistor row
    count = UNITS * PIECES + 2 * DUMMIES
    pads = [segment(draw, index * PITCH, 0, PIECE_W, PIECE_L, SLOT) for index in range(count)]
    left, right = -PIECE_W / 2, (count - 1) * PITCH + PIECE_W / 2
    bottom, ceiling = -HEAD, PIECE_L + HEAD
    draw.box(RPM, left - 0.2, bottom - 0.2, right + 0.2, ceiling + 0.2)
    draw.box(PSDM, left - 0.11, bottom - 0.11, right + 0.11, ceiling + 0.11)
    ring = (left - RING_GAP, bottom - RING_GAP, right + RING_GAP, ceiling + RING_GAP)
    guard_ring(draw, *ring, width=RING_WIDTH)
    tracks = {0: bottom - TRACK, 1: ceiling + TRACK}

    def bridge(a, b):
        (xa, y), (xb, _) = sorted((a, b))
        draw.box(MET1, xa + LAND, y - 0.3, xb - LAND, y + 0.3)

    def link(places, first):
        for index, (place, following) in enumerate(zip(places, places[1:])):
            end = (first + 1 + index) % 2
            bridge(pads[place][end], pads[following][end])

    def to_track(place, end):
        x, y = pads[place][end]
        draw.box(MET1, x - 0.145, y, x + 0.145, tracks[end])
        draw.via1(x, tracks[end])
        return x, tracks[end]

    # dummies tied to VSS at both heads
    for end in (0, 1):
        for first, last, side in ((0, DUMMIES - 1, ring[0]), (count - DUMMIES, count - 1, ring[2])):
            for index in range(first, last):
                bridge(pads[index][end], pads[index + 1][end])
            x, y = pads[first if side < 0 else last][end]
            draw.box(MET1, x, y - 0.3, side, y + 0.3)

    # upper arm, VREF at the top of its right piece
    upper = [DUMMIES + UPPER_UNIT * PIECES + piece for piece in range(PIECES)][::-1]
    link(upper, 1)

    # lower arm, from FB at the bottom of the left end
    # It jumps the upper arm on met2 across the top heads.
    lower = [place for place in range(DUMMIES, count - DUMMIES) if place not in upper]
    split = lower.index(upper[-1] - 1)
    link(lower[:split + 1], 0)
    link(lower[split + 1:], (split + 1) % 2)
    (xa, y), (xb, _) = pads[lower[split]][1], pads[lower[split + 1]][1]
    draw.via1(xa, y)
    draw.via1(xb, y)
    draw.wire(MET2, [(xa, y), (xb, y)])
    bridge(pads[lower[-1]][0], pads[lower[-1] + 1][0])

    # cap to the right of the ring
    plate, island = mim(draw, ring[2] + RING_WIDTH + CAP_GAP, (bottom + ceiling - CAP_L) / 2)

    # FB along the bottom track to the bottom plate, VREF along the top one to the island
    fb_start, fb_end = to_track(lower[0], 0), to_track(upper[-1], 0)
    vref = to_track(upper[0], 1)
    draw.wire(MET2, [fb_start, (plate[0] + 1.0, fb_start[1]), (plate[0] + 1.0, plate[1])])
    draw.wire(MET2, [vref, (island[0], vref[1]), island])

    # ports
    low_edge, high_edge = ring[1] - RING_WIDTH - STUB, ring[3] + RING_WIDTH + STUB
    draw.wire(MET2, [fb_end, (fb_end[0], low_edge)])
    draw.wire(MET2, [vref, (vref[0], high_edge)])
    draw.label(MET2_LABEL, "FB", fb_end[0], low_edge)
    draw.label(MET2_LABEL, "VREF", vref[0], high_edge)
    draw.label(MET1_LABEL, "VSS", ring[0] - RING_WIDTH / 2, (bottom + ceiling) / 2)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return top


if __name__ == "__main__":
    drawing.main("bg_divider", build)
