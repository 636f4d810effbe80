#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gmid import size_divider as sizing  # noqa: E402

CELL = "wadrail_divider"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
GRID = 0.005

# KIT LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5)}

# RES_HIGH_PO
# The body marker 66/13 is drawn exactly l long and each head slot starts on its edge, as Magic draws the device.
HEAD = 2.08  # poly beyond the body: 2.0 um slot and 0.08 um surround
SLOT = 0.19
SLOT_LENGTH = 2.0
IMPLANT = 0.2  # RPM, PSDM and NPC beyond the resistor poly

# COMMON-CENTROID ARRAY
ROWS = 3
COLUMN_PITCH = 0.85  # 0.5 um between bodies, above the 0.48 um of poly.9
TRACK_OFFSET = 0.5
TRACK_PITCH = 0.45
TRACKS = {"U": 0, "L": 1, "H": 2}
CHANNEL = 2 * (TRACK_OFFSET + (len(TRACKS) - 1) * TRACK_PITCH) + 0.5
LANE_GAP = 0.65
LANE_PITCH = 0.6
# U is the string above the taps, L the one below and H is R_h; each chain lists its nets from row to row.
CHAINS = {"U": ["VDD", "U01", "U12", "T00"], "L": ["T31", "L01", "L12", "HYS"], "H": ["HYS", "VSS"]}
LANES = {"left": ["L01", "U01", "T00", "HYS", "VSS"], "right": ["U12", "L12", "VDD", "T31", "VSS"]}

# TAP SELECTOR
STRIP = 0.28  # contacted source or drain between two gates
FINGER_PITCH = sizing.SELECTOR_LENGTH + STRIP
SWITCH_PITCH = sizing.SELECTOR_FINGERS * FINGER_PITCH
BUS_Y = 0.9
JOIN_Y = 1.385
BAR = (-0.6, -0.27)  # poly that ties the fingers of one switch
TAP_STRIP = (-1.5, -1.09)
PIN_Y = -2.2

# BELOW THE ARRAY
SEGMENT_GAP = 2.4
SWITCH_X = 7.0
CONTACT_PITCH = 0.36  # keeps 0.19 um between the mcons stacked on a row of contacts


def snap(value):
    return round(value / GRID) * GRID


def end(ends, side):
    return ends[1] if side > 0 else ends[0]


class Drawing:
    def __init__(self):
        self.cell = gdstk.Cell(CELL)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def licon(self, x, y):
        self.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def mcon(self, x, y):
        self.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(MET1, x - 0.16, y - 0.145, x + 0.16, y + 0.145)

    def via(self, x, y):
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(MET1, x - 0.16, y - 0.145, x + 0.16, y + 0.145)
        self.box(MET2, x - 0.15, y - 0.16, x + 0.15, y + 0.16)

    def stack(self, x, y):
        self.mcon(x, y)
        self.via(x, y)

    def resistor(self, x, y, width, length):
        """Body centred near y; returns the lower and upper ends of the poly."""
        bottom = snap(y - length / 2)
        top = bottom + length
        self.box(POLY, x - width / 2, bottom - HEAD, x + width / 2, top + HEAD)
        self.box(POLY_RES, x - width / 2, bottom, x + width / 2, top)
        return bottom - HEAD, top + HEAD

    def head(self, x, tip, side, width, reach=None):
        """Slot and li on the head that ends at tip; with reach, the li runs on to that height."""
        edge = tip - side * HEAD
        self.box(LICON, x - SLOT / 2, edge, x + SLOT / 2, edge + side * SLOT_LENGTH)
        self.box(LI, x - width / 2, edge - side * 0.08, x + width / 2, tip)
        if reach is not None:
            self.box(LI, x - 0.085, tip - side * 0.5, x + 0.085, reach + side * 0.085)

    def implants(self, x0, y0, x1, y1):
        for layer in (RPM, PSDM, NPC):
            self.box(layer, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)


def spread(count, total):
    return [(index + 1) * count // total > index * count // total for index in range(total)]


def arrangement(layout):
    """Group of every unit by row and column, point-symmetric about the centre unit, which is R_h."""
    top, bottom, pieces = layout["top_units"], layout["bottom_units"], layout["hysteresis_pieces"]
    columns = (top + bottom + pieces) // ROWS
    assert columns * ROWS == top + bottom + pieces and pieces % 2 == 1
    middle = columns - pieces
    outer_top = round(top * columns / (2 * columns + middle))
    outer = ["U" if upper else "L" for upper in spread(outer_top, columns)]
    half = ["U" if upper else "L" for upper in spread((top - 2 * outer_top) // 2, middle // 2)]
    rows = [outer, half + ["H"] * pieces + half[::-1], outer[::-1]]
    for group, count in (("U", top), ("L", bottom), ("H", pieces)):
        assert sum(row.count(group) for row in rows) == count
    return rows


def draw_array(drawing, layout, left, base):
    rows = arrangement(layout)
    columns = len(rows[0])
    unit, piece, width = layout["unit_length"], layout["hysteresis_length"], sizing.UNIT_WIDTH
    half = snap(max(unit, piece) / 2 + HEAD + GRID)
    pitch = 2 * half + CHANNEL

    def column_x(column):
        return left + (column + 1) * COLUMN_PITCH

    def row_y(row):
        return base + half + (ROWS - row) * pitch

    # UNITS AND DUMMY RING
    ends = {}
    for row in range(-1, ROWS + 1):
        for column in range(-1, columns + 1):
            inside = 0 <= row < ROWS and 0 <= column < columns
            length = piece if inside and rows[row][column] == "H" else unit
            ends[row, column] = drawing.resistor(column_x(column), row_y(row), width, length)
    bounds = (column_x(-1) - width / 2, row_y(ROWS) - half, column_x(columns) + width / 2, row_y(-1) + half)
    drawing.implants(*bounds)

    lanes = {}
    for edge, names in LANES.items():
        for index, name in enumerate(names):
            if edge == "left":
                x = bounds[0] - LANE_GAP - index * LANE_PITCH
            else:
                x = bounds[2] + LANE_GAP + index * LANE_PITCH
            lanes[edge, name] = {"x": x, "y": []}

    # SERIES CHAINS
    # A row is run one way and enters each group on its top heads. Consecutive units of a group are joined
    # on alternate sides, each group on its own track, so no two joins of one track overlap.
    for group, names in CHAINS.items():
        visits = [row for row in range(ROWS) if group in rows[row]]
        for order, row in enumerate(visits):
            members = [column for column in range(columns) if rows[row][column] == group]
            if row % 2 == 0:
                members, entry, exit_ = members[::-1], "right", "left"
            else:
                entry, exit_ = "left", "right"
            links = [((members[0],), (entry, names[order]), 1)]
            links += [((first, second), None, -1 if index % 2 == 0 else 1)
                      for index, (first, second) in enumerate(zip(members, members[1:]))]
            links.append(((members[-1],), (exit_, names[order + 1]), -1 if len(members) % 2 else 1))
            for joined, lane_key, side in links:
                line = row_y(row) + side * (half + TRACK_OFFSET + TRACKS[group] * TRACK_PITCH)
                xs = [column_x(column) for column in joined]
                for column in joined:
                    drawing.head(column_x(column), end(ends[row, column], side), side, width, reach=line)
                    drawing.mcon(column_x(column), line)
                if lane_key:
                    lane = lanes[lane_key]
                    lane["y"].append(line)
                    xs.append(lane["x"])
                    drawing.via(lane["x"], line)
                drawing.box(MET1, min(xs) - 0.16, line - 0.145, max(xs) + 0.16, line + 0.145)

    # DUMMIES TO VSS
    # Dummy heads are tied by li across their slots and out to the VSS lane on each side.
    ground = [lanes["left", "VSS"], lanes["right", "VSS"]]
    for row in range(-1, ROWS + 1):
        dummy_row = row in (-1, ROWS)
        for side in (-1, 1):
            for column in range(-1, columns + 1):
                if dummy_row or column in (-1, columns):
                    drawing.head(column_x(column), end(ends[row, column], side), side, width)
            tie = end(ends[row, -1], side) - side * 1.0
            if dummy_row:
                drawing.box(LI, ground[0]["x"] - 0.085, tie - 0.25, ground[1]["x"] + 0.085, tie + 0.25)
            else:
                drawing.box(LI, ground[0]["x"] - 0.085, tie - 0.25, column_x(-1), tie + 0.25)
                drawing.box(LI, column_x(columns), tie - 0.25, ground[1]["x"] + 0.085, tie + 0.25)
            for lane in ground:
                drawing.stack(lane["x"], tie)
                lane["y"].append(tie)
    return lanes, bounds


def draw_selector(drawing):
    """One row of PMOS tap switches sharing their TAP strips, in one well tied to T31."""
    length, width = sizing.SELECTOR_LENGTH, sizing.FINGER_WIDTH
    fingers, codes = sizing.SELECTOR_FINGERS, sizing.CODES
    centres = [code * SWITCH_PITCH for code in range(codes)]
    strips = [index * FINGER_PITCH - SWITCH_PITCH / 2 for index in range(fingers * codes + 1)]
    low, high = strips[0] - 0.145, strips[-1] + 0.145

    # DIFFUSION, WELL AND IMPLANTS
    drawing.box(DIFF, low, 0, high, width)
    drawing.box(PSDM, low - 0.125, -0.125, high + 0.125, width + 0.125)
    drawing.box(TAP, low, TAP_STRIP[0], high, TAP_STRIP[1])
    drawing.box(NSDM, low - 0.125, TAP_STRIP[0] - 0.125, high + 0.125, TAP_STRIP[1] + 0.125)
    drawing.box(NWELL, low - 0.18, TAP_STRIP[0] - 0.18, high + 0.18, width + 0.18)

    # TAP BUS AND TAP-NODE STRIPS
    contact_y = width / 2
    for index, x in enumerate(strips):
        drawing.licon(x, contact_y)
        if index % 2 == 0:
            drawing.box(LI, x - 0.085, contact_y - 0.165, x + 0.085, BUS_Y + 0.085)
            drawing.mcon(x, BUS_Y)
        else:
            drawing.box(LI, x - 0.085, contact_y - 0.165, x + 0.085, JOIN_Y + 0.085)
    drawing.box(MET1, strips[0] - 0.16, BUS_Y - 0.145, strips[-1] + 0.16, BUS_Y + 0.145)
    drawing.label(MET1, "TAP", strips[0], BUS_Y)

    # GATES AND SELECT PINS
    contact = (BAR[0] + BAR[1]) / 2
    for code, x in enumerate(centres):
        gates = [x + (index + 0.5) * FINGER_PITCH - SWITCH_PITCH / 2 for index in range(fingers)]
        for gate in gates:
            drawing.box(POLY, gate - length / 2, BAR[0], gate + length / 2, width + 0.13)
        drawing.box(POLY, gates[0] - length / 2, BAR[0], gates[-1] + length / 2, BAR[1])
        drawing.licon(x, contact)
        drawing.box(NPC, x - 0.185, contact - 0.185, x + 0.185, contact + 0.185)
        drawing.box(LI, x - 0.25, contact - 0.085, x + 0.25, contact + 0.085)
        drawing.box(MCON, x - 0.085, contact - 0.085, x + 0.085, contact + 0.085)
        drawing.box(MET1, x - 0.145, PIN_Y - 0.2, x + 0.145, contact + 0.145)
        drawing.label(MET1, f"SEL_N{code}", x, PIN_Y)
        drawing.box(LI, x - FINGER_PITCH - 0.085, JOIN_Y - 0.085, x + FINGER_PITCH + 0.085, JOIN_Y + 0.085)
        drawing.stack(x, JOIN_Y)

    # WELL TAP TO T31
    tie = centres[-1] + 1.3
    tap_y = (TAP_STRIP[0] + TAP_STRIP[1]) / 2
    for x in centres:
        drawing.licon(x, tap_y)
    drawing.box(LI, centres[0] - 0.165, tap_y - 0.085, tie + 0.085, tap_y + 0.085)
    drawing.box(LI, tie - 0.085, tap_y - 0.085, tie + 0.085, JOIN_Y + 0.085)
    drawing.box(LI, centres[-1], JOIN_Y - 0.085, tie + 0.085, JOIN_Y + 0.085)
    return centres


def draw_segments(drawing, layout, centres, bottom):
    """Tap segments in a serpentine, each node T_k over switch k, with a dummy at each end."""
    lengths = [snap(length) for length in layout["segment_lengths"]]
    lengths = [lengths[0]] + lengths + [lengths[-1]]
    width = sizing.TAP_WIDTH
    xs = [centres[0] - SWITCH_PITCH / 2 + index * SWITCH_PITCH for index in range(len(lengths))]
    middle = bottom + max(lengths) / 2 + HEAD
    ends = [drawing.resistor(x, middle, width, length) for x, length in zip(xs, lengths)]
    top = max(high for _, high in ends)
    drawing.implants(xs[0] - width / 2, bottom, xs[-1] + width / 2, top)

    def pad(index, side):
        tip = end(ends[index], side)
        return sorted((tip, tip - side * (HEAD + 0.08)))

    # NODES
    # The dummy on the left is shorted to T00 and the one on the right to T31.
    nodes = {}
    for code, x in enumerate(centres):
        side = 1 if code % 2 == 0 else -1
        for index in (code, code + 1):
            drawing.head(xs[index], end(ends[index], side), side, width)
        pads = [pad(index, side) for index in (code, code + 1)]
        y = snap((max(low for low, _ in pads) + min(high for _, high in pads)) / 2)
        drawing.box(LI, xs[code], y - 0.2, xs[code + 1], y + 0.2)
        drawing.stack(x, y)
        nodes[code] = [y]
    for index, code, side in ((0, 0, -1), (len(xs) - 1, len(centres) - 1, 1)):
        x = centres[code]
        drawing.head(xs[index], end(ends[index], side), side, width)
        y = snap(sum(pad(index, side)) / 2)
        drawing.box(LI, xs[index], y - 0.2, x + 0.085 if index == 0 else x - 0.085, y + 0.2)
        drawing.stack(x, y)
        nodes[code].append(y)
    for code, x in enumerate(centres):
        drawing.box(MET2, x - 0.15, JOIN_Y - 0.16, x + 0.15, max(nodes[code]) + 0.16)
    return top + IMPLANT


def draw_hysteresis_switch(drawing, x, tap_y):
    """XMH with its substrate tap under the source; returns the drain contact row and the top."""
    width, length = sizing.switch_width(sizing.design()), sizing.SWITCH_LENGTH
    count = int((width - 0.12 + CONTACT_PITCH - 0.17) // CONTACT_PITCH)
    first = x + (width - (count * CONTACT_PITCH - CONTACT_PITCH + 0.17)) / 2 + 0.085
    contacts = [first + index * CONTACT_PITCH for index in range(count)]

    # SUBSTRATE TAP
    tap = (tap_y - 0.205, tap_y + 0.205)
    source = tap[1] + 0.27
    drawing.box(TAP, x, tap[0], x + width, tap[1])
    drawing.box(PSDM, x - 0.125, tap[0] - 0.125, x + width + 0.125, source - 0.135)

    # DEVICE
    drain = source + 0.285 + length
    top = drain + 0.285
    drawing.box(DIFF, x, source, x + width, top)
    drawing.box(NSDM, x - 0.125, source - 0.135, x + width + 0.125, top + 0.125)
    drawing.box(POLY, x - 0.13, source + 0.285, x + width + 0.75, drain)
    for row_y in (tap_y, source + 0.145, drain + 0.14):
        for contact in contacts:
            drawing.licon(contact, row_y)
            drawing.box(MCON, contact - 0.085, row_y - 0.085, contact + 0.085, row_y + 0.085)
        drawing.box(LI, contacts[0] - 0.165, row_y - 0.085, contacts[-1] + 0.165, row_y + 0.085)
    drawing.box(MET1, x, tap_y - 0.145, x + width, source + 0.29)
    drawing.box(MET1, x, drain - 0.005, x + width, drain + 0.285)

    # GATE CONTACT
    gate_x, gate_y = x + width + 0.45, source + 0.285 + length / 2
    drawing.licon(gate_x, gate_y)
    drawing.box(NPC, gate_x - 0.185, gate_y - 0.185, gate_x + 0.185, gate_y + 0.185)
    drawing.box(LI, gate_x - 0.165, gate_y - 0.115, gate_x + 0.165, gate_y + 0.115)
    drawing.box(MCON, gate_x - 0.085, gate_y - 0.085, gate_x + 0.085, gate_y + 0.085)
    drawing.box(MET1, gate_x - 0.145, gate_y - 0.145, gate_x + 0.4, gate_y + 0.145)
    drawing.label(MET1, "HS", gate_x, gate_y)
    return drain + 0.14, top


def build():
    layout = sizing.design()
    drawing = Drawing()
    centres = draw_selector(drawing)
    segment_top = draw_segments(drawing, layout, centres, JOIN_Y + SEGMENT_GAP)
    node_y = segment_top + 1.0
    ground_y = node_y + 0.8
    hysteresis_y, switch_top = draw_hysteresis_switch(drawing, SWITCH_X, ground_y)
    array_width = (len(arrangement(layout)[0]) + 1) * COLUMN_PITCH
    left = (centres[0] + centres[-1] - array_width) / 2
    lanes, bounds = draw_array(drawing, layout, left, switch_top + 2.5)

    # END NODES OF THE STRING
    for code, key in ((0, ("left", "T00")), (len(centres) - 1, ("right", "T31"))):
        lane, x = lanes[key], centres[code]
        lane["y"].append(node_y)
        drawing.via(lane["x"], node_y)
        drawing.via(x, node_y)
        drawing.box(MET2, x - 0.15, JOIN_Y, x + 0.15, node_y)
        drawing.box(MET1, min(lane["x"], x) - 0.16, node_y - 0.145, max(lane["x"], x) + 0.16, node_y + 0.145)
    lane = lanes["left", "HYS"]
    lane["y"].append(hysteresis_y)
    drawing.via(lane["x"], hysteresis_y)
    drawing.box(MET1, lane["x"] - 0.16, hysteresis_y - 0.145, SWITCH_X, hysteresis_y + 0.145)

    # SUPPLIES
    ground = [lanes["left", "VSS"], lanes["right", "VSS"]]
    for lane in ground:
        lane["y"].append(ground_y)
        drawing.via(lane["x"], ground_y)
    drawing.box(MET1, ground[0]["x"] - 0.16, ground_y - 0.145, ground[1]["x"] + 0.16, ground_y + 0.145)
    drawing.label(MET1, "VSS", ground[0]["x"] + 1.0, ground_y)
    lane = lanes["right", "VDD"]
    lane["y"].append(bounds[3] + 1.0)
    drawing.label(MET2, "VDD", lane["x"], bounds[3] + 1.0)

    # LANES
    for lane in lanes.values():
        drawing.box(MET2, lane["x"] - 0.15, min(lane["y"]) - 0.16, lane["x"] + 0.15, max(lane["y"]) + 0.16)
    return drawing.cell


def plot(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch

    styles = [(NWELL, "nwell", "#c8e6c9", 0.5), (RPM, "rpm", "#ffe0b2", 0.5), (DIFF, "diff", "#43a047", 0.7),
              (TAP, "tap", "#1b5e20", 0.7), (POLY, "poly", "#e53935", 0.6), (POLY_RES, "poly.res", "#8e24aa", 0.7),
              (LI, "li", "#29b6f6", 0.6), (MET1, "met1", "#1a237e", 0.5), (MET2, "met2", "#ff9800", 0.5)]
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, (whole, detail) = plt.subplots(1, 2, figsize=(10, 9), gridspec_kw={"width_ratios": [1, 3]})
    for axes, top in ((whole, y1), (detail, y0 + 32)):
        for layer, _, colour, alpha in styles:
            shapes = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        axes.set_xlim(x0 - 1, x1 + 1)
        axes.set_ylim(y0 - 1, top + 1)
        axes.set_aspect("equal")
        axes.set_xlabel("x (um)")
    whole.set_ylabel("y (um)")
    whole.set_title(f"{CELL}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    detail.set_title("tap switches, tap segments and the R_h switch", fontsize=9)
    detail.legend(handles=[Patch(color=colour, alpha=alpha, label=name) for _, name, colour, alpha in styles],
                  loc="upper left", bbox_to_anchor=(0.0, -0.12), ncol=5, fontsize=8)
    figure.savefig(path, dpi=100, bbox_inches="tight")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", type=Path, help="also draw the layout into this PNG")
    arguments = parser.parse_args()
    cell = build()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {GDS.relative_to(ROOT)}, {x1 - x0:.2f} x {y1 - y0:.2f} um")
    if arguments.plot:
        plot(cell, arguments.plot)
        print(f"wrote {arguments.plot}")


if __name__ == "__main__":
    main()
