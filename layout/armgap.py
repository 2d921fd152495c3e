import argparse
from pathlib import Path

import gdstk

import drawing
from drawing import MET1, MET2, MET3, MET4, MET1_LABEL, MET2_LABEL, MET4_LABEL, MET4_PIN, VIA1, VIA2, VIA3, snap

# PLACEMENT
# Two rows of blocks face a channel of met4 trunks, one a net. Each port drops to its trunk on met3.
# A block's port takes the macro net of its own name unless renamed, as in the macro's open netlist.
# TRIM0 to TRIM6 run beside PD, so their pins lie beside it at the edge. The blocks that take them come
# first in the row, next to the pins, because a long trunk that ends on gates alone breaks the antenna ratio.
MACROS = {
    "armgap": {
        "top": ["bg_pdctl", "bg_mirror", "bg_buffer", "bg_startup"],
        "bottom": ["bg_sense", "bg_core", "bg_amp"],
        "renamed": {
            "bg_amp": {"PG_AMP": "PG"},
            "bg_buffer": {"INP": "VR", "INN": "VREF", "OUT": "VREF", "PD": "PDI"},
        },
        "pins": ["VDD", "VSS", "PD", "VREF"],
        "trunks": ["VSS", "PD", "PDI", "PDB", "VM", "PG", "NB", "D1", "D2", "S", "VA", "VB", "VR", "IB", "VREF",
                   "VDD"],
        "open": [],
    },
    "armgap_trim": {
        "top": ["bg_pdctl", "bg_trim", "bg_mirror", "bg_buffer", "bg_startup"],
        "bottom": ["bg_sense", "bg_core_trim", "bg_amp", "bg_curv", "bg_divider"],
        "renamed": {
            "bg_amp": {"PG_AMP": "PG"},
            "bg_buffer": {"INP": "VT", "INN": "FB", "OUT": "VREF", "PD": "PDI"},
        },
        "pins": ["VDD", "VSS", "PD", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "TRIM6", "VREF"],
        "trunks": ["VSS", "TRIM6", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "PD", "PDI", "PDB", "VM",
                   "PG", "NB", "D1", "D2", "S", "VA", "VB", "VR", "VRT", "VT", "FB", "IB", "VREF", "VDD"],
        "open": ["E3"],  # the core's probe of Q3, which no other block takes
    },
}
GAP = 12.0  # between blocks, and from a row to the channel
EDGE = 6.0  # pins side of the macro
TRUNK_WIDTH = {"VDD": 3.0, "VSS": 3.0}
TRACK = 0.6
TRACK_SPACE = 0.6

# DROPS
DROP = 0.4  # met3 width
DROP_PITCH = 1.2
PAD = 0.21  # half side of a via pad
CUT = {VIA1: 0.15, VIA2: 0.2, VIA3: 0.2}
CLEAR = 0.35  # from a drop or pad to the block's own metal


class Drawing(drawing.Drawing):
    def via(self, cut, below, above, x, y):
        self.box(below, x - PAD, y - PAD, x + PAD, y + PAD)
        self.box(above, x - PAD, y - PAD, x + PAD, y + PAD)
        half = CUT[cut] / 2
        self.box(cut, x - half, y - half, x + half, y + half)


class Block:
    """A drawn block placed in the macro, with its ports in macro coordinates."""

    def __init__(self, library, name, gds, renamed):
        source = gdstk.read_gds(str(gds))
        for cell in source.cells:
            if cell.name not in {existing.name for existing in library.cells}:
                library.add(cell)
        self.cell = next(cell for cell in library.cells if cell.name == name)
        self.name = name
        self.renamed = renamed
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()
        self.origin = (0.0, 0.0)
        self.merged = {}

    def place(self, left, bottom):
        self.origin = (snap(left - self.x0), snap(bottom - self.y0))

    def shapes(self, layer):
        """The block's merged shapes on one layer, placed."""
        if layer not in self.merged:
            dx, dy = self.origin
            polygons = self.cell.get_polygons(layer=layer[0], datatype=layer[1])
            for polygon in polygons:
                polygon.translate(dx, dy)
            self.merged[layer] = gdstk.boolean(polygons, [], "or")
        return self.merged[layer]

    def ports(self):
        dx, dy = self.origin
        renamed = self.renamed.get(self.name, {})
        for label in self.cell.labels:
            layer = {MET1_LABEL: MET1, MET2_LABEL: MET2}.get((label.layer, label.texttype))
            if layer is not None:
                x, y = label.origin
                yield label.text, renamed.get(label.text, label.text), layer, (x + dx, y + dy)


def overlaps(box, polygons):
    probe = gdstk.rectangle(box[:2], box[2:])
    return any(gdstk.boolean(probe, polygon, "and") for polygon in polygons)


def inside(box, polygon):
    corners = [(box[0], box[1]), (box[0], box[3]), (box[2], box[1]), (box[2], box[3])]
    return all(gdstk.inside([corner], [polygon])[0] for corner in corners)


def drop_point(block, layer, point, channel_y, taken):
    """The x nearest the label where a via stack fits on the port's own shape and a met3
    drop reaches the channel clear of the block's met3 and of every other drop."""
    x_label, y = point
    own = next(polygon for polygon in block.shapes(layer) if gdstk.inside([point], [polygon])[0])
    met2 = block.shapes(MET2)
    met3 = block.shapes(MET3)
    (left, _), (right, _) = own.bounding_box()
    candidates = sorted((snap(left + 0.05 * step) for step in range(int((right - left) / 0.05) + 1)),
                        key=lambda x: abs(x - x_label))
    for x in candidates:
        if any(abs(x - other) < DROP_PITCH for other in taken):
            continue
        pad = (x - PAD, y - PAD, x + PAD, y + PAD)
        landing = CUT[VIA1 if layer == MET1 else VIA2] / 2 + 0.06
        if not inside((x - landing, y - landing, x + landing, y + landing), own):
            continue
        if layer == MET1 and overlaps((pad[0] - CLEAR, pad[1] - CLEAR, pad[2] + CLEAR, pad[3] + CLEAR), met2):
            continue
        span = (x - DROP / 2 - CLEAR, min(y, channel_y), x + DROP / 2 + CLEAR, max(y, channel_y))
        if overlaps(span, met3):
            continue
        taken.append(x)
        return x
    raise SystemExit(f"{block.name}: no room to drop port at {point}")


# TOP CELL
def build(path, blocks_folder, name):
    plan = MACROS[name]
    top_row, bottom_row, trunks, pins = plan["top"], plan["bottom"], plan["trunks"], plan["pins"]
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    top = library.new_cell(name)
    draw = Drawing(top)
    blocks = {block: Block(library, block, blocks_folder / f"{block}.gds", plan["renamed"])
              for block in top_row + bottom_row}

    # ROWS AND CHANNEL
    heights = [TRUNK_WIDTH.get(net, TRACK) for net in trunks]
    channel = sum(heights) + TRACK_SPACE * (len(trunks) + 1)
    bottom_height = max(blocks[block].y1 - blocks[block].y0 for block in bottom_row)
    channel_bottom = bottom_height + GAP
    channel_top = channel_bottom + channel
    for row, bottom in ((bottom_row, None), (top_row, channel_top + GAP)):
        x = EDGE + GAP
        for block_name in row:
            block = blocks[block_name]
            height = block.y1 - block.y0
            block.place(x, bottom if bottom is not None else bottom_height - height)
            top.add(gdstk.Reference(block.cell, block.origin))
            x += block.x1 - block.x0 + GAP

    trunk_y = {}
    y = channel_bottom + TRACK_SPACE
    for net, height in zip(trunks, heights):
        trunk_y[net] = y + height / 2
        y += height + TRACK_SPACE

    # DROPS
    taken = []
    reach = {net: [] for net in trunks}
    for block_name in bottom_row + top_row:
        block = blocks[block_name]
        for _, net, layer, point in block.ports():
            if net in plan["open"]:
                continue
            x = drop_point(block, layer, point, trunk_y[net], taken)
            y = point[1]
            if layer == MET1:
                draw.via(VIA1, MET1, MET2, x, y)
            draw.via(VIA2, MET2, MET3, x, y)
            draw.box(MET3, x - DROP / 2, y, x + DROP / 2, trunk_y[net])
            draw.via(VIA3, MET3, MET4, x, trunk_y[net])
            reach[net].append(x)

    # TRUNKS AND PINS
    for net in trunks:
        half = TRUNK_WIDTH.get(net, TRACK) / 2
        left = 0.0 if net in pins else min(reach[net]) - 1.0
        right = max(reach[net]) + 1.0
        draw.box(MET4, left, trunk_y[net] - half, right, trunk_y[net] + half)
        if net in pins:
            draw.box(MET4_PIN, 0.0, trunk_y[net] - half, 2 * half, trunk_y[net] + half)
            draw.label(MET4_PIN, net, half, trunk_y[net])
        else:
            draw.label(MET4_LABEL, net, left + 0.5, trunk_y[net])

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return top


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--macro", choices=sorted(MACROS), default="armgap")
    parser.add_argument("--blocks", type=Path, default=Path("build/layout"))
    parser.add_argument("--out", type=Path, default=Path("build/macro"))
    arguments = parser.parse_args()
    cell = build(arguments.out / f"{arguments.macro}.gds", arguments.blocks, arguments.macro)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{arguments.macro} {x1 - x0:.2f} x {y1 - y0:.2f} um")
