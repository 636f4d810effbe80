import argparse
import os
import re
from dataclasses import dataclass, field

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "wadrail_comparator"
NETLIST = os.path.join(ROOT, "spice", CELL + ".spice")
GDS = os.path.join(ROOT, "build", "gds", CELL + ".gds")

PORTS = ["TAP", "VREF", "IBN", "BIAS_OK", "GOOD", "CMP", "VDD", "VSS"]
QUIET = "OUT"       # high-impedance decision node, kept short and away from other wires

# SKY130 LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
}
MET1_LABEL = (68, 5)

# RULES AND PITCHES
GRID = 0.005
CUT = 0.17          # licon and mcon
CUT_END = 0.06      # diffusion and metal 1 past a cut, one direction
LI_END = 0.1        # li past the end cuts of a strip
TAP_CUT_END = 0.12
VIA = 0.15
LICON_PITCH = 0.34
SD = 0.5            # contacted source or drain between gates
BREAK = 0.4         # diffusion gap where adjacent fingers share no net
ENDCAP = 0.13
PAD_GAP = 0.35      # diffusion top to gate pad
PAD = 0.37          # poly pad around its licon
LI_PAD = 0.33
WIRE = 0.26         # metal 1 and 2 over a 0.15 via
VIA_END = 0.085
TRACK_PITCH = 0.6
TAP_GAP = 0.6       # diffusion to the tap strip along each row
TAP_HEIGHT = 0.41
TAP_OVERHANG = 0.4
IMPLANT = 0.125
WELL = 0.2
FIRST_SD_TRACK = 1.5
FIRST_GATE_TRACK = 0.4
BAND_MARGIN = 0.4
CHANNEL_MARGIN = 1.0

# Rows from bottom to top. Each list is the finger order, one entry per finger; dummies are added at both ends.
ROWS = [
    ("tail", ["XMT1", "XMB", "XMT2"]),
    ("stack", ["XMND2", "XMND3", "XMND4", "XMCP"]),
    ("pair", ["XM1", "XM2", "XM2", "XM1"]),
    ("nmirror", ["XM7", "XM8"]),
    ("ncascode", ["XM11", "XM11"] + ["XM12"] * 4 + ["XM11", "XM11"]),
    ("nlogic", ["XCL", "XI1N", "XI2N", "XICN", "XI4N", "XGBN", "XGAN", "XBIN"]),
    ("plogic", ["XI1P", "XI2P", "XICP", "XGAP", "XGBP", "XI4P", "XBIP"]),
    ("pcascode", ["XM9", "XM9"] + ["XM10"] * 4 + ["XM9", "XM9"]),
    ("pmirror", ["XM5A", "XM6A", "XM6A", "XM5A", "XM5B", "XM6B", "XM6B", "XM5B"] * 3),
    ("load", ["XM3", "XM4", "XM4", "XM3"] * 3),
    ("pbias", ["XMN1", "XMN2", "XMN2", "XMN1", "XMPD1", "XMPD2"]),
]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# NETLIST
@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    kind: str
    width: float
    length: float
    fingers: int


def read_devices(path):
    devices = {}
    for line in open(path):
        line = line.split("$")[0].strip()
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        params = dict(re.findall(r"(\w+)=([\d.]+)", line))
        model = words[5]
        devices[words[0].upper()] = Device(
            name=words[0].upper(),
            drain=words[1],
            gate=words[2],
            source=words[3],
            kind="p" if "pfet" in model else "n",
            width=float(params["W"]) / int(params["nf"]),
            length=float(params["L"]),
            fingers=int(params["nf"]),
        )
    return devices


# ROW OF FINGERS
@dataclass
class Finger:
    device: str
    gate: str
    left: str
    right: str
    width: float
    length: float
    x: float = 0.0


@dataclass
class Strip:
    net: str
    x: float
    width: float
    dummy_gate: float = None    # pad centre of a dummy whose gate ties to this strip


@dataclass
class Row:
    name: str
    kind: str
    rail: str
    fingers: list
    strips: list = field(default_factory=list)
    islands: list = field(default_factory=list)
    y: float = 0.0
    sd_tracks: dict = field(default_factory=dict)
    gate_tracks: dict = field(default_factory=dict)

    @property
    def height(self):
        return max(finger.width for finger in self.fingers)

    @property
    def x_min(self):
        return self.strips[0].x

    @property
    def x_max(self):
        return self.strips[-1].x + SD


def orient(devices, names):
    fingers = []
    for index, name in enumerate(names):
        device = devices[name]
        nets = (device.source, device.drain)
        previous = fingers[-1] if fingers else None
        following = devices[names[index + 1]] if index + 1 < len(names) else None
        if previous and previous.right in nets and previous.width == device.width:
            left = previous.right
        else:
            shared = [net for net in nets if following and net in (following.source, following.drain)]
            if len(shared) == 1:
                left = nets[1] if shared[0] == nets[0] else nets[0]
            else:
                left = device.source
        right = device.drain if left == device.source else device.source
        fingers.append(Finger(name, device.gate, left, right, device.width, device.length))
    return fingers


def build_row(devices, name, names):
    kinds = {devices[device].kind for device in names}
    assert len(kinds) == 1, name
    kind = kinds.pop()
    rail = "VDD" if kind == "p" else "VSS"
    fingers = orient(devices, names)
    first, last = fingers[0], fingers[-1]
    fingers.insert(0, Finger(None, rail, rail, rail, first.width, first.length))
    fingers.append(Finger(None, rail, rail, rail, last.width, last.length))
    row = Row(name, kind, rail, fingers)

    x = 0.0
    start = 0.0
    for index, finger in enumerate(fingers):
        previous = fingers[index - 1] if index else None
        joined = previous and previous.right == finger.left and previous.width == finger.width
        if not joined:
            if previous:
                row.islands.append((start, x, previous.width))
                x += BREAK
            start = x
            row.strips.append(Strip(finger.left, x, finger.width))
            x += SD
        finger.x = x
        x += finger.length
        row.strips.append(Strip(finger.right, x, finger.width))
        x += SD
    row.islands.append((start, x, fingers[-1].width))

    # dummy gates tie to the outer strip of the row
    row.strips[0].dummy_gate = fingers[0].x + fingers[0].length / 2
    row.strips[-1].dummy_gate = fingers[-1].x + fingers[-1].length / 2
    return row


# DRAWING HELPERS
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        layer, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def cut(self, layer, x, y, size=CUT):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def column(self, layer, x, y0, y1, pitch, margin, size=CUT):
        span = y1 - y0 - 2 * margin - size
        count = max(1, int(span / pitch + 1e-6) + 1)
        step = int(span / (count - 1) / GRID + 1e-6) * GRID if count > 1 else 0
        first = snap((y0 + y1) / 2 - step * (count - 1) / 2)
        for index in range(count):
            self.cut(layer, x, first + index * step, size)
        return first - size / 2, first + (count - 1) * step + size / 2

    def via(self, x, y):
        self.cut("via", x, y, VIA)

    def label(self, text, x, y):
        layer, texttype = MET1_LABEL
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


# CONNECTIVITY AND TRACKS
def plan_tracks(rows):
    points = {}
    for row in rows:
        for strip in row.strips:
            points.setdefault(strip.net, []).append((row.name, "sd"))
        for finger in row.fingers:
            if finger.device:
                points.setdefault(finger.gate, []).append((row.name, "gate"))

    for row in rows:
        for side, tracks in (("sd", row.sd_tracks), ("gate", row.gate_tracks)):
            nets = [net for net, place in points.items() if (row.name, side) in place]
            nets.sort(key=lambda net: (net == QUIET, net != row.rail, net))
            for net in nets:
                here = points[net].count((row.name, side))
                elsewhere = len(set(points[net])) > 1
                if here > 1 or elsewhere or net in PORTS:
                    tracks[net] = None

    risers = []
    for net in sorted(points, key=lambda net: (net == QUIET, net not in PORTS, PORTS.index(net) if net in PORTS else 0, net)):
        count = sum(net in row.sd_tracks for row in rows) + sum(net in row.gate_tracks for row in rows)
        if count > 1 or net in PORTS:
            risers.append(net)
    return risers


def slots(nets):
    # a free track on both sides of the quiet net
    index = {}
    position = 0
    for net in nets:
        if net == QUIET:
            position += 1
        index[net] = position
        position += 2 if net == QUIET else 1
    return index, position


def stack_rows(rows):
    y = 0.0
    for row in rows:
        below, count = slots(row.sd_tracks)
        row.y = y + FIRST_SD_TRACK + TRACK_PITCH * (count - 1) + BAND_MARGIN
        for net, index in below.items():
            row.sd_tracks[net] = row.y - FIRST_SD_TRACK - TRACK_PITCH * index
        above, count = slots(row.gate_tracks)
        pad_top = row.height + PAD_GAP + PAD
        for net, index in above.items():
            row.gate_tracks[net] = row.y + pad_top + FIRST_GATE_TRACK + TRACK_PITCH * index
        y = row.y + pad_top + FIRST_GATE_TRACK + TRACK_PITCH * (count - 1) + BAND_MARGIN


# ROW DRAWING
def draw_row(drawing, row, x0, track_x):
    y = row.y
    height = row.height
    plus, minus = ("psdm", "nsdm") if row.kind == "p" else ("nsdm", "psdm")

    # diffusion islands
    for start, end, width in row.islands:
        drawing.box("diff", x0 + start, y, x0 + end, y + width)
    drawing.box(plus, x0 + row.x_min - IMPLANT, y - TAP_GAP / 2, x0 + row.x_max + IMPLANT, y + height + IMPLANT)

    # tap strip
    tap_top = y - TAP_GAP
    tap_bottom = tap_top - TAP_HEIGHT
    tap_x0 = x0 + row.x_min - TAP_OVERHANG
    tap_x1 = x0 + row.x_max + TAP_OVERHANG
    tap_mid = (tap_top + tap_bottom) / 2
    drawing.box("tap", tap_x0, tap_bottom, tap_x1, tap_top)
    drawing.box(minus, tap_x0 - IMPLANT, tap_bottom - IMPLANT, tap_x1 + IMPLANT, y - TAP_GAP / 2)
    drawing.box("li", tap_x0 + 0.04, tap_mid - LI_PAD / 2, tap_x1 - 0.04, tap_mid + LI_PAD / 2)
    count = int((tap_x1 - tap_x0 - 2 * TAP_CUT_END - CUT) / LICON_PITCH) + 1
    for index in range(count):
        drawing.cut("licon", tap_x0 + TAP_CUT_END + CUT / 2 + index * LICON_PITCH, tap_mid)

    # gates and pads
    pad_y0 = y + height + PAD_GAP
    pad_mid = pad_y0 + PAD / 2
    for finger in row.fingers:
        gx0 = x0 + finger.x
        gx1 = gx0 + finger.length
        centre = (gx0 + gx1) / 2
        drawing.box("poly", gx0, y - ENDCAP, gx1, pad_y0 + PAD)
        if finger.length < PAD:
            drawing.box("poly", centre - PAD / 2, pad_y0, centre + PAD / 2, pad_y0 + PAD)
        drawing.cut("licon", centre, pad_mid)
        drawing.box("li", centre - LI_PAD / 2, pad_mid - LI_PAD / 2, centre + LI_PAD / 2, pad_mid + LI_PAD / 2)
        if finger.device is None:
            continue
        drawing.cut("mcon", centre, pad_mid)
        track = row.gate_tracks[finger.gate]
        drawing.box("met1", centre - WIRE / 2, pad_mid - CUT / 2 - CUT_END, centre + WIRE / 2, track + VIA / 2 + VIA_END)
        drawing.via(centre, track)
        track_x.setdefault((row.name, "gate", finger.gate), []).append(centre)
    first = x0 + row.fingers[0].x + row.fingers[0].length / 2
    last = x0 + row.fingers[-1].x + row.fingers[-1].length / 2
    drawing.box("npc", first - CUT / 2 - 0.1, pad_mid - CUT / 2 - 0.1, last + CUT / 2 + 0.1, pad_mid + CUT / 2 + 0.1)

    # source and drain strips
    for strip in row.strips:
        centre = x0 + strip.x + SD / 2
        low, high = drawing.column("licon", centre, y, y + strip.width, LICON_PITCH, CUT_END)
        li_top = high + LI_END
        if strip.dummy_gate is not None:
            pad_x = x0 + strip.dummy_gate
            li_top = pad_mid + LI_PAD / 2
            drawing.box("li", min(centre, pad_x) - CUT / 2, pad_mid - LI_PAD / 2, max(centre, pad_x) + CUT / 2, li_top)
        drawing.box("li", centre - CUT / 2, low - LI_END, centre + CUT / 2, li_top)
        track = row.sd_tracks.get(strip.net)
        if track is None:
            continue
        # One mcon at the foot of the strip keeps metal 1 off the gates; li carries the few nA up the strip.
        drawing.cut("mcon", centre, low + CUT / 2)
        drawing.box("met1", centre - WIRE / 2, track - VIA / 2 - VIA_END, centre + WIRE / 2, low + CUT + CUT_END)
        drawing.via(centre, track)
        if strip.net == row.rail:
            drawing.cut("mcon", centre, tap_mid)
        track_x.setdefault((row.name, "sd", strip.net), []).append(centre)

    if row.kind == "p":
        drawing.box("nwell", tap_x0 - WELL, tap_bottom - WELL, tap_x1 + WELL, y + height + WELL)


def draw(devices):
    rows = [build_row(devices, name, names) for name, names in ROWS]
    check_fingers(devices, rows)
    risers = plan_tracks(rows)
    stack_rows(rows)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(CELL)
    drawing = Drawing(cell)

    riser_x = {net: 0.4 + TRACK_PITCH * index for index, net in enumerate(risers)}
    x0 = snap(0.4 + TRACK_PITCH * len(risers) + CHANNEL_MARGIN + TAP_OVERHANG)

    track_x = {}
    for row in rows:
        draw_row(drawing, row, x0, track_x)

    # tracks on metal 2
    riser_y = {}
    for row in rows:
        for side, tracks in (("sd", row.sd_tracks), ("gate", row.gate_tracks)):
            for net, ty in tracks.items():
                xs = list(track_x.get((row.name, side, net), []))
                if net in riser_x:
                    xs.append(riser_x[net])
                    drawing.via(riser_x[net], ty)
                    riser_y.setdefault(net, []).append(ty)
                drawing.box("met2", min(xs) - WIRE / 2 - VIA_END, ty - WIRE / 2, max(xs) + WIRE / 2 + VIA_END, ty + WIRE / 2)

    # risers on metal 1 and port labels
    for net, x in riser_x.items():
        y0 = min(riser_y[net]) - VIA / 2 - VIA_END
        y1 = max(riser_y[net]) + VIA / 2 + VIA_END
        if y1 - y0 < 2.0:
            y1 = y0 + 2.0
        drawing.box("met1", x - WIRE / 2, y0, x + WIRE / 2, y1)
        if net in PORTS:
            drawing.label(net, x, (y0 + y1) / 2)

    return library, cell


def check_fingers(devices, rows):
    drawn = {}
    for row in rows:
        for finger in row.fingers:
            if finger.device:
                drawn[finger.device] = drawn.get(finger.device, 0) + 1
    for name, device in devices.items():
        if drawn.get(name) != device.fingers:
            raise SystemExit(f"{name}: {drawn.get(name, 0)} fingers drawn, nf = {device.fingers}")


# PICTURE
def plot(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch

    styles = [
        ("nwell", "#f2e6a0", 1.0),
        ("tap", "#9acd32", 0.8),
        ("diff", "#3cb371", 0.8),
        ("poly", "#d62728", 0.7),
        ("li", "#8c564b", 0.45),
        ("met1", "#1f77b4", 0.45),
        ("met2", "#9467bd", 0.45),
        ("licon", "#222222", 0.9),
        ("via", "#ff7f0e", 0.9),
    ]
    by_layer = {}
    for polygon in cell.polygons:
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = cell.bounding_box()
    scale = 9.0 / max(x1 - x0, y1 - y0)
    figure, axes = plt.subplots(figsize=((x1 - x0) * scale + 2.2, (y1 - y0) * scale + 0.6))
    handles = []
    for name, colour, alpha in styles:
        polygons = by_layer.get(LAYERS[name])
        if not polygons:
            continue
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    for index, label in enumerate(sorted(cell.labels, key=lambda label: label.origin[0])):
        x, y = label.origin
        axes.text(x, y + (2.5 if index % 2 else -2.5), label.text, fontsize=6, rotation=90,
                  ha="center", va="center", color="black")
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(CELL, fontsize=9)
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", help="also draw the layout into this PNG")
    arguments = parser.parse_args()

    devices = read_devices(NETLIST)
    library, cell = draw(devices)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    library.write_gds(GDS)
    if arguments.plot:
        plot(cell, arguments.plot)
        print(f"wrote {arguments.plot}")
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{GDS}: {x1 - x0:.2f} um x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
