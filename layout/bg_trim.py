import gdstk

import bg_sense
import drawing
from bg_core import segment, guard_ring, SEGMENT_W, SEGMENT_L, LAND, HEAD, PITCH, DUMMIES
from bg_sense import STRAP
from drawing import (NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, MET2, MET2_LABEL, RPM, NSDM, PSDM, NPC,
                     snap)

TAPS = 128
BITS = 7

# STRING AND RING
RING_SIDE, RING_END = 1.2, 2.2  # segments to the inside of the guard ring
RING_WIDTH = 0.6
DROP = 0.4  # met2 from a tap to its leaf switch

# SWITCH ROWS
REGION = 0.45
GATE_L = 0.15
SWITCH_W = 1.0
OFFSET = REGION + GATE_L  # input region to the output region
ROW = 5.2
JOG = 1.5  # input jogs above the diffusion
TAP_GAP = 0.55  # diffusion to the n-tap strip above it
TAP_STRIP = 0.41
BUS_DROP = (1.2, 2.1)  # TRIMk and TRIMBk below the diffusion
WELL_TO_STRING = 2.5

# INVERTERS
INVERTER_W, INVERTER_L = 1.0, 1.0
INVERTER_GAP = 3.0  # inverter pfet to the first leaf

# POWER
SPINE = 0.5
POWER_PITCH = 0.9  # VDD, VSS and VT below the last gate bus


class Drawing(bg_sense.Drawing):
    def jog(self, xa, xb, y):
        half = STRAP / 2
        self.box(MET1, min(xa, xb) - half, y - half, max(xa, xb) + half, y + half)


# DEVICES
def diffusion(draw, y0, width, regions):
    """Source and drain contacts of a horizontal diffusion, each region strapped on li and met1."""
    for x in regions:
        draw.cuts(LICON, 0.17, 0.17, x - 0.085, y0 + 0.1, x + 0.085, y0 + width - 0.1)
        draw.box(LI, x - STRAP / 2, y0 + 0.02, x + STRAP / 2, y0 + width - 0.02)
        draw.cuts(MCON, 0.17, 0.19, x - 0.085, y0 + 0.1, x + 0.085, y0 + width - 0.1)
        draw.box(MET1, x - STRAP / 2, y0 + 0.02, x + STRAP / 2, y0 + width - 0.02)


def gate_pad(draw, x0, x1, x, y0):
    """Poly pad under the diffusion edge y0, contacted up to met1 at x."""
    draw.box(POLY, x0, y0 - 0.53, x1, y0 - 0.2)
    draw.box(LICON, x - 0.085, y0 - 0.45, x + 0.085, y0 - 0.28)
    draw.box(LI, x - 0.125, y0 - 0.53, x + 0.125, y0 - 0.2)
    draw.box(MCON, x - 0.085, y0 - 0.45, x + 0.085, y0 - 0.28)
    draw.box(NPC, x - 0.185, y0 - 0.55, x + 0.185, y0 - 0.18)


def switch_pair(draw, x, y0):
    """Two pfets sharing their output region at x, inputs at x -/+ OFFSET."""
    y1 = y0 + SWITCH_W
    half = OFFSET + REGION / 2
    draw.box(DIFF, x - half, y0, x + half, y1)
    diffusion(draw, y0, SWITCH_W, [x - OFFSET, x, x + OFFSET])
    for side in (-1, 1):
        inner, outer = x + side * REGION / 2, x + side * (REGION / 2 + GATE_L)
        draw.box(POLY, inner, y0 - 0.2, outer, y1 + 0.13)
        # The pad sits under the input region, which keeps the output riser clear between the two pads.
        pad = x + side * OFFSET
        gate_pad(draw, inner, pad + side * 0.135, pad, y0)


def inverter_half(draw, x, y0, kind):
    """One device of an inverter, source on the left: regions at x + 0.225 and x + 1.675, gate between."""
    y1 = y0 + INVERTER_W
    draw.box(DIFF, x, y0, x + 2 * REGION + INVERTER_L, y1)
    if kind == "n":
        draw.box(NSDM, x - 0.125, y0 - 0.125, x + 2 * REGION + INVERTER_L + 0.125, y1 + 0.125)
    source, gate, drain = x + REGION / 2, x + REGION + INVERTER_L / 2, x + 1.5 * REGION + INVERTER_L
    diffusion(draw, y0, INVERTER_W, [source, drain])
    draw.box(POLY, x + REGION, y0 - 0.2, x + REGION + INVERTER_L, y1 + 0.13)
    gate_pad(draw, x + REGION, x + REGION + INVERTER_L, gate, y0)
    return source, gate, drain


# TAP STRING
def tap_string(draw, x0, y0):
    """128 segments snaking from VRT at the top of the first to VR at the top of the last, with
    two VSS dummies at each end. Returns the ring box and the head pads by segment."""
    count = TAPS + 2 * DUMMIES
    pads = [segment(draw, x0 + (index - DUMMIES) * PITCH, y0) for index in range(count)]
    left = x0 - DUMMIES * PITCH - SEGMENT_W / 2
    right = x0 + (TAPS + DUMMIES - 1) * PITCH + SEGMENT_W / 2
    bottom, top = y0 - HEAD, y0 + SEGMENT_L + HEAD
    draw.box(RPM, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    draw.box(PSDM, left - 0.11, bottom - 0.11, right + 0.11, top + 0.11)
    ring = (left - RING_SIDE, bottom - RING_END, right + RING_SIDE, top + RING_END)
    guard_ring(draw, *ring, width=RING_WIDTH)

    def bridge(a, b):
        (xa, y), (xb, _) = sorted((a, b))
        draw.box(MET1, xa + LAND, y - 1.0, xb - LAND, y + 1.0)

    # dummies tied to VSS at both heads
    for end in (0, 1):
        for first, last, edge in ((0, DUMMIES - 1, ring[0]), (count - DUMMIES, count - 1, ring[2])):
            for index in range(first, last):
                bridge(pads[index][end], pads[index + 1][end])
            x, y = pads[first if edge < x0 else last][end]
            draw.box(MET1, x, y - 1.0, edge, y + 1.0)

    # odd taps at the bottom heads, even taps at the top
    active = pads[DUMMIES:DUMMIES + TAPS]
    for tap in range(1, TAPS):
        end = 0 if tap % 2 else 1
        bridge(active[tap - 1][end], active[tap][end])
    return ring, active


# SELECTION TREE
def switch_x(level, index):
    return ((2 << level) * index + (1 << level) - 1) * PITCH


def tree(draw, top, left, right, band_left):
    """Seven rows of switch pairs, leaves first, each with its n-tap strip above and its two gate
    buses below. Returns the diffusion bottom, the bus heights and the switch centres of each row."""
    rows = []
    for level in range(BITS):
        y1 = top - level * ROW
        y0 = y1 - SWITCH_W
        centres = [switch_x(level, index) for index in range(TAPS >> (level + 1))]
        jog = y1 + JOG
        buses = [y0 - drop for drop in BUS_DROP]
        following = jog - ROW if level + 1 < BITS else None

        # n-tap strip
        tap = (left, y1 + TAP_GAP, right, y1 + TAP_GAP + TAP_STRIP)
        draw.box(TAP, *tap)
        draw.box(LI, *tap)
        draw.box(NSDM, left - 0.125, y1 + 0.3, right + 0.125, tap[3] + 0.125)
        draw.cuts(LICON, 0.17, 0.33, left + 0.12, tap[1] + 0.12, right - 0.12, tap[3] - 0.12)
        draw.box(PSDM, band_left, y0 - 0.125, centres[-1] + OFFSET + REGION / 2 + 0.125, y1 + 0.3)

        for x in centres:
            switch_pair(draw, x, y0)
            draw.riser(x - OFFSET, y0 - 0.22, buses[0])
            draw.riser(x + OFFSET, y0 - 0.22, buses[1])
            if following is not None:
                draw.riser(x, y1 - 0.02, following, via=False)
            for side in (-1, 1):
                draw.riser(x + side * OFFSET, y0 + 0.02, jog, via=level == 0)
            if level > 0:
                draw.jog(x - OFFSET, x - (1 << (level - 1)) * PITCH, jog)
                draw.jog(x + OFFSET, x + (1 << (level - 1)) * PITCH, jog)
        rows.append((y0, buses, centres))
    return rows


# TOP CELL
def build(path):
    library = gdstk.Library("armgap", unit=1e-6, precision=1e-9)
    top = library.new_cell("bg_trim")
    draw = Drawing(top)

    # string above the tree, segment 0 at x = 0
    ring, heads = tap_string(draw, 0, 0)
    ring_bottom = ring[1] - RING_WIDTH
    first_row = snap(ring_bottom - WELL_TO_STRING - TAP_GAP - TAP_STRIP - 0.4)

    # POWER COLUMNS
    # VDD spine, inverter pfets and the tree in one n-well, nfets to the left on the VSS spine.
    pfet_x = -OFFSET - REGION / 2 - INVERTER_GAP - 2 * REGION - INVERTER_L
    vdd_x = pfet_x - 1.0
    vdd_right = switch_x(0, TAPS // 2 - 1) + OFFSET + REGION / 2 + 1.5
    well_left = vdd_x - SPINE / 2 - 0.6
    nfet_x = well_left - 1.0 - 2 * REGION - INVERTER_L
    vss_x = nfet_x - 1.0 - TAP_STRIP / 2

    tap_left, tap_right = vdd_x - SPINE / 2 - 0.3, vdd_right + SPINE / 2 + 0.3
    rows = tree(draw, first_row, tap_left, tap_right, pfet_x - 0.125)
    last_y0 = rows[-1][0]
    well_bottom = last_y0 - 1.0
    draw.box(NWELL, well_left, well_bottom, tap_right + 0.3, first_row + TAP_GAP + TAP_STRIP + 0.4)

    # INVERTERS
    power = {"VDD": rows[-1][1][1] - POWER_PITCH, "VSS": rows[-1][1][1] - 2 * POWER_PITCH}
    for level, (y0, (trim, complement), centres) in enumerate(rows):
        for x, kind, spine in ((pfet_x, "p", vdd_x), (nfet_x, "n", vss_x)):
            source, gate, drain = inverter_half(draw, x, y0, kind)
            draw.riser(gate, y0 - 0.22, trim)
            draw.riser(drain, y0 + SWITCH_W - 0.02, complement)
            draw.box(MET1, spine, y0 + 0.3, source, y0 + 0.7)
        last = centres[-1]
        draw.box(MET2, nfet_x + REGION + INVERTER_L / 2 - 0.2, trim - 0.2, last - OFFSET + 0.2, trim + 0.2)
        draw.box(MET2, nfet_x + 1.5 * REGION + INVERTER_L - 0.2, complement - 0.2, last + OFFSET + 0.2,
                 complement + 0.2)
        draw.label(MET2_LABEL, f"TRIM{level}", nfet_x + REGION + INVERTER_L / 2, trim)

    # VDD SPINES
    # The n-tap strips join the spines on li alone, which is enough for a well that carries only leakage.
    for x in (vdd_x, vdd_right):
        draw.box(MET1, x - SPINE / 2, power["VDD"], x + SPINE / 2, first_row + TAP_GAP + TAP_STRIP)
        draw.via1(x, power["VDD"])
        for y0, _, _ in rows:
            strip = y0 + SWITCH_W + TAP_GAP
            draw.cuts(MCON, 0.17, 0.19, x - 0.2, strip + 0.12, x + 0.2, strip + TAP_STRIP - 0.12)

    # VSS SPINE AND ITS P-TAP COLUMN
    column = (vss_x - TAP_STRIP / 2, power["VSS"] + 0.6, vss_x + TAP_STRIP / 2, ring_bottom - 1.0)
    draw.box(TAP, *column)
    draw.box(LI, *column)
    draw.box(PSDM, column[0] - 0.125, column[1] - 0.125, column[2] + 0.125, column[3] + 0.125)
    draw.cuts(LICON, 0.17, 0.33, column[0] + 0.12, column[1] + 0.12, column[2] - 0.12, column[3] - 0.12)
    draw.cuts(MCON, 0.17, 0.33, column[0] + 0.12, column[1] + 0.12, column[2] - 0.12, column[3] - 0.12)
    draw.box(MET1, vss_x - SPINE / 2, power["VSS"], vss_x + SPINE / 2, ring[1])
    draw.box(MET1, vss_x - SPINE / 2, ring_bottom, ring[0], ring[1])
    draw.via1(vss_x, power["VSS"])

    # TAPS TO THE LEAVES
    leaf_jog = rows[0][0] + SWITCH_W + JOG
    for index in range(TAPS // 2):
        x = switch_x(0, index)
        for tap, side in ((2 * index, -1), (2 * index + 1, 1)):
            end = 0 if tap % 2 else 1
            _, hy = heads[tap][end]
            draw.via1(x + side * OFFSET, hy)
            draw.box(MET2, x + side * OFFSET - DROP / 2, leaf_jog, x + side * OFFSET + DROP / 2, hy)

    # PORTS
    edge = ring[3] + RING_WIDTH + 1.0
    vrt_x, vrt_y = -OFFSET, heads[0][1][1]
    vr_x, vr_y = heads[-1][1]
    draw.box(MET2, vrt_x - DROP / 2, vrt_y, vrt_x + DROP / 2, edge)
    draw.via1(vr_x, vr_y)
    draw.box(MET2, vr_x - DROP / 2, vr_y, vr_x + DROP / 2, edge)
    draw.label(MET2_LABEL, "VRT", vrt_x, edge - 0.5)
    draw.label(MET2_LABEL, "VR", vr_x, edge - 0.5)

    left, right = vss_x - SPINE / 2, vdd_right + SPINE / 2
    for net, y in power.items():
        draw.box(MET2, left, y - 0.2, right, y + 0.2)
        draw.label(MET2_LABEL, net, left + 0.5, y)

    vt_x = switch_x(BITS - 1, 0)
    vt_y = power["VSS"] - POWER_PITCH
    draw.riser(vt_x, rows[-1][0] + SWITCH_W - 0.02, vt_y)
    draw.box(MET2, vt_x - 0.2, vt_y - 1.0, vt_x + 0.2, vt_y + 0.16)
    draw.label(MET2_LABEL, "VT", vt_x, vt_y - 0.5)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return top


if __name__ == "__main__":
    drawing.main("bg_trim", build)
