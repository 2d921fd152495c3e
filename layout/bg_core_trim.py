import gdstk

import drawing
from drawing import MET1, MET1_LABEL, MET2, MET2_LABEL, RPM, PSDM, snap
from bg_core import (Drawing, pnp_array, segment, guard_ring, KIT_GDS, PNP, UNIT, COLUMNS, ROWS, SEGMENT_W,
                     SEGMENT_L, LAND, HEAD, PITCH, DUMMIES)

# RESISTOR ROW
PLACES = 67
R3_PLACES = [61, 50, 39, 27, 16, 5]  # R3_1 to R3_6, from VB
TOP_PLACES = [62, 52, 43, 33, 23, 14, 4]  # R4T_1 to R4T_7, from VR
BOTTOM_PLACES = [place for place in range(PLACES) if place not in R3_PLACES + TOP_PLACES]  # R4B_1 to R4B_54

# TRACKS BEYOND THE HEADS
R3_TRACK = 1.0
TOP_TRACK = 2.0
EXIT = 3.0  # below both tracks, where E2 and E3 turn to met2
RING_BELOW = 3.8
RING_ABOVE = 3.0
RING_SIDE = 1.2
RING_WIDTH = 0.6


def resistor_row(draw, x0, y0):
    count = PLACES + 2 * DUMMIES
    pads = [segment(draw, x0 + index * PITCH, y0) for index in range(count)]
    left, right = x0 - SEGMENT_W / 2, x0 + (count - 1) * PITCH + SEGMENT_W / 2
    bottom, top = y0 - HEAD, y0 + SEGMENT_L + HEAD
    draw.box(RPM, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    draw.box(PSDM, left - 0.11, bottom - 0.11, right + 0.11, top + 0.11)
    ring = (left - RING_SIDE, bottom - RING_BELOW, right + RING_SIDE, top + RING_ABOVE)
    guard_ring(draw, *ring, width=RING_WIDTH)

    def pad(place, end):
        return pads[place + DUMMIES][end]

    def bridge(a, b):
        (xa, y), (xb, _) = sorted((a, b))
        draw.box(MET1, xa + LAND, y - 1.0, xb - LAND, y + 1.0)

    def drop(place, end, distance):
        x, y = pad(place, end)
        y_to = bottom - distance if end == 0 else top + distance
        draw.box(MET1, x - 0.35, y, x + 0.35, y_to)
        draw.via1(x, y_to)
        return x, y_to

    # dummies tied to VSS at both heads
    for end in (0, 1):
        for first, last, side in ((0, DUMMIES - 1, ring[0]), (count - DUMMIES, count - 1, ring[2])):
            for index in range(first, last):
                bridge(pads[index][end], pads[index + 1][end])
            x, y = pads[first if side < x0 else last][end]
            draw.box(MET1, x, y - 1.0, side, y + 1.0)

    # R3 and the top section on their own tracks
    # R3 starts at the bottom head and the top section at the top one, and both alternate from there.
    starts = {}
    for net, places, track, first in (("VB", R3_PLACES, R3_TRACK, 0), ("VR", TOP_PLACES, TOP_TRACK, 1)):
        for index, (place, following) in enumerate(zip(places, places[1:])):
            end = (1 - first + index) % 2
            draw.wire(MET2, [drop(place, end, track), drop(following, end, track)])
        starts[net] = drop(places[0], first, track)

    # rest of R4 from VRT, left to right
    # A link that passes other places runs on met2 over their heads, which reach their tracks on met1.
    for index, (place, following) in enumerate(zip(BOTTOM_PLACES, BOTTOM_PLACES[1:])):
        end = (1 + index) % 2
        if following - place == 1:
            bridge(pad(place, end), pad(following, end))
        else:
            (xa, y), (xb, _) = pad(place, end), pad(following, end)
            draw.via1(xa, y)
            draw.via1(xb, y)
            draw.wire(MET2, [(xa, y), (xb, y)])

    # VRT joins the top section's last head to the first of the rest on the outer track
    vrt = drop(BOTTOM_PLACES[0], 0, TOP_TRACK)
    draw.wire(MET2, [drop(TOP_PLACES[-1], 0, TOP_TRACK), vrt])

    return ring, {**starts, "VRT": vrt, "E2": drop(R3_PLACES[-1], 0, EXIT), "E3": drop(BOTTOM_PLACES[-1], 0, EXIT)}


# TOP CELL
def build(path):
    library = gdstk.Library("armgap", unit=1e-6, precision=1e-9)
    kit = gdstk.read_rawcells(str(KIT_GDS))
    pnp = kit[PNP]
    library.add(pnp)
    top = library.new_cell("bg_core_trim")
    draw = Drawing(top)

    # resistors on top, the pnp array centred under them
    count = PLACES + 2 * DUMMIES
    middle = (count - 1) * PITCH / 2
    array_top = ROWS * UNIT
    resistor_y = array_top + 8.0 + RING_BELOW + RING_WIDTH + HEAD
    ring, ends = resistor_row(draw, 0, resistor_y)
    x0 = snap(middle - COLUMNS * UNIT / 2)
    emitters = pnp_array(draw, pnp, x0, 0)

    # E2 bus between the two active rows
    boundary = 2 * UNIT
    for x, y in emitters["2"]:
        draw.wire(MET2, [(x, y), (x, boundary)])
    feed = x0 - 1.5
    route = array_top + 4.0
    draw.wire(MET2, [(max(x for x, _ in emitters["2"]), boundary), (feed, boundary), (feed, route),
                     (ends["E2"][0], route), ends["E2"]])

    # E3 from the top of Q3, VA to the bottom edge
    (q3,), (q1,) = emitters["3"], emitters["1"]
    bottom = -1.5
    draw.wire(MET2, [q3, (q3[0], route), (ends["E3"][0], route), ends["E3"]])
    draw.wire(MET2, [(ends["E3"][0], route), (ends["E3"][0], bottom)])
    draw.wire(MET2, [q1, (q1[0], bottom)])

    # VRT down the left, VR and VB up to the top edge
    # VB leaves along its track and climbs outside the ring, clear of the top tracks.
    edge = ring[3] + RING_WIDTH + 1.4
    climb = ring[2] + RING_WIDTH + 1.0
    draw.wire(MET2, [ends["VRT"], (ends["VRT"][0], bottom)])
    draw.wire(MET2, [ends["VR"], (ends["VR"][0], edge)])
    draw.wire(MET2, [ends["VB"], (climb, ends["VB"][1]), (climb, edge)])

    # ports
    draw.label(MET2_LABEL, "VA", q1[0], bottom)
    draw.label(MET2_LABEL, "VRT", ends["VRT"][0], bottom)
    draw.label(MET2_LABEL, "E3", ends["E3"][0], bottom)
    draw.label(MET2_LABEL, "VR", ends["VR"][0], edge)
    draw.label(MET2_LABEL, "VB", climb, edge)
    draw.label(MET1_LABEL, "VSS", x0 + 0.4, 0.4)

    # VSS from the pnp sheet to the guard ring
    ring_middle = ring[1] - RING_WIDTH / 2
    for x in (x0 + 0.4, x0 + COLUMNS * UNIT - 0.4):
        draw.box(MET1, x - 0.3, array_top - 0.5, x + 0.3, ring_middle)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return top


if __name__ == "__main__":
    drawing.main("bg_core_trim", build)
