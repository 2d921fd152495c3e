import gdstk

import drawing
from drawing import DNWELL, NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, MET1_LABEL, VIA1, MET2, MET2_LABEL, NSDM, PSDM, NPC, LVTN, snap

# DEVICE GEOMETRY
REGION = 0.45  # source or drain width between gates
STRAP = 0.29  # li and met1 over a region
HEAD = 0.52  # gate contact head beyond the diffusion
CLEAR = 0.4  # device to its own tap ring
RING = 0.41
WELL_GAP = 0.35  # p-tap ring to the n-well ring of a pocket
WELL_RING = 1.55  # n-well ring of a pocket, 1.1 um over the deep n-well and 0.45 um beyond it
DEEP_INSIDE = 1.1
DEEP_SPACE = 6.3
BUS = 0.4
BUS_PITCH = 0.9

# SENSE PAIR AND POCKETS
PAIR_L = 4
MNA_W = 40.345  # two fingers in each half, 161.38 in all
MNB_W = 41.555  # four fingers, 166.22 in all
MNR_W = 40.34
MK_W, MK_L = 1, 1

# SUBSTRATE AND PFET
MPS_W, MPS_L, MPS_FINGERS = 21.62, 8, 9  # two halves, 389.16 in all
SINK_W, SINK_L = 1.995, 4  # MNd two fingers, MNs three
DRAIN_W, DRAIN_L = 1, 1




class Drawing(drawing.Drawing):
    def via1(self, x, y):
        self.box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def riser(self, x, y_from, y_to, via=True):
        self.box(MET1, x - STRAP / 2, y_from, x + STRAP / 2, y_to)
        if via:
            self.via1(x, y_to)


class Strip:
    """One diffusion with its gates side by side; gate None is a dummy tied to the body."""

    def __init__(self, draw, x0, y0, width, length, regions, gates, kind="n", lvt=True):
        self.draw = draw
        self.y0, self.y1 = y0, y0 + width
        self.regions, self.gates = [], []
        x = x0
        for index, net in enumerate(regions):
            self.regions.append((x + REGION / 2, net))
            x += REGION
            if index < len(gates):
                self.gates.append((x + length / 2, gates[index]))
                x += length
        self.x0, self.x1 = x0, x
        self.length = length
        y1 = self.y1

        draw.box(DIFF, x0, y0, x, y1)
        draw.box(NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x + 0.125, y1 + 0.125)
        if lvt:
            draw.box(LVTN, x0 - 0.18, y0 - 0.18, x + 0.18, y1 + 0.18)

        # source and drain contacts
        for centre, _ in self.regions:
            draw.cuts(LICON, 0.17, 0.17, centre - 0.085, y0 + 0.1, centre + 0.085, y1 - 0.1)
            draw.box(LI, centre - STRAP / 2, y0 + 0.02, centre + STRAP / 2, y1 - 0.02)
            draw.cuts(MCON, 0.17, 0.19, centre - 0.085, y0 + 0.1, centre + 0.085, y1 - 0.1)
            draw.box(MET1, centre - STRAP / 2, y0 + 0.02, centre + STRAP / 2, y1 - 0.02)

        # gates, active heads up and dummy heads down
        self.bottom = y0 - 0.13
        self.top = y1 + 0.13
        for centre, net in self.gates:
            left, right = centre - length / 2, centre + length / 2
            if net is None:
                draw.box(POLY, left, y0 - HEAD, right, y1 + 0.13)
                self.head(centre, y0 - 0.42)
                self.bottom = y0 - HEAD
            else:
                draw.box(POLY, left, y0 - 0.13, right, y1 + HEAD)
                self.head(centre, y1 + 0.25)
                pad = max(STRAP / 2, min(length / 2 - 0.4, 1.5))
                draw.cuts(MCON, 0.17, 0.19, centre - pad + 0.06, y1 + 0.25, centre + pad - 0.06, y1 + 0.42)
                draw.box(MET1, centre - pad, y1 + 0.22, centre + pad, y1 + 0.45)
                self.top = y1 + HEAD

    def head(self, centre, bottom):
        left, right = centre - self.length / 2 + 0.05, centre + self.length / 2 - 0.05
        self.draw.cuts(LICON, 0.17, 0.17, left + 0.05, bottom, right - 0.05, bottom + 0.17)
        self.draw.box(LI, left - 0.03, bottom, right + 0.03, bottom + 0.17)
        self.draw.box(NPC, left - 0.1, bottom - 0.1, right + 0.1, bottom + 0.27)

    def dummy_links(self, ring_y):
        """li from each dummy head down to the tap ring."""
        for centre, net in self.gates:
            if net is None:
                half = self.length / 2 - 0.02
                self.draw.box(LI, centre - half, self.y0 - 0.42, centre + half, ring_y)

    def wire(self, buses, body_y, body_nets):
        """Body regions down to body_y, every other region and every gate up to its bus."""
        for centre, net in self.regions:
            if net in body_nets:
                self.draw.riser(centre, self.y0 + 0.02, body_y, via=False)
            else:
                self.draw.riser(centre, self.y1 - 0.02, buses[net])
        for centre, net in self.gates:
            if net is not None:
                self.draw.riser(centre, self.y1 + 0.22, buses[net])


def ring(draw, x0, y0, x1, y1, kind, bar=True):
    """Tap ring outside the box, with a met1 bar along its bottom edge."""
    edges = ((x0 - RING, y0 - RING, x0, y1 + RING), (x1, y0 - RING, x1 + RING, y1 + RING),
             (x0, y0 - RING, x1, y0), (x0, y1, x1, y1 + RING))
    implant = PSDM if kind == "p" else NSDM
    for index, edge in enumerate(edges):
        draw.box(TAP, *edge)
        draw.box(LI, *edge)
        draw.box(implant, edge[0] - 0.125, edge[1] - 0.125, edge[2] + 0.125, edge[3] + 0.125)
        inset = 0.12 if index < 2 else 0.29  # keeps the corner cuts apart
        draw.cuts(LICON, 0.17, 0.17, edge[0] + inset, edge[1] + 0.12, edge[2] - inset, edge[3] - 0.12)
    if bar:
        draw.cuts(MCON, 0.17, 0.19, x0 - RING + 0.12, y0 - RING + 0.12, x1 + RING - 0.12, y0 - 0.12)
        draw.box(MET1, x0 - RING, y0 - RING, x1 + RING, y0)
    return y0 - RING / 2


def contact_corner(draw, x, y):
    """mcon and met1 on the ring corner whose lower left is (x, y)."""
    draw.box(MCON, x + 0.12, y + 0.12, x + 0.29, y + 0.29)
    draw.box(MET1, x, y, x + RING, y + RING)


def pocket(draw, strips, x0, y0, x1, y1):
    """Isolated p-well in deep n-well around the content box, n-well ring to VM."""
    px0, py0, px1, py1 = (snap(value) for value in (x0 - CLEAR, y0 - CLEAR, x1 + CLEAR, y1 + CLEAR))
    bar_y = ring(draw, px0, py0, px1, py1, "p")
    for strip in strips:
        strip.dummy_links(py0)

    inner = (px0 - RING - WELL_GAP, py0 - RING - WELL_GAP, px1 + RING + WELL_GAP, py1 + RING + WELL_GAP)
    outer = (inner[0] - WELL_RING, inner[1] - WELL_RING, inner[2] + WELL_RING, inner[3] + WELL_RING)
    draw.box(NWELL, outer[0], outer[1], inner[0], outer[3])
    draw.box(NWELL, inner[2], outer[1], outer[2], outer[3])
    draw.box(NWELL, inner[0], outer[1], inner[2], inner[1])
    draw.box(NWELL, inner[0], inner[3], inner[2], outer[3])
    deep = WELL_RING - DEEP_INSIDE
    draw.box(DNWELL, outer[0] + deep, outer[1] + deep, outer[2] - deep, outer[3] - deep)

    tap = (inner[0] - 0.2, inner[1] - 0.2, inner[2] + 0.2, inner[3] + 0.2)
    ring(draw, *tap, "n", bar=False)
    contact_corner(draw, tap[2], tap[3])
    return {"bar_y": bar_y, "ring_left": px0 - RING / 2, "vm_x": tap[2] + RING / 2, "vm_y": tap[3] + RING / 2,
            "outer": outer, "deep": (outer[0] + deep, outer[1] + deep, outer[2] - deep, outer[3] - deep)}


def content(strips):
    return (min(strip.x0 for strip in strips), min(strip.bottom for strip in strips),
            max(strip.x1 for strip in strips), max(strip.top for strip in strips))


class SplitPfet:
    """XMPS and its copies: two halves of nine fingers in one n-well, with an n-tap row between
    them to keep every p-diffusion within 15 um of an n-tap."""

    def __init__(self, draw, left, top, drain, gate="PG", source="VM"):
        self.draw = draw
        self.source = source
        x = left + 0.2 + RING + CLEAR
        regions = [source if index % 2 == 0 else drain for index in range(MPS_FINGERS + 1)]
        upper_y = top - HEAD - MPS_W
        self.middle_y = upper_y - 0.13 - CLEAR - RING
        lower_y = self.middle_y - CLEAR - HEAD - MPS_W
        self.upper = Strip(draw, x, upper_y, MPS_W, MPS_L, regions, [gate] * MPS_FINGERS, kind="p")
        self.lower = Strip(draw, x, lower_y, MPS_W, MPS_L, regions, [gate] * MPS_FINGERS, kind="p")
        px0, py0, px1, py1 = (value + offset for value, offset in
                              zip(content([self.upper, self.lower]), (-CLEAR, -CLEAR, CLEAR, CLEAR)))
        self.bar = ring(draw, px0, py0, px1, py1, "n")
        self.well = (px0 - RING - 0.2, py0 - RING - 0.2, px1 + RING + 0.2, py1 + RING + 0.2)
        draw.box(NWELL, *self.well)
        self.spine_x = px0 - RING / 2

        # n-tap row between the halves
        middle_y = self.middle_y
        draw.box(TAP, px0, middle_y, px1, middle_y + RING)
        draw.box(LI, px0, middle_y, px1, middle_y + RING)
        draw.box(NSDM, px0, middle_y - 0.125, px1, middle_y + RING + 0.125)
        draw.cuts(LICON, 0.17, 0.17, px0 + 0.29, middle_y + 0.12, px1 - 0.29, middle_y + RING - 0.12)

    def wire(self, buses):
        """Drains and gates up to their buses, the source to the ring and up the left side."""
        draw, upper, lower, middle_y = self.draw, self.upper, self.lower, self.middle_y
        # The two halves are stacked finger over finger, so every column carries one net straight through.
        for centre, net in lower.regions:
            if net == self.source:
                draw.riser(centre, self.bar, upper.y1 - 0.02, via=False)
                draw.cuts(MCON, 0.17, 0.19, centre - 0.085, middle_y + 0.12, centre + 0.085, middle_y + RING - 0.12)
            else:
                draw.riser(centre, lower.y0 + 0.02, buses[net])
        for centre, net in lower.gates:
            draw.riser(centre, lower.y1 + 0.22, buses[net])
        draw.riser(self.spine_x, self.bar, buses[self.source])


# TOP CELL
def build(path):
    library = gdstk.Library("armgap", unit=1e-6, precision=1e-9)
    top = library.new_cell("bg_sense")
    draw = Drawing(top)

    # POCKET ROW
    # MNr, MNa half, MNb, MNa half, clamp, left to right, with the diffusions centred on y = 0.
    pocket_margin = CLEAR + RING + WELL_GAP + WELL_RING
    deep_margin = pocket_margin - (WELL_RING - DEEP_INSIDE)
    row_bottom = snap(-MNB_W / 2 - HEAD)
    row_top = snap(MNB_W / 2 + HEAD)
    pockets = []
    x = pocket_margin
    half_a = (["VA", "VA", "D1", "VA", "VA"], [None, "D1", "D1", None])
    # The clamp gets a pocket of its own size, top-aligned, to keep the well capacitance off D1.
    plan = [
        ("S", MNR_W, PAIR_L, (["S", "VM"], ["D1"]), True),
        ("VA", MNA_W, PAIR_L, half_a, True),
        ("VB", MNB_W, PAIR_L, (["VB", "VB", "D2", "VB", "D2", "VB", "VB"], [None, "D1", "D1", "D1", "D1", None]), True),
        ("VA", MNA_W, PAIR_L, half_a, True),
        ("D1", MK_W, MK_L, (["D1", "D2"], ["D2"]), False),
    ]
    for body, width, length, (regions, gates), full in plan:
        y0 = snap(-width / 2) if full else row_top - HEAD - width
        strip = Strip(draw, x, y0, width, length, regions, gates)
        if full:
            box = (strip.x0, row_bottom, strip.x1, row_top)
        else:
            box = (strip.x0, strip.bottom, strip.x1, strip.top)
        geometry = pocket(draw, [strip], *box)
        pockets.append((body, strip, geometry))
        x = geometry["deep"][2] + DEEP_SPACE + deep_margin
    right = max(geometry["outer"][2] for _, _, geometry in pockets)
    pocket_top = pockets[0][2]["outer"][3]
    pocket_bottom = pockets[0][2]["outer"][1]
    deep_bottom = pockets[0][2]["deep"][1]

    # BUSES
    buses = {}
    for index, net in enumerate(["VM", "D1", "D2"]):
        buses[net] = pocket_top + 0.6 + index * BUS_PITCH
    channel = ["S", "VA", "VB", "NB", "PDI", "PG"]
    for index, net in enumerate(channel):
        buses[net] = pocket_bottom - 0.6 - index * BUS_PITCH

    # ROW OF PFET AND SUBSTRATE NFETS
    # The pfet's n-well keeps 4.5 um from the deep n-well.
    row2_top = snap(min(buses["PG"] - 0.6, deep_bottom - 4.6) - 0.2 - RING - CLEAR)
    mps = SplitPfet(draw, -2.0, row2_top, "NB")
    well_right = mps.well[2]
    spine_x = mps.spine_x

    x = well_right + 1.0 + RING + CLEAR
    sink = Strip(draw, x, row2_top - HEAD - SINK_W, SINK_W, SINK_L,
                 ["VSS", "NB", "VSS", "S", "VSS", "S"], ["NB"] * 5, lvt=False)
    drains = Strip(draw, sink.x1 + 1.0, row2_top - HEAD - DRAIN_W, DRAIN_W, DRAIN_L,
                   ["VA", "VSS", "VB"], ["PDI", "PDI"], lvt=False)
    nx0, ny0, nx1, ny1 = content([sink, drains])
    vss_bar = ring(draw, nx0 - CLEAR, ny0 - CLEAR, nx1 + CLEAR, ny1 + CLEAR, "p")
    right = max(right, nx1 + CLEAR + RING)

    # WIRING
    # Each body leaves its bar at the left corner only, clear of the risers that come up from below.
    for body, strip, geometry in pockets:
        strip.wire(buses, geometry["bar_y"], {body})
        draw.riser(geometry["ring_left"], geometry["bar_y"], buses[body])
        draw.riser(geometry["vm_x"], geometry["vm_y"], buses["VM"])
    mps.wire(buses)
    sink.wire(buses, vss_bar, {"VSS"})
    drains.wire(buses, vss_bar, {"VSS"})

    for net, y in buses.items():
        draw.box(MET2, spine_x - 0.3, y - BUS / 2, right, y + BUS / 2)
        draw.label(MET2_LABEL, net, spine_x, y)
    draw.label(MET1_LABEL, "VSS", nx0 - CLEAR - RING / 2, vss_bar)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return top


if __name__ == "__main__":
    drawing.main("bg_sense", build)
