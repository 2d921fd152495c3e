import argparse
import math
from pathlib import Path

import gdstk

# LAYERS
DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)
CAPM = (89, 44)
HVTP = (78, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        pitch = size + space
        columns = max(1, math.floor((x1 - x0 + space) / pitch + 1e-6))
        rows = max(1, math.floor((y1 - y0 + space) / pitch + 1e-6))
        left = snap((x0 + x1 - columns * pitch + space) / 2)
        bottom = snap((y0 + y1 - rows * pitch + space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    def port_buses(self, buses, left, right, ports, width=0.4):
        """One met2 bus a net from left to right, each port labelled near its left end."""
        for y in buses.values():
            self.box(MET2, left, y - width / 2, right, y + width / 2)
        for net in ports:
            self.label(MET2_LABEL, net, left + 0.5, buses[net])


def main(name, build):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path("build/layout"))
    arguments = parser.parse_args()
    cell = build(arguments.out / f"{name}.gds")
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{name} {x1 - x0:.2f} x {y1 - y0:.2f} um")
