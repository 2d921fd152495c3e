import math

import gdstk

import bg_core
import drawing
from bg_core import guard_ring, KIT_GDS, PNP, UNIT
from bg_sense import Drawing, Strip, ring, pocket, content
from bg_sense import CLEAR, RING, HEAD, WELL_GAP, WELL_RING, DEEP_INSIDE, DEEP_SPACE, BUS, BUS_PITCH
from drawing import NWELL, MET1, MET2, MET2_LABEL, RPM, PSDM, snap

# CHANNEL
# The pfet row faces the channel from above, the rest from below. DC is the one track both
# halves reach, and VM, DP, DX and PC are joined at the left end.
UPPER = ["PG", "VM", "PC", "XC", "DP", "DX", "DC"]  # top down
LOWER = ["DC", "DX", "DP", "VM", "PC", "NB", "EP", "SX", "X", "EC", "VRT", "PDI", "VSS"]
JOINED = ["VM", "DP", "DX", "PC"]
PORTS = {"PG": "upper", "VM": "upper", "NB": "lower", "VRT": "lower", "PDI": "lower", "VSS": "lower"}
LEFT = 4.0  # joiners and the pnp's VSS riser stay left of this

# MIRROR ROW
# Two fingers on one drain a unit, XMP1 in the middle, the XMP2 copies two on each side.
MIRROR_W, MIRROR_L = 12, 6
MIRROR = (["VM", "VM", "XC", "VM", "XC", "VM", "DX", "VM", "XC", "VM", "XC", "VM", "VM"],
          [None] + ["DX"] * 10 + [None])
COPY_W, COPY_L = 8.11, 8  # six fingers for XMPP's 48.65
COPY = (["VM", "VM", "DP", "VM", "DP", "VM", "DP", "VM", "VM"], [None] + ["PG"] * 6 + [None])
# The cascodes of the copies share XC and DC, so their eight fingers form one device and need no dummies.
CASCODE_W, CASCODE_L = 8, 1
CASCODE = (["XC", "DC"] * 4 + ["XC"], ["PC"] * 8)
BIAS_W, BIAS_L = 1, 8  # XMPB
BIAS = (["VM", "PC"], ["PC"])
ROW_W = max(MIRROR_W, COPY_W, CASCODE_W, BIAS_W)
STRIP_GAP = 1.0

# FOLLOWERS
# Every follower is built from one finger size, each in a pocket of its own because its body is
# its source. A row gives the body and source, drain, gate and the units of two fingers.
FINGER_W, FINGER_L = 4, 4
FOLLOWERS = [
    ("EP", "DP", "DP", 1),  # XMNP
    ("SX", "DX", "DP", 1),  # XMN1
    ("X", "VRT", "DC", 1),  # XMN2
    ("EC", "DC", "DC", 8),  # XMNC
]
SWITCH_W, SWITCH_L = 1, 1
SINK_W, SINK_L = 1, 8  # XMNB

# PNP UNITS
ROLES = ["D D D D",
         "D 1 2 D",
         "D D D D"]  # 1 for XQP, 2 for XQC
PNP_GAP = 4.5  # array to the pockets, for the deep n-well to n-well rule

# RESISTORS
# XRX and XRC are folded into segments of one length, each group between two dummies at each end.
SEGMENT_L = 100
GROUPS = [("XRC", 1.0, 2, (0.085,), 1.48), ("XRX", 0.35, 9, (-0.095,), 0.83)]  # width, segments, slots, pitch
DUMMIES = 2
GROUP_GAP = 1.0
SIDE_GAP, END_GAP = 1.2, 2.2
GUARD = 0.6
RES_GAP = 3.0  # guard ring to the pockets above it


# RESISTOR ARRAY
def resistor_array():
    """Both groups inside one VSS guard ring, upright in their own cell with the outer lower left
    corner of the ring at the origin. Returns the cell, the top pads of X, EP and SX and the outer
    box of the ring."""
    cell = gdstk.Cell("bg_curv_resistors")
    draw = Drawing(cell)
    head = bg_core.HEAD
    y0 = GUARD + END_GAP + head
    x = GUARD + SIDE_GAP
    lower, upper = y0 - head, y0 + SEGMENT_L + head
    segments = {}
    for name, width, count, slots, pitch in GROUPS:
        x += width / 2
        pads = []
        for index in range(count + 2 * DUMMIES):
            pads.append((bg_core.segment(draw, x, y0, width, SEGMENT_L, slots), width / 2 - 0.05))
            x += pitch
        segments[name] = pads
        x += GROUP_GAP - pitch + width / 2
    right = x - GROUP_GAP
    body_left = GUARD + SIDE_GAP
    draw.box(RPM, body_left - 0.2, lower - 0.2, right + 0.2, upper + 0.2)
    draw.box(PSDM, body_left - 0.11, lower - 0.11, right + 0.11, upper + 0.11)
    inner = (body_left - SIDE_GAP, lower - END_GAP, right + SIDE_GAP, upper + END_GAP)
    guard_ring(draw, *inner, width=GUARD)

    def tie(pad, land, end):
        x, y = pad[end]
        draw.box(MET1, x - land, y, x + land, inner[3] if end else inner[1])

    def bridge(first, second, end):
        (xa, y), land = first[0][end], first[1]
        xb = second[0][end][0]
        draw.box(MET1, xa - land, y - 1.0, xb + land, y + 1.0)

    # dummies to the ring at both heads, each chain from its first top head
    for name, pads in segments.items():
        for pad, land in pads[:DUMMIES] + pads[-DUMMIES:]:
            tie(pad, land, 0)
            tie(pad, land, 1)
        chain = pads[DUMMIES:-DUMMIES]
        for position, (first, second) in enumerate(zip(chain, chain[1:])):
            bridge(first, second, 0 if position % 2 == 0 else 1)
    xrx = segments["XRX"][DUMMIES:-DUMMIES]
    tie(*xrx[-1], 1 - len(xrx) % 2)
    xrc = segments["XRC"][DUMMIES:-DUMMIES]
    pads = {"X": xrc[0][0][1], "EP": xrc[-1][0][1], "SX": xrx[0][0][1]}
    outer = (inner[0] - GUARD, inner[1] - GUARD, inner[2] + GUARD, inner[3] + GUARD)
    return cell, pads, outer


# PFET ROW
def pfet_row(buses):
    """Both pfet strips in one VM ring, drawn facing up in a cell of their own, with the buses
    given in the cell's coordinates. Returns the cell and the box of its n-well."""
    cell = gdstk.Cell("bg_curv_pfets")
    draw = Drawing(cell)
    x = LEFT + 0.2 + RING + CLEAR
    strips = []
    # The cascodes and the bias come first, above the pocket of MNp, which sends no riser to DC.
    for width, length, (regions, gates) in ((CASCODE_W, CASCODE_L, CASCODE), (BIAS_W, BIAS_L, BIAS),
                                            (MIRROR_W, MIRROR_L, MIRROR), (COPY_W, COPY_L, COPY)):
        strips.append(Strip(draw, x, 0, width, length, regions, gates, kind="p"))
        x = strips[-1].x1 + STRIP_GAP
    px0, py0, px1, py1 = content(strips)
    px0, py0, px1, py1 = px0 - CLEAR, py0 - CLEAR, px1 + CLEAR, py1 + CLEAR
    bar = ring(draw, px0, py0, px1, py1, "n")
    well = (px0 - RING - 0.2, py0 - RING - 0.2, px1 + RING + 0.2, py1 + RING + 0.2)
    draw.box(NWELL, *well)
    for strip in strips:
        strip.dummy_links(py0)
        strip.wire(buses, bar, {"VM"})
    draw.riser(px0 - RING / 2, bar, buses["VM"])
    return cell, well


# TOP CELL
def build(path):
    library = gdstk.Library("armgap", unit=1e-6, precision=1e-9)
    kit = gdstk.read_rawcells(str(KIT_GDS))
    pnp = kit[PNP]
    library.add(pnp)
    top = library.new_cell("bg_curv")
    draw = Drawing(top)

    # TRACKS
    upper = {net: -index * BUS_PITCH for index, net in enumerate(UPPER)}
    lower = {net: upper["DC"] - index * BUS_PITCH for index, net in enumerate(LOWER)}

    # PFET ROW ABOVE THE CHANNEL
    # The row is drawn upright and mirrored about a line above its well, so that its gates and
    # drains face down onto the channel.
    well_top = ROW_W + HEAD + CLEAR + RING + 0.2
    axis = snap(well_top + 0.6 + BUS / 2)
    cell, well = pfet_row({net: axis - y for net, y in upper.items()})
    top.add(*gdstk.Reference(cell, (0, axis), x_reflection=True).get_polygons())
    upper_end = well[2] + 0.5

    # POCKET ROW BELOW THE CHANNEL
    margin = CLEAR + RING + WELL_GAP + WELL_RING  # strip to the outer edge of its n-well ring
    deep_margin = margin - (WELL_RING - DEEP_INSIDE)
    outer_top = lower["VSS"] - BUS / 2 - 0.6
    strip_y = snap(outer_top - margin - HEAD - FINGER_W)
    x = LEFT + margin
    pockets = []
    for body, drain, gate, units in FOLLOWERS:
        regions = [body, body] + [drain, body] * units + [body]
        gates = [None] + [gate] * (2 * units) + [None]
        strip = Strip(draw, x, strip_y, FINGER_W, FINGER_L, regions, gates)
        geometry = pocket(draw, [strip], *content([strip]))
        strip.wire(lower, geometry["bar_y"], {body})
        draw.riser(geometry["ring_left"], geometry["bar_y"], lower[body])
        draw.riser(geometry["vm_x"], geometry["vm_y"], lower["VM"])
        pockets.append(geometry)
        x = geometry["deep"][2] + DEEP_SPACE + deep_margin

    # power-down switches and the cascode bias sink in a VSS ring
    x = pockets[-1]["outer"][2] + 1.5 + RING + CLEAR
    switches = Strip(draw, x, strip_y + FINGER_W - SWITCH_W, SWITCH_W, SWITCH_L, ["DP", "VSS", "DC"], ["PDI", "PDI"], lvt=False)
    sink = Strip(draw, switches.x1 + STRIP_GAP, strip_y + FINGER_W - SINK_W, SINK_W, SINK_L, ["VSS", "PC"], ["NB"], lvt=False)
    sx0, sy0, sx1, sy1 = content([switches, sink])
    vss_bar = ring(draw, sx0 - CLEAR, sy0 - CLEAR, sx1 + CLEAR, sy1 + CLEAR, "p")
    for strip in (switches, sink):
        strip.wire(lower, vss_bar, {"VSS"})
    draw.riser(sx0 - CLEAR - RING / 2, vss_bar, lower["VSS"])
    lower_end = sx1 + CLEAR + RING + 0.5

    # PNP ARRAY UNDER THE FIRST POCKETS
    # pnp_array takes its plan from bg_core's constants, so they are set for the call and put back.
    array_top = pockets[0]["outer"][1] - PNP_GAP
    array_bottom = array_top - len(ROLES) * UNIT
    x0 = LEFT - 3.0
    plan = bg_core.COLUMNS, bg_core.ROWS, bg_core.ROLES
    bg_core.COLUMNS, bg_core.ROWS, bg_core.ROLES = len(ROLES[0].split()), len(ROLES), ROLES
    emitters = bg_core.pnp_array(draw, pnp, x0, array_bottom)
    bg_core.COLUMNS, bg_core.ROWS, bg_core.ROLES = plan
    gap = (pockets[0]["outer"][2] + pockets[1]["outer"][0]) / 2
    for net, role, rise, offset in (("EP", "1", 2.0, 0.6), ("EC", "2", 1.0, -0.6)):
        (ex, ey), = emitters[role]
        bend = array_top + rise
        draw.box(MET2, ex - 0.16, ey, ex + 0.16, bend + 0.16)
        draw.box(MET2, ex - 0.16, bend - 0.16, gap + offset + 0.16, bend + 0.16)
        draw.via1(gap + offset, bend)
        draw.riser(gap + offset, bend, lower[net])
    draw.riser(x0 + 0.4, array_top - 0.5, lower["VSS"])

    # RESISTOR ARRAY ON ITS SIDE UNDER THE POCKETS
    # Turned a quarter clockwise, so that the top heads face the connectors at the right.
    cell, pads, outer = resistor_array()
    origin = (snap(max(x0 + len(ROLES[0].split()) * UNIT + 2.0, gap + 2.1)), snap(pockets[0]["outer"][1] - RES_GAP))
    top.add(*gdstk.Reference(cell, origin, rotation=-math.pi / 2).get_polygons())

    def turned(x, y):
        return origin[0] + y, origin[1] - x

    ring_right = turned(0, outer[3])[0]
    start = max(upper_end, lower_end, ring_right) + 0.6
    for index, net in enumerate(["SX", "EP", "X"]):
        x, y = turned(*pads[net])
        column = snap(start + index * BUS_PITCH)
        draw.via1(x, y)
        draw.box(MET2, x - 0.16, y - 0.16, column + 0.16, y + 0.16)
        draw.via1(column, y)
        draw.box(MET1, column - 0.145, y, column + 0.145, lower[net])
        draw.via1(column, lower[net])
        draw.box(MET2, lower_end, lower[net] - BUS / 2, column + 0.16, lower[net] + BUS / 2)
    vss_x = (pockets[2]["outer"][2] + pockets[3]["outer"][0]) / 2
    draw.riser(vss_x, origin[1] - GUARD / 2, lower["VSS"])

    # TRACKS AND JOINERS
    for net, y in upper.items():
        draw.box(MET2, 0, y - BUS / 2, upper_end, y + BUS / 2)
    for net, y in lower.items():
        draw.box(MET2, 0, y - BUS / 2, lower_end, y + BUS / 2)
    for index, net in enumerate(JOINED):
        x = 0.9 + index * BUS_PITCH
        draw.via1(x, upper[net])
        draw.box(MET1, x - 0.145, lower[net], x + 0.145, upper[net])
        draw.via1(x, lower[net])
    for net, side in PORTS.items():
        draw.label(MET2_LABEL, net, 0.3, (upper if side == "upper" else lower)[net])

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return top


if __name__ == "__main__":
    drawing.main("bg_curv", build)
