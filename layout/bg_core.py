import os
from pathlib import Path

import gdstk

import drawing
from drawing import TAP, POLY, POLYRES, LICON, LI, MCON, MET1, MET1_LABEL, VIA1, MET2, MET2_LABEL, RPM, PSDM, NPC, snap

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_GDS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# PNP ARRAY
UNIT = 6.7  # pitch of the kit's cell, which ends in half a collector ring
COLUMNS, ROWS = 7, 4
PAD = 0.4  # half width of an emitter's met2 pad
ROLES = ["D D D D D D D",
         "D 2 2 3 2 2 D",
         "D 2 2 1 2 2 D",
         "D D D D D D D"]  # top row first, D for a dummy

# RESISTOR ARRAY
SEGMENT_W = 2.85
SEGMENT_L = 22.35  # body length that Magic reports, 2.69 kohm at tt
LAND = SEGMENT_W / 2 - 0.05  # half width of a head's met1
HEAD = 2.08  # poly beyond the body at each end, as the kit's cell draws it
SLOTS = (0.26, 0.97)  # inner edges of the licon slots, off the centre line
PITCH = 3.33
DUMMIES = 2  # at each end
PLACES = 55
R3_PLACES = [49, 38, 27, 16, 5]  # R3_1 to R3_5
R4_PLACES = [place for place in range(PLACES) if place not in R3_PLACES]  # R4_1 to R4_50

WIRE = 0.5



class Drawing(drawing.Drawing):
    def via1(self, x, y):
        self.box(MET1, x - 0.35, y - 0.35, x + 0.35, y + 0.35)
        self.box(MET2, x - 0.35, y - 0.35, x + 0.35, y + 0.35)
        self.cuts(VIA1, 0.15, 0.17, x - 0.235, y - 0.235, x + 0.235, y + 0.235)

    def wire(self, layer, points):
        half = WIRE / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


# PNP UNITS
def pnp_array(draw, pnp, x0, y0):
    width, height = COLUMNS * UNIT, ROWS * UNIT
    emitters = {"1": [], "2": [], "3": []}
    holes = []
    for row, line in enumerate(reversed(ROLES)):
        for column, role in enumerate(line.split()):
            left, bottom = x0 + column * UNIT, y0 + row * UNIT
            draw.cell.add(gdstk.Reference(pnp, (left, bottom)))

            # base and collector rings to met1
            for inner, outer in ((0.945, 1.305), (0.13, 0.625)):
                draw.cuts(MCON, 0.17, 0.25, left + inner, bottom + outer + 0.1, left + outer, bottom + UNIT - outer - 0.1)
                draw.cuts(MCON, 0.17, 0.25, left + UNIT - outer, bottom + outer + 0.1, left + UNIT - inner, bottom + UNIT - outer - 0.1)
                draw.cuts(MCON, 0.17, 0.25, left + outer + 0.3, bottom + inner, left + UNIT - outer - 0.3, bottom + outer)
                draw.cuts(MCON, 0.17, 0.25, left + outer + 0.3, bottom + UNIT - outer, left + UNIT - outer - 0.3, bottom + UNIT - inner)

            if role != "D":
                centre = (left + UNIT / 2, bottom + UNIT / 2)
                emitters[role].append(centre)
                holes.append(gdstk.rectangle((left + 1.305, bottom + 1.305), (left + 5.395, bottom + 5.395)))
                draw.box(MET2, centre[0] - PAD, centre[1] - PAD, centre[0] + PAD, centre[1] + PAD)
                draw.cuts(VIA1, 0.15, 0.17, centre[0] - 0.235, centre[1] - 0.235, centre[0] + 0.235, centre[1] + 0.235)

    # collector rings merged across the unit edges
    for column in range(1, COLUMNS):
        x = x0 + column * UNIT
        draw.box(TAP, x - 0.635, y0 + 0.13, x + 0.635, y0 + height - 0.13)
        draw.box(LI, x - 0.625, y0 + 0.13, x + 0.625, y0 + height - 0.13)
    for row in range(1, ROWS):
        y = y0 + row * UNIT
        draw.box(TAP, x0 + 0.13, y - 0.635, x0 + width - 0.13, y + 0.635)
        draw.box(LI, x0 + 0.13, y - 0.625, x0 + width - 0.13, y + 0.625)

    # VSS sheet, open over active emitters
    # The sheet also covers the dummy emitters, which ties them to VSS without a wire.
    sheet = gdstk.rectangle((x0 + 0.13, y0 + 0.13), (x0 + width - 0.13, y0 + height - 0.13))
    for shape in gdstk.boolean(sheet, holes, "not", layer=MET1[0], datatype=MET1[1]):
        draw.cell.add(shape)
    return emitters


# RESISTOR SEGMENTS
def segment(draw, x, y, width=SEGMENT_W, length=SEGMENT_L, slots=SLOTS):
    half = width / 2
    land = half - 0.05  # as LAND at the core's width
    top = y + length
    draw.box(POLY, x - half, y - HEAD, x + half, top + HEAD)
    draw.box(POLYRES, x - half, y, x + half, top)
    draw.box(NPC, x - half - 0.095, y - HEAD - 0.095, x + half + 0.095, top + HEAD + 0.095)
    pads = []
    for edge, out in ((y, -1), (top, 1)):
        for inner in slots:
            for side in (-1, 1):
                draw.box(LICON, x + side * inner, edge, x + side * (inner + 0.19), edge + out * 2.0)
        draw.box(LI, x - half, edge - out * 0.08, x + half, edge + out * HEAD)
        draw.cuts(MCON, 0.17, 0.19, x - half + 0.08, edge + out * 0.01, x + half - 0.08, edge + out * 1.98)
        draw.box(MET1, x - land, edge - out * 0.055, x + land, edge + out * 2.05)
        pads.append((x, edge + out * 1.0))
    return pads


def guard_ring(draw, x0, y0, x1, y1, width=0.6):
    for box in ((x0 - width, y0 - width, x0, y1 + width), (x1, y0 - width, x1 + width, y1 + width),
                (x0, y0 - width, x1, y0), (x0, y1, x1, y1 + width)):
        for layer in (TAP, LI, MET1):
            draw.box(layer, *box)
        draw.box(PSDM, box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
        cut = [box[0] + 0.215, box[1] + 0.215, box[2] - 0.215, box[3] - 0.215]
        draw.cuts(LICON, 0.17, 0.33, *cut)
        draw.cuts(MCON, 0.17, 0.33, *cut)


def resistor_array(draw, x0, y0):
    count = PLACES + 2 * DUMMIES
    pads = [segment(draw, x0 + index * PITCH, y0) for index in range(count)]
    left, right = x0 - SEGMENT_W / 2, x0 + (count - 1) * PITCH + SEGMENT_W / 2
    bottom, top = y0 - HEAD, y0 + SEGMENT_L + HEAD
    draw.box(RPM, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    draw.box(PSDM, left - 0.11, bottom - 0.11, right + 0.11, top + 0.11)
    channel = {0: bottom - 1.0, 1: top + 1.0}  # met2 tracks beyond the heads
    guard_ring(draw, left - 1.2, bottom - 2.2, right + 1.2, top + 2.2)

    def pad(place, end):
        return pads[place + DUMMIES][end]

    def bridge(a, b):
        (xa, y), (xb, _) = sorted((a, b))
        draw.box(MET1, xa + LAND, y - 1.0, xb - LAND, y + 1.0)

    # dummies tied to VSS at both heads
    for end in (0, 1):
        for first, last, ring in ((0, DUMMIES - 1, left - 1.2), (count - DUMMIES, count - 1, right + 1.2)):
            for index in range(first, last):
                bridge(pads[index][end], pads[index + 1][end])
            x, y = pads[first if ring < x0 else last][end]
            draw.box(MET1, x, y - 1.0, ring, y + 1.0)

    def to_channel(place, end):
        x, y = pad(place, end)
        draw.box(MET1, x - 0.35, y, x + 0.35, channel[end])
        draw.via1(x, channel[end])
        return x, channel[end]

    # R4 from VR, left to right
    # Segments alternate in direction, so each one ends at the head where the next one starts.
    for index, (place, following) in enumerate(zip(R4_PLACES, R4_PLACES[1:])):
        end = 1 - index % 2
        if following - place == 1:
            bridge(pad(place, end), pad(following, end))
        else:
            (xa, y), (xb, _) = pad(place, end), pad(following, end)
            draw.via1(xa, y)
            draw.via1(xb, y)
            draw.wire(MET2, [(xa, y), (xb, y)])

    # R3 from VB, right to left, through the tracks beyond the heads
    for index, (place, following) in enumerate(zip(R3_PLACES, R3_PLACES[1:])):
        end = index % 2
        draw.wire(MET2, [to_channel(place, end), to_channel(following, end)])

    return {"VB": to_channel(R3_PLACES[0], 1), "E2": to_channel(R3_PLACES[-1], 0),
            "VR": to_channel(R4_PLACES[0], 0), "E3": to_channel(R4_PLACES[-1], 0)}


# TOP CELL
def build(path):
    library = gdstk.Library("armgap", unit=1e-6, precision=1e-9)
    kit = gdstk.read_rawcells(str(KIT_GDS))
    pnp = kit[PNP]
    library.add(pnp)
    top = library.new_cell("bg_core")
    draw = Drawing(top)

    # resistors on top, the pnp array centred under them
    count = PLACES + 2 * DUMMIES
    middle = (count - 1) * PITCH / 2
    array_top = ROWS * UNIT
    resistor_y = array_top + 8.0 + 2.2 + 0.6 + HEAD
    ends = resistor_array(draw, 0, resistor_y)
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

    # E3 from the top, VA to the bottom edge
    (q3,), (q1,) = emitters["3"], emitters["1"]
    draw.wire(MET2, [q3, (q3[0], route), (ends["E3"][0], route), ends["E3"]])
    bottom = -1.5
    draw.wire(MET2, [q1, (q1[0], bottom)])

    # ports
    draw.wire(MET2, [ends["VR"], (ends["VR"][0], bottom)])
    edge = ends["VB"][1] + 4.0
    draw.wire(MET2, [ends["VB"], (ends["VB"][0], edge)])
    draw.label(MET2_LABEL, "VA", q1[0], bottom)
    draw.label(MET2_LABEL, "VR", ends["VR"][0], bottom)
    draw.label(MET2_LABEL, "VB", ends["VB"][0], edge)
    draw.label(MET1_LABEL, "VSS", x0 + 0.4, 0.4)

    # VSS from the pnp sheet to the guard ring
    ring_bottom = resistor_y - HEAD - 2.2 - 0.3
    for x in (x0 + 0.4, x0 + COLUMNS * UNIT - 0.4):
        draw.box(MET1, x - 0.3, array_top - 0.5, x + 0.3, ring_bottom)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return top


if __name__ == "__main__":
    drawing.main("bg_core", build)
