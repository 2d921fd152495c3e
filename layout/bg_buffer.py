import gdstk

import drawing
from drawing import (NWELL, POLY, POLYRES, LICON, LI, MCON, MET1, MET2, MET2_LABEL, VIA2, MET3, VIA3, MET4, CAPM,
                     RPM, PSDM, NPC, snap)
from bg_sense import Drawing, Strip, ring, content, CLEAR, RING, HEAD, BUS, BUS_PITCH

# DEVICES
PAIR_W, PAIR_L = 13.47, 1.41  # XM1 and XM2, four fingers each
LOAD_W, LOAD_L = 3.005, 3  # XM3 and XM4, four fingers each
UNIT_W, UNIT_L = 1.01, 2  # two fingers to a unit, so that the lone XM7 can sit in the middle
UNITS = "OOTOOTITOOTOO"  # XM9, XM8 and XM7 units, left to right
HEADER_W = 15  # XM6, four fingers
OUTPUT_W = 19.885  # XM5, two fingers
RZ_W, RZ_L = 0.35, 26
RZ_HEAD = 2.08  # poly beyond the body at each end, as the kit's cell draws it
CC_SIDE = 24

# PLACEMENT
EDGE = 2.0  # clear margin outside the outer rings and wells
WELL = 0.2  # n-well beyond its tap ring
GROUP_GAP = 1.4
STRIP_GAP = 1.0
RAIL = 1.0
CHANNEL = ["G2", "D1", "INP", "INN", "SRC", "PDB", "TAIL", "OUT", "PD", "VSS", "IB"]  # top to bottom
PORTS = ["INP", "INN", "OUT", "IB", "PD", "PDB"]
PLATE_STRIP = 1.2  # bottom plate beside the capm, for the OUT vias
LANDING = 1.0
LANDING_SPACE = 1.4  # from the bottom plate; the kit asks for 1.2
LANDING_RISE = 1.5  # COMP landing above the OUT bus, which runs on under it


def risers(strip, body):
    nets = [(centre, net) for centre, net in strip.regions if net not in body]
    return nets + [(centre, net) for centre, net in strip.gates if net is not None]


def clash(upper, lower):
    """A riser from above meets one from below when the lower one's bus lies at or above the upper one's."""
    for x_up, net_up in upper:
        for x_low, net_low in lower:
            if net_up != net_low and abs(x_up - x_low) < 0.65 \
                    and CHANNEL.index(net_low) <= CHANNEL.index(net_up):
                return True
    return False


# The match drops a dummy only when its gate, source and drain share one net, so the pair's
# dummies take their gates from the tail and sit at VGS = 0.
def tie_to_tail(draw, strip):
    for (centre, _), (outer, _) in ((strip.gates[0], strip.regions[0]), (strip.gates[-1], strip.regions[-1])):
        left, right = sorted((centre, outer))
        draw.box(LI, left - 0.145, strip.y0 - 0.42, right + 0.145, strip.y0 - 0.25)
        draw.box(LI, outer - 0.145, strip.y0 - 0.42, outer + 0.145, strip.y0 + 0.1)


# UPPER ROW
# Drawn with the gates up in its own cell, then placed mirrored so that every gate faces the channel.
def upper_row(x0):
    cell = gdstk.Cell("upper")
    draw = Drawing(cell)
    top = -(RING + CLEAR + HEAD)
    groups = []

    # input pair, ABBA with dummies on the tail
    x = x0 + RING + CLEAR
    pair = Strip(draw, x, top - PAIR_W, PAIR_W, PAIR_L,
                 ["TAIL", "TAIL", "G2", "TAIL", "D1", "TAIL", "D1", "TAIL", "G2", "TAIL", "TAIL"],
                 [None, "INP", "INP", "INN", "INN", "INN", "INN", "INP", "INP", None], lvt=False)
    groups.append(("p", "VSS", [pair]))
    x = pair.x1 + CLEAR + RING + GROUP_GAP + WELL + RING + CLEAR

    # mirror load, ABBA with dummies on VDD
    load = Strip(draw, x, top - LOAD_W, LOAD_W, LOAD_L,
                 ["VDD", "VDD", "D1", "VDD", "G2", "VDD", "G2", "VDD", "D1", "VDD", "VDD"],
                 [None] + ["D1"] * 8 + [None], kind="p")
    groups.append(("n", "VDD", [load]))
    x = load.x1 + CLEAR + RING + WELL + GROUP_GAP + WELL + RING + CLEAR

    # header, output device and its power-down switch
    header = Strip(draw, x, top - HEADER_W, HEADER_W, 1, ["VDD", "SRC", "VDD", "SRC", "VDD"], ["PD"] * 4,
                   kind="p", lvt=False)
    output = Strip(draw, header.x1 + STRIP_GAP, top - OUTPUT_W, OUTPUT_W, 1, ["SRC", "OUT", "SRC"], ["G2"] * 2,
                   kind="p")
    switch = Strip(draw, output.x1 + STRIP_GAP, top - 1, 1, 1, ["G2", "VDD"], ["PDB"], kind="p", lvt=False)
    groups.append(("n", "VDD", [header, output, switch]))

    placed = []
    for kind, body, strips in groups:
        bx0, by0, bx1, by1 = content(strips)
        bx0, by0, bx1, by1 = bx0 - CLEAR, by0 - CLEAR, bx1 + CLEAR, by1 + CLEAR
        bar = ring(draw, bx0, by0, bx1, by1, kind)
        for strip in strips:
            if strip is pair:
                tie_to_tail(draw, pair)
            else:
                strip.dummy_links(by0)
        if kind == "n":
            draw.box(NWELL, bx0 - RING - WELL, by0 - RING - WELL, bx1 + RING + WELL, by1 + RING + WELL)
        placed.append((body, strips, bar, (bx0 - RING, by0 - RING, bx1 + RING, by1 + RING)))
    return cell, draw, placed


# LOWER ROW
def lower_row(draw, x0, y0):
    """Bias units and the nfet power-down switches in one p-tap ring, gates up, bar at y0."""
    top = y0 + RING + CLEAR + HEAD + UNIT_W
    drains = {"O": "OUT", "T": "TAIL", "I": "IB"}
    regions, gates = ["VSS", "VSS"], [None]
    for unit in UNITS:
        regions += [drains[unit], "VSS"]
        gates += ["IB", "IB"]
    regions.append("VSS")
    gates.append(None)
    x = x0 + RING + CLEAR
    units = Strip(draw, x, top - UNIT_W, UNIT_W, UNIT_L, regions, gates, lvt=False)
    switches = Strip(draw, units.x1 + STRIP_GAP, top - 1, 1, 1, ["IB", "VSS", "OUT", "VSS"], ["PD"] * 3, lvt=False)
    bx0, by0, bx1, by1 = content([units, switches])
    bx0, by0, bx1, by1 = bx0 - CLEAR, by0 - CLEAR, bx1 + CLEAR, by1 + CLEAR
    bar = ring(draw, bx0, by0, bx1, by1, "p")
    for strip in (units, switches):
        strip.dummy_links(by0)
    return [units, switches], bar, (bx0 - RING, by0 - RING, bx1 + RING, by1 + RING)


# COMPENSATION
def resistor(draw, x, y):
    """res_high_po body from y upwards, with the contact heads of the kit's 0.35 um cell."""
    half = RZ_W / 2
    top = y + RZ_L
    draw.box(POLY, x - half, y - RZ_HEAD, x + half, top + RZ_HEAD)
    draw.box(POLYRES, x - half, y, x + half, top)
    draw.box(RPM, x - 0.635, y - RZ_HEAD - 0.2, x + 0.635, top + RZ_HEAD + 0.2)
    draw.box(PSDM, x - 0.285, y - RZ_HEAD - 0.11, x + 0.285, top + RZ_HEAD + 0.11)
    draw.box(NPC, x - 0.27, y - RZ_HEAD - 0.095, x + 0.27, top + RZ_HEAD + 0.095)
    pads = []
    for edge, out in ((y, -1), (top, 1)):
        draw.box(LICON, x - 0.095, edge, x + 0.095, edge + out * 2.0)
        draw.box(LI, x - half, edge - out * 0.08, x + half, edge + out * RZ_HEAD)
        draw.cuts(MCON, 0.17, 0.19, x - 0.085, edge, x + 0.085, edge + out * 2.0)
        draw.box(MET1, x - 0.125, edge - out * 0.055, x + 0.125, edge + out * 2.05)
        pads.append((x, edge + out * 1.0))
    return pads


def via_stack(draw, x0, y0, x1, y1, layers):
    """Cuts of 0.2 um at 0.4 um pitch through each (cut, metal) pair, metals 0.1 um beyond the cuts."""
    for cut, metal in layers:
        draw.box(metal, x0, y0, x1, y1)
        draw.cuts(cut, 0.2, 0.2, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)


def capacitor(draw, x, y, landing_y, out_y):
    """cap_mim_m3_1 with its capm at (x, y). The bottom plate (OUT) reaches met2 on a strip at the left,
    and the top plate (COMP) drops through a met3 landing beyond that strip."""
    right, top = x + CC_SIDE, y + CC_SIDE
    plate_left = x - 0.2 - PLATE_STRIP
    draw.box(CAPM, x, y, right, top)
    draw.box(MET3, plate_left, y - 0.2, right + 0.2, top + 0.2)
    draw.cuts(VIA3, 0.2, 0.2, x + 0.2, y + 0.2, right - 0.2, top - 0.2)
    draw.box(MET4, x + 0.1, y + 0.1, right - 0.1, top - 0.1)

    # bottom plate to the OUT bus
    strip_x = plate_left + PLATE_STRIP / 2
    draw.box(MET2, strip_x - 0.4, out_y - BUS / 2, strip_x + 0.4, out_y + BUS / 2)
    draw.cuts(VIA2, 0.2, 0.2, strip_x - 0.3, out_y - 0.1, strip_x + 0.3, out_y + 0.1)

    # top plate down to met1
    lx1 = plate_left - LANDING_SPACE
    lx0 = lx1 - LANDING
    ly0, ly1 = landing_y - LANDING / 2, landing_y + LANDING / 2
    draw.box(MET4, lx0, ly0, x + 0.2, ly1)
    via_stack(draw, lx0, ly0, lx1, ly1, [(VIA3, MET3), (VIA2, MET2)])
    draw.via1(lx0 + LANDING / 2, landing_y)
    return lx0 + LANDING / 2, strip_x, (lx0, y - 0.2, right + 0.2, top + 0.2)


# TOP CELL
def build(path):
    library = gdstk.Library("armgap", unit=1e-6, precision=1e-9)
    top = library.new_cell("bg_buffer")
    draw = Drawing(top)

    # rows and channel
    upper, up, groups = upper_row(EDGE)
    upper_risers = [(groups[0][3][0] + RING / 2, "VSS")]
    for body, strips, _, _ in groups:
        for strip in strips:
            upper_risers += risers(strip, {body})

    # The lower row moves right until none of its risers crosses one from the upper row.
    shift = 0.0
    while True:
        lower = gdstk.Cell("lower")
        low = Drawing(lower)
        lower_strips, lower_bar, lower_box = lower_row(low, EDGE + shift, EDGE)
        lower_risers = [(lower_box[0] + RING / 2, "VSS")]
        for strip in lower_strips:
            lower_risers += risers(strip, {"VSS"})
        if not clash(upper_risers, lower_risers):
            break
        shift += 0.05

    buses = {}
    for index, net in enumerate(reversed(CHANNEL)):
        buses[net] = snap(lower_box[3] + 0.6 + index * BUS_PITCH)
    base = snap(buses[CHANNEL[0]] + 0.6)  # upper row's channel-side edge
    mirrored = {net: base - y for net, y in buses.items()}

    # upper row wiring
    far = min(box[1] for _, _, _, box in groups) - WELL
    top_edge = snap(base - far + EDGE)
    rail_mirrored = base - top_edge + RAIL / 2
    for body, strips, bar, box in groups:
        for strip in strips:
            strip.wire(mirrored, bar, {body})
        if body == "VSS":
            up.riser(box[0] + RING / 2, bar, mirrored["VSS"])
        else:
            for x in (box[0] + RING / 2, box[2] - RING / 2):
                up.riser(x, bar, rail_mirrored)
    top.add(gdstk.Reference(upper, (0, base), x_reflection=True))

    # lower row wiring
    for strip in lower_strips:
        strip.wire(buses, lower_bar, {"VSS"})
    low.riser(lower_box[0] + RING / 2, lower_bar, buses["VSS"])
    for x in (lower_box[0] + RING / 2, lower_box[2] - RING / 2):
        low.riser(x, lower_bar, RAIL / 2)
    top.add(gdstk.Reference(lower))
    rows_right = max(max(box[2] + WELL for _, _, _, box in groups), lower_box[2])

    # Rz, with its COMP head just above the OUT bus
    rz_x = rows_right + 3.0
    rz_y = snap(buses["OUT"] + LANDING_RISE + 1.0)
    comp_head, g2_head = resistor(draw, rz_x, rz_y)
    g2_x = rz_x - 1.5
    draw.box(MET1, g2_x - 0.145, g2_head[1] - 0.145, rz_x + 0.125, g2_head[1] + 0.145)
    draw.riser(g2_x, g2_head[1], buses["G2"])

    # Cc beside Rz
    landing_y = comp_head[1]
    cap_x = rz_x + 2.0 + LANDING + LANDING_SPACE + PLATE_STRIP + 0.2
    cap_y = snap(min(landing_y, buses["OUT"]) - 2.0)
    landing_x, strip_x, mim = capacitor(draw, cap_x, cap_y, landing_y, buses["OUT"])
    draw.box(MET1, comp_head[0] - 0.125, landing_y - 0.145, landing_x, landing_y + 0.145)

    # buses, rails and ports
    width = snap(mim[2] + EDGE)
    ends = {net: rows_right for net in CHANNEL}
    ends["G2"] = g2_x + 0.3
    ends["OUT"] = strip_x + 0.4
    for net, y in buses.items():
        draw.box(MET2, 0, y - BUS / 2, ends[net], y + BUS / 2)
    for net in PORTS:
        draw.label(MET2_LABEL, net, 0.3, buses[net])
    draw.box(MET2, 0, 0, width, RAIL)
    draw.box(MET2, 0, top_edge - RAIL, width, top_edge)
    draw.label(MET2_LABEL, "VSS", 0.3, RAIL / 2)
    draw.label(MET2_LABEL, "VDD", 0.3, top_edge - RAIL / 2)

    path.parent.mkdir(parents=True, exist_ok=True)
    top.flatten()
    library.write_gds(str(path))
    return top


if __name__ == "__main__":
    drawing.main("bg_buffer", build)
