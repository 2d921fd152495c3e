from dataclasses import dataclass

import gdstk

import drawing
from drawing import NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA1, MET2, MET2_LABEL, HVTP, NSDM, PSDM, NPC, LVTN, snap

# FINGERS
SD = 0.5  # source and drain stripe between gates
STRAP = 0.29  # met1 on a stripe
RING = 0.5
GAP = 0.8  # diffusion to the inside of a tap ring
TRACK = 0.4
TRACK_PITCH = 0.8

# MAIN ARRAY
# A to E are XMP0 to XMP4, and a unit is two fingers on one drain.
MAINS = {"A": ("XMP0", "PG", 19.46), "B": ("XMP1", "X1", 19.46), "C": ("XMP2", "X2", 20.04),
         "D": ("XMP3", "X3", 19.46), "E": ("XMP4", "IB", 19.46)}
ROWS = ["ABCDABCDEDCBADCBA",
        "CDABCDABEBADCBADC",
        "BCDABCDAEADCBADCB",
        "CDABCDABEBADCBADC",
        "ABCDABCDEDCBADCBA"]  # bottom row first, symmetric about both axes
CHANNEL = ["PG", "X1", "X2", "X3", "IB"]  # drain tracks above each row
MAIN_L = 8

# BUS
BUS = ["VM", "PG", "X1", "X2", "X3", "IB", "PC", "Q", "NB", "PDI", "PDB", "VDD", "D1", "D2", "VR", "VSS"]
PORTS = ["VDD", "VSS", "VM", "PG", "D1", "D2", "VR", "IB", "PDB", "PDI", "NB"]


@dataclass
class Device:
    name: str
    flavour: str  # lvt, hvt or "" for the plain device
    fingers: int
    width: float  # of one finger
    length: float
    drain: str
    gate: str
    source: str
    dummies: int = 0  # at each end, tied to the source


# ISLANDS
# An island is one tap ring on the body net, inside an n-well for pfets.
ISLANDS = [
    ("pfet", "X3", [Device("XMC3", "lvt", 24, 21.62, 8, "VR", "PC", "X3", dummies=1)]),
    ("pfet", "X1", [Device("XMC1", "lvt", 6, 21.62, 2, "D1", "PC", "X1", dummies=1)]),
    ("pfet", "X2", [Device("XMC2", "lvt", 6, 22.27, 2, "D2", "PC", "X2", dummies=1)]),
    ("pfet", "VM", [Device("XMPB", "lvt", 2, 20, 8, "PC", "PC", "VM"),
                    Device("XMPQ", "lvt", 2, 5, 8, "Q", "PC", "VM"),
                    Device("XMPD", "", 1, 1, 1, "PG", "PDB", "VM")]),
    ("pfet", "PC", [Device("XMPZ", "lvt", 2, 2.5, 0.5, "VSS", "Q", "PC")]),
    ("pfet", "VDD", [Device("XMH", "hvt", 4, 5, 0.35, "VM", "PDI", "VDD")]),
    ("nfet", "VSS", [Device("XMNB", "", 1, 3.99, 4, "PC", "NB", "VSS"),
                     Device("XMNQ", "", 1, 1, 8, "Q", "NB", "VSS"),
                     Device("XMRD", "", 1, 1, 1, "VR", "PDI", "VSS"),
                     Device("XMNPC", "", 1, 1, 1, "PC", "PDI", "VSS"),
                     Device("XMNPG", "", 1, 1, 1, "PG", "PDI", "VM")]),
]
ISLAND_GAP = 2.5
DEVICE_GAP = 1.5



class Drawing(drawing.Drawing):
    def via1(self, x, y):
        self.cuts(VIA1, 0.15, 0.17, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def strap(self, x, y0, y1, width=STRAP):
        self.box(MET1, x - width / 2, y0, x + width / 2, y1)

    def track(self, y, x0, x1):
        self.box(MET2, x0, y - TRACK / 2, x1, y + TRACK / 2)

    # The rings carry li only, so that met1 routes can cross them.
    def ring(self, x0, y0, x1, y1, implant):
        sides = ((x0 - RING, y0 - RING, x0, y1 + RING), (x1, y0 - RING, x1 + RING, y1 + RING),
                 (x0, y0 - RING, x1, y0), (x0, y1, x1, y1 + RING))
        for index, (a, b, c, d) in enumerate(sides):
            self.box(TAP, a, b, c, d)
            self.box(LI, a, b, c, d)
            self.box(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
            if index < 2:
                self.cuts(LICON, 0.17, 0.17, a + 0.165, b + 0.3, c - 0.165, d - 0.3)
            else:
                self.cuts(LICON, 0.17, 0.17, a + 0.3, b + 0.165, c - 0.3, d - 0.165)


# FINGER ROWS
def stripe_contacts(draw, x, top):
    centre = x + SD / 2
    draw.cuts(LICON, 0.17, 0.17, centre - 0.085, 0.12, centre + 0.085, top - 0.12)
    draw.box(LI, centre - 0.085, 0.04, centre + 0.085, top - 0.04)
    draw.cuts(MCON, 0.17, 0.19, centre - 0.085, 0.12, centre + 0.085, top - 0.12)
    return centre


def gate_heads(draw, x0, gates, length, head, dummies):
    pitch = length + SD
    for index in range(gates):
        left = x0 + SD + index * pitch
        draw.box(POLY, left, -0.2, left + length, head + 0.5)
        draw.cuts(LICON, 0.17, 0.17, left + 0.06, head + 0.25, left + length - 0.06, head + 0.42)
    draw.box(NPC, x0 + SD - 0.1, head + 0.15, x0 + gates * pitch + 0.1, head + 0.52)
    first, last = x0 + SD + dummies * pitch, x0 + (gates - dummies) * pitch
    if not dummies:
        first, last = x0, x0 + gates * pitch + SD
    draw.box(LI, first, head + 0.17, last, head + 0.5)

    # dummy gates to the outer stripes
    if dummies:
        draw.box(LI, x0, head + 0.17, x0 + pitch, head + 0.5)
        draw.box(LI, x0 + (gates - 1) * pitch + SD, head + 0.17, x0 + gates * pitch + SD, head + 0.5)
        for x in (x0 + SD / 2, x0 + gates * pitch + SD / 2):
            draw.box(LI, x - 0.085, 0.04, x + 0.085, head + 0.5)


def gate_pad(draw, x, head, top):
    draw.cuts(MCON, 0.17, 0.19, x - 0.085, head + 0.25, x + 0.085, head + 0.42)
    draw.strap(x, head + 0.19, top)


# MAIN ARRAY
def main_row(draw, y0, pattern, right):
    units = [MAINS[role] for role in pattern]
    widths = [units[0][2]] + [unit[2] for unit in units for _ in (0, 1)] + [units[-1][2]]
    gates = len(widths)
    pitch = MAIN_L + SD
    head = max(widths)
    end = gates * pitch + SD
    tracks = {net: head + 1.4 + index * TRACK_PITCH for index, net in enumerate(CHANNEL)}
    cell = gdstk.Cell("row")
    row = Drawing(cell)

    # diffusion
    # XMP2 has wider fingers, so the diffusion steps half way across the source stripe
    # beside each of its units, which keeps the step 0.25 um from either gate.
    for index, width in enumerate(widths):
        left = 0 if index == 0 else index * pitch + SD / 2
        right_edge = end if index == gates - 1 else (index + 1) * pitch + SD / 2
        row.box(DIFF, left, 0, right_edge, width)
    row.box(PSDM, -0.125, -0.125, end + 0.125, head + 0.125)
    row.box(LVTN, -0.3, -0.3, end + 0.3, head + 0.7)
    gate_heads(row, 0, gates, MAIN_L, head, 1)

    # VM tap strip under the row
    row.box(TAP, -GAP - RING, -1.0, right, -0.5)
    row.box(NSDM, -GAP - RING, -1.125, right, -0.375)
    row.box(LI, -GAP - RING, -1.0, right, -0.5)
    row.cuts(LICON, 0.17, 0.17, -0.6, -0.835, right - RING - 0.2, -0.665)
    row.cuts(MCON, 0.17, 0.19, -0.6, -0.835, right - RING - 0.2, -0.665)
    row.box(MET1, -GAP - RING, -1.0, right, -0.5)

    # stripes, sources down to the strip and drains up to their tracks
    for stripe in range(gates + 1):
        top = min(widths[max(stripe - 1, 0)], widths[min(stripe, gates - 1)])
        x = stripe_contacts(row, stripe * pitch, top)
        if stripe % 2 or stripe in (0, gates):
            row.strap(x, -0.6, top - 0.06)
        else:
            net = units[stripe // 2 - 1][1]
            row.strap(x, 0.06, tracks[net] + 0.2)
            row.via1(x, tracks[net])

    # gates to PG
    for index in range(1, gates - 1):
        x = SD + index * pitch + MAIN_L / 2
        gate_pad(row, x, head, tracks["PG"] + 0.2)
        row.via1(x, tracks["PG"])

    draw.cell.add(gdstk.Reference(cell, (0, y0)))
    return {net: y0 + y for net, y in tracks.items()}


def main_array(draw):
    pitch = max(width for _, _, width in MAINS.values()) + 6.2
    gates = 2 * len(ROWS[0]) + 2
    end = gates * (MAIN_L + SD) + SD
    right = end + GAP + RING
    channels = []
    for index, pattern in enumerate(ROWS):
        channels.append(main_row(draw, index * pitch, pattern, right))

    # ring, with met1 on the left side only
    top = len(ROWS) * pitch - 1.0
    draw.ring(-GAP, -1.0, end + GAP, top, NSDM)
    draw.box(NWELL, -GAP - RING - 0.18, -1.5 - 0.18, right + 0.18, top + RING + 0.18)
    draw.box(MET1, -GAP - RING, -1.5, -GAP, top + RING)
    draw.cuts(MCON, 0.17, 0.19, -GAP - RING + 0.165, -1.5 + 0.3, -GAP - 0.165, top + RING - 0.3)
    return channels, right


# ISLANDS
def device(draw, x0, kind, item, body, tallest):
    pitch = item.length + SD
    gates = item.fingers + 2 * item.dummies
    end = x0 + gates * pitch + SD
    width = item.width
    draw.box(DIFF, x0, 0, end, width)
    draw.box(PSDM if kind == "pfet" else NSDM, x0 - 0.125, -0.125, end + 0.125, width + 0.125)
    if item.flavour:
        draw.box(LVTN if item.flavour == "lvt" else HVTP, x0 - 0.3, -0.3, end + 0.3, width + 0.7)
    gate_heads(draw, x0, gates, item.length, width, item.dummies)

    drain_y, gate_y = tallest + 1.1, tallest + 1.9
    drains, pads, sources = [], [], []
    for stripe in range(gates + 1):
        x = stripe_contacts(draw, x0 + stripe * pitch, width)
        active = stripe - item.dummies
        if 0 <= active <= item.fingers and active % 2:
            draw.strap(x, 0.06, drain_y + 0.2)
            draw.via1(x, drain_y)
            drains.append(x)
        else:
            bottom = -1.3 if item.source == body else -0.6
            draw.strap(x, bottom, width - 0.06)
            sources.append(x)
    if item.source == body:
        draw.box(MET1, x0 - 0.2, -1.3, end + 0.2, -0.8)
        draw.cuts(MCON, 0.17, 0.19, x0, -1.135, end, -0.965)
    elif len(sources) > 1:
        draw.box(MET1, sources[0] - 0.145, -0.6, sources[-1] + 0.145, -0.3)
    draw.track(drain_y, drains[0] - 0.2, drains[-1] + 0.2)

    # gate pads on the gates, or on the inner sources where the gates are too short
    if item.length >= 1:
        pads = [x0 + SD + index * pitch + item.length / 2 for index in range(item.dummies, gates - item.dummies)]
    else:
        pads = sources[1:]
    for x in pads:
        gate_pad(draw, x, width, gate_y + 0.2)
        draw.via1(x, gate_y)
    draw.track(gate_y, pads[0] - 0.2, pads[-1] + 0.2)
    return end, [(item.drain, drains[-1], drain_y), (item.gate, pads[-1], gate_y), (item.source, sources[0], 0.06)]


def island(kind, body, items):
    tallest = max(item.width for item in items)
    cell = gdstk.Cell(f"island_{body}")
    local = Drawing(cell)
    x = RING + GAP
    routes = []
    for item in items:
        end, points = device(local, x, kind, item, body, tallest)
        routes.extend(points)
        x = end + DEVICE_GAP
    right = x - DEVICE_GAP + GAP
    top = tallest + 2.7
    local.ring(RING, -GAP, right, top, NSDM if kind == "pfet" else PSDM)
    if kind == "pfet":
        local.box(NWELL, -0.18, -GAP - RING - 0.18, right + RING + 0.18, top + RING + 0.18)
    return cell, right + RING, top + RING, routes


# TOP CELL
def build(path):
    library = gdstk.Library("armgap", unit=1e-6, precision=1e-9)
    top = library.new_cell("bg_mirror")
    draw = Drawing(top)

    channels, right = main_array(draw)

    # columns from the channel tracks down to the bus
    bus_top = -2.0 - 1.4
    bus = {net: bus_top - index * TRACK_PITCH for index, net in enumerate(BUS)}
    columns = {net: right + 1.5 + index * TRACK_PITCH for index, net in enumerate(CHANNEL)}
    for tracks in channels:
        for net, y in tracks.items():
            draw.track(y, 0, columns[net] + 0.2)
            draw.via1(columns[net], y)
    for net, x in columns.items():
        draw.strap(x, bus[net] - 0.2, channels[-1][net] + 0.2, width=TRACK)
        draw.via1(x, bus[net])
    draw.strap(-GAP - RING / 2, bus["VM"] - 0.2, -1.5, width=RING)
    draw.via1(-GAP - RING / 2, bus["VM"])

    # islands under the bus
    # An island moves right until none of its routes meets a column in the bus.
    def blocked(x, points):
        return any(abs(x + px - column) < 0.6 and BUS.index(net) <= BUS.index(name)
                   for net, px, _ in points for name, column in columns.items())

    island_top = bus[BUS[-1]] - 1.0
    x = -GAP - RING
    for kind, body, items in ISLANDS:
        cell, width, height, points = island(kind, body, items)
        while blocked(x, points):
            x += 0.5
        y = island_top - height
        draw.cell.add(gdstk.Reference(cell, (x, y)))
        for net, px, py in points:
            draw.strap(x + px, y + py, bus[net] + 0.2)
            draw.via1(x + px, bus[net])
        x += width + ISLAND_GAP

    # bus and ports
    start, stop = -GAP - RING - 0.5, max(x - ISLAND_GAP, columns[CHANNEL[-1]]) + 0.5
    for net, y in bus.items():
        draw.track(y, start, stop)
    for net in PORTS:
        draw.label(MET2_LABEL, net, start + 0.3, bus[net])

    path.parent.mkdir(parents=True, exist_ok=True)
    top.flatten()
    library.write_gds(str(path))
    return top


if __name__ == "__main__":
    drawing.main("bg_mirror", build)
