#!/usr/bin/env python3
"""Comparator sizing by the gm/ID tables and the square law, predicted at the drawn sizes beside ngspice."""

import math
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import size_comparator as sizing  # noqa: E402
from lookup import Table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "gmid" / "runs" / "comparator_report"
OUTPUT = ROOT / "doc" / "comparator_sizing.rst"

VDD = 1.6  # the supply at the trip
VREF = 0.9
STEP = 0.1  # TAP from 50 mV above VREF to 50 mV below
TOLERANCE = 0.10
OVERDRIVE_FIT = 0.4  # square-law k' is fitted to the tables at this overdrive
HAND_C_OUT = 10e-15  # OUT, its wiring and the inverter's gate, in the square-law estimate
MIRROR_VDS = 0.2  # across XM5 and XM6, as the cascode bias is designed
TABLE_WIDTH = 5.0  # um, the width of the sweeps
TIME_STEP = 2e-9
MAX_STEPS = 10000
WRAP = 95  # prose lines of the generated document

# EXTRACTED WIRING
# Wiring of the drawn cell on the nodes that the delay estimate counts, from the extraction of
# `signoff sim signoff/wadrail_comparator.toml cmp --corner tt` (netlists/wadrail_comparator.spice).
# The simulation carries the same capacitors, so that both see the drawn wiring.
WIRING = {"D1": 47.53e-15, "D2": 42.11e-15, "N7": 22.96e-15, "OUT": 16.50e-15, "P6": 25.09e-15}
COUPLING = 26.66e-15  # D1 to D2, which move in opposite directions

# JUNCTIONS AND OVERLAPS AT TT
# nshort_model and pshort_model of the kit (continuous/models_fet.spice): bottom (F/um2), side
# wall and gate edge (F/um), each with its grading coefficient and built-in voltage. The models
# use perMod = 1, so the gate edge is taken out of the drawn perimeter.
JUNCTION = {
    "nfet": ((1.35e-15, 0.44, 0.729), (3.674e-17, 9e-4, 0.2), (2.382e-16, 0.8, 0.9558)),
    "pfet": ((7.408e-16, 0.3463, 0.6587), (9.926e-17, 0.2978, 0.7418), (2.401e-16, 0.9274, 1.4338)),
}
OVERLAP = {"nfet": 2.449e-16, "pfet": 6.2e-17}  # F/um a side, cgdo (and cgdl for the PMOS)

# GROUPS
# label, device of the choices, instances in the netlist, units on one side of the decision
GROUPS = [
    ("input pair", "XM1", ["XM1", "XM2"]),
    ("PMOS loads", "XM3", ["XM3", "XM4"]),
    ("B mirrors, one unit", "XM3", ["XM5A", "XM5B", "XM6A", "XM6B"]),
    ("PMOS cascodes", "XM9", ["XM9", "XM10"]),
    ("NMOS cascodes", "XM11", ["XM11", "XM12"]),
    ("NMOS output mirror", "XM7", ["XM7", "XM8"]),
]
SIDES = {"D1": ("XM1", "XM3", "XM5A", "XM5B", "XMN1"), "D2": ("XM2", "XM4", "XM6A", "XM6B", "XMN2")}
TABLES = {"nfet": Table("nfet", "tt"), "pfet": Table("pfet", "tt")}


def choice(name):
    for entry in sizing.CHOICES:
        if entry[0] == name:
            return dict(zip(("name", "device", "current", "gm_id", "length", "vds", "vsb", "drawn",
                             "role"), entry))
    raise KeyError(name)


def drawn_devices():
    """Kind, W, L, ad, as, pd and ps of every transistor in the comparator netlist."""
    devices = {}
    for line in sizing.NETLIST.read_text().splitlines():
        fields = line.split("$")[0].split()
        if len(fields) < 6 or not fields[0].startswith("X") or "fet_01v8" not in fields[5]:
            continue
        devices[fields[0]] = {key.lower(): float(value) for key, value in (f.split("=") for f in fields[6:])}
        devices[fields[0]]["kind"] = "pfet" if "pfet" in fields[5] else "nfet"
    return devices


DEVICES = drawn_devices()


def junction(name, side, reverse):
    """Drain ("d") or source ("s") junction of a drawn device at a reverse bias."""
    device = DEVICES[name]
    sizes = (device["a" + side], max(device["p" + side] - device["w"], 0.0), device["w"])
    return sum(density * size * (1 + reverse / built_in) ** -grading
               for (density, grading, built_in), size in zip(JUNCTION[device["kind"]], sizes))


def overlap(name, sides=1):
    return OVERLAP[DEVICES[name]["kind"]] * DEVICES[name]["w"] * sides


def curve(name, quantity, vds=None):
    """A quantity of a drawn device against VGS from the tables; VDS follows VGS when vds is None."""
    device = DEVICES[name]
    table = TABLES[device["kind"]]
    axis = table.axes["vgs"]
    values = [table.point(device["l"], v, max(v, 0.05) if vds is None else vds)[quantity] for v in axis]
    values = np.array(values) * device["w"]
    return lambda vgs: float(np.interp(vgs, axis, values))


def solve(function, target, low=0.0, high=1.4):
    """Bisection for a function that rises from low to high."""
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) < target else (low, middle)
    return (low + high) / 2


def total(parts):
    return sum(parts.values())


# SQUARE LAW

def square_law_constants(table, length):
    """k' fitted at a strong-inversion point of the tables, and Cox from the gate capacitance in triode."""
    vth = table.point(length, 1.0, 1.0)["vth"]
    saturated = table.point(length, vth + OVERDRIVE_FIT, 1.0)
    k_prime = 2 * saturated["id"] * length / OVERDRIVE_FIT ** 2
    triode = table.point(table.axes["length"][-1], table.axes["vgs"][-1], table.axes["vds"][0])
    cox = triode["cgg"] / table.axes["length"][-1]
    return k_prime, cox


def square_law(table, current, gm_id, length):
    """Width, gm and fT of a device sized by Vov = 2/(gm/ID) and ID = k'/2 (W/L) Vov^2."""
    k_prime, cox = square_law_constants(table, length)
    overdrive = 2 / gm_id
    width = 2 * current * length / (k_prime * overdrive ** 2)
    gm = gm_id * current
    ft = gm / (2 * math.pi * (2 / 3) * cox * width * length)
    return {"width": width, "gm": gm, "ft": ft, "overdrive": overdrive, "cox": cox}


def square_law_delay():
    """Square-law split of the pair, the load gates slewed by the difference current, then OUT."""
    load = choice("XM3")
    hand = square_law(TABLES["pfet"], load["current"], load["gm_id"], load["length"])
    x = min(STEP / 2 * choice("XM1")["gm_id"] / 2, math.sqrt(2))
    difference = sizing.I_HALF * x * math.sqrt(4 - x * x)
    high, low = sizing.I_HALF + difference / 2, sizing.I_HALF - difference / 2
    gates = (2 / 3) * hand["cox"] * load["length"] * sum(DEVICES[n]["w"] for n in SIDES["D1"][1:])
    swing = hand["overdrive"] * (math.sqrt(high / load["current"]) - math.sqrt(low / load["current"]))
    delay = gates * swing / difference + HAND_C_OUT * (VDD / 2) / (sizing.B * difference)
    return {"high": high, "low": low, "swing": swing, "gates": gates, "threshold": VDD / 2, "delay": delay}


# DEVICES AT THE DRAWN SIZES

def device_predictions():
    rows = []
    for label, chosen, instances in GROUPS:
        entry = choice(chosen)
        table = TABLES[entry["device"]]
        drawn = DEVICES[instances[0]]
        bias = (entry["vds"], entry["vsb"])
        width, _ = table.width(entry["current"], entry["gm_id"], entry["length"], *bias)
        hand = square_law(table, entry["current"], entry["gm_id"], entry["length"])
        vgs = table.vgs_for(entry["current"], hand["width"], entry["length"], *bias)
        hand_gm_id = table.point(entry["length"], vgs, *bias)["gm_id"]
        vgs = table.vgs_for(entry["current"], drawn["w"], drawn["l"], *bias)
        point = table.point(drawn["l"], vgs, *bias)
        rows.append({"label": label, "instance": instances[0], "entry": entry, "drawn": drawn,
                     "table_width": width, "hand": hand, "hand_gm_id": hand_gm_id,
                     "gm_id": point["gm_id"], "gm": point["gm_id"] * entry["current"], "ft": point["ft"]})
    return rows


# DELAY AT THE DRAWN SIZES

class Estimate:
    """Node capacitances and the step response of the drawn comparator from the tables.

    After the step D1 moves from the low to the high pair current and D2 the other way. N7
    follows the B mirror of D1, and OUT falls with the difference between the B mirror of D2 and
    the copy of N7. While OUT is above the saturated level of P6, XM10 is in triode, so P6 and
    the gate charge of XM10 move with OUT."""

    def __init__(self, mirror_vds=MIRROR_VDS):
        self.mirror_vds = mirror_vds
        output_vds = choice("XM7")["vds"]
        self.load_current = curve("XM3", "id")
        self.mirror_current = curve("XM5A", "id", mirror_vds)
        self.output_current = curve("XM7", "id", output_vds)
        self.gates = {"XM3": curve("XM3", "cgg"), "XM5A": curve("XM5A", "cgg", mirror_vds),
                      "XMN1": curve("XMN1", "cgg", choice("XMN1")["vds"]),
                      "XM7": curve("XM7", "cgg", output_vds)}
        self.balanced = solve(self.load_current, sizing.I_HALF)
        self.mirror_balanced = solve(self.output_current, sizing.I_OUT)
        self.threshold = self.inverter_threshold()
        self.inverter_gates = sum(TABLES[DEVICES[n]["kind"]].point(DEVICES[n]["l"], v, VDD / 2)["cgg"]
                                  * DEVICES[n]["w"]
                                  for n, v in (("XI1N", self.threshold), ("XI1P", VDD - self.threshold)))
        cascode = choice("XM9")
        cascode_vsg = TABLES["pfet"].vgs_for(sizing.I_OUT, DEVICES["XM10"]["w"], cascode["length"],
                                             cascode["vds"])
        self.cascode_gate = curve("XM10", "cgg", 0.05)(mirror_vds + cascode_vsg)

    @staticmethod
    def inverter_threshold():
        """OUT at which the first inverter's two devices carry the same current."""
        nfet, pfet = DEVICES["XI1N"], DEVICES["XI1P"]
        return solve(lambda level: TABLES["nfet"].point(nfet["l"], level, VDD / 2)["id"] * nfet["w"]
                     - TABLES["pfet"].point(pfet["l"], VDD - level, VDD / 2)["id"] * pfet["w"], 0.0, 0.2)

    def pair_split(self):
        """Currents of XM2 and XM1 with TAP 50 mV above VREF, the tail node solved from the tables."""
        pair = DEVICES["XM1"]
        drain = VDD - self.balanced

        def current(gate, source):
            return TABLES["nfet"].point(pair["l"], gate - source, drain - source, source)["id"] * pair["w"]

        source = solve(lambda s: -(current(VREF + STEP / 2, s) + current(VREF, s)),
                       -2 * sizing.I_HALF, 0.0, 0.6)
        return current(VREF + STEP / 2, source), current(VREF, source)

    # NODE CAPACITANCES

    def load(self, side, vsg):
        pair, diode, *mirrors = SIDES[side]
        return {"gates": self.gates["XM3"](vsg) + 2 * self.gates["XM5A"](vsg) + self.gates["XMN1"](vsg),
                "overlaps": overlap(pair) + overlap(diode) + sum(overlap(n, 2) for n in mirrors),
                "junctions": junction(diode, "d", vsg) + junction(pair, "d", VDD - vsg),
                "wiring": WIRING[side] + 2 * COUPLING}

    def mirror(self, vgs):
        return {"gates": 2 * self.gates["XM7"](vgs),
                "overlaps": overlap("XM7", 2) + overlap("XM8", 2) + overlap("XM9") + overlap("XM11"),
                "junctions": junction("XM9", "d", VDD - vgs) + junction("XM11", "d", vgs),
                "wiring": WIRING["N7"]}

    def out(self, level):
        return {"gates": self.inverter_gates,
                "overlaps": overlap("XM10") + overlap("XM12") + overlap("XCL") + overlap("XI1N", 2)
                + overlap("XI1P", 2),
                "junctions": junction("XM10", "d", VDD - level) + junction("XM12", "d", level)
                + junction("XCL", "d", level),
                "wiring": WIRING["OUT"]}

    def cascode_source(self, level):
        return {"gates": self.cascode_gate,
                "overlaps": overlap("XM6A") + overlap("XM6B") + overlap("XM10"),
                "junctions": sum(junction(n, side, VDD - level)
                                 for n, side in (("XM6A", "d"), ("XM6B", "d"), ("XM10", "s"))),
                "wiring": WIRING["P6"]}

    # STEP RESPONSE

    def delay(self):
        high, low = self.pair_split()
        d1, d2 = solve(self.load_current, low), solve(self.load_current, high)
        swing = d2 - d1
        n7 = solve(self.output_current, sizing.B * self.mirror_current(d1))
        level = VDD
        for step in range(MAX_STEPS):
            if level <= self.threshold:
                return {"high": high, "low": low, "swing": swing, "threshold": self.threshold,
                        "gates": self.load("D1", self.balanced)["gates"], "delay": step * TIME_STEP}
            c_out = total(self.out(level))
            if level > VDD - self.mirror_vds:
                c_out += total(self.cascode_source(level))
            into_d1 = high - self.load_current(d1)
            into_d2 = low - self.load_current(d2)
            into_n7 = sizing.B * self.mirror_current(d1) - self.output_current(n7)
            into_out = sizing.B * self.mirror_current(d2) - self.output_current(n7)
            d1 += into_d1 / total(self.load("D1", d1)) * TIME_STEP
            d2 += into_d2 / total(self.load("D2", d2)) * TIME_STEP
            n7 += into_n7 / total(self.mirror(n7)) * TIME_STEP
            level = min(VDD, level + into_out / c_out * TIME_STEP)
        raise RuntimeError(f"OUT did not reach {self.threshold:.3f} V in {MAX_STEPS} steps")


# SIMULATION

def probe(name):
    return f"@m.x1.{name.lower()}.m{kit.DEVICES[DEVICES[name]['kind']]}"


PROBES = [name for _, _, names in GROUPS for name in names] + ["XMN1"]


def deck():
    high = VREF + STEP / 2
    lines = ["comparator sizing report", kit.header("tt"),
             f".include {sizing.NETLIST}",
             f"VDD VDD 0 {VDD}", f"VREF VREF 0 {VREF}",
             f"VTAP TAP 0 dc {VREF} PWL(0 {high:g} 1u {high:g} 1.01u {VREF - STEP / 2:g})",
             f"IB VDD IBN {sizing.I_BIAS:.4g}", f"VOK OK 0 {VDD}",
             "X1 TAP VREF IBN OK GOOD CMP VDD 0 wadrail_comparator",
             "CGOOD GOOD 0 12f", "CCMP CMP 0 50f"]
    lines += [f"CW{node} x1.{node.lower()} 0 {value * 1e15:.2f}f" for node, value in WIRING.items()]
    lines += [f"CWD x1.d1 x1.d2 {COUPLING * 1e15:.2f}f", ".control", "set num_threads=1", "op"]
    lines += [f"print {probe(name)}[gm] {probe(name)}[id] {probe(name)}[cgg]" for name in PROBES]
    # the transient starts from the operating point at the DC value; P5 then carries the low current
    lines += [f"alter vtap dc = {high:g}", "op",
              f"let split_high = {probe('XM2')}[id]", f"let split_low = {probe('XM1')}[id]",
              "let gate_step = v(x1.d1) - v(x1.d2)", f"let mirror_vds = {VDD} - v(x1.p5)",
              "print split_high split_low gate_step mirror_vds",
              "tran 5n 8u",
              f"meas tran crossing when v(cmp)={VDD / 2} fall=1 from=1u",
              "meas tran out_level find v(x1.out) at=crossing",
              "let delay_s = crossing - 1.005u", "print delay_s",
              ".endc", ".end", ""]
    return "\n".join(lines)


def simulate():
    log = kit.run_ngspice(deck(), WORK)
    values = {key.lower(): float(value) for key, value in re.findall(r"^(\S+)\s+=\s+(\S+)", log, re.M)}

    def value(key):
        key = key.lower()
        if key not in values:
            raise RuntimeError(f"ngspice printed no {key} (log in {WORK})")
        return values[key]

    devices = {name: {q: abs(value(f"{probe(name)}[{q}]")) for q in ("gm", "id", "cgg")} for name in PROBES}
    figures = {key: value(key) for key in ("mirror_vds", "split_high", "split_low", "gate_step", "out_level",
                                           "delay_s")}
    return devices, figures


# REPORT

def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def percent(share):
    return f"{share * 100:+.1f}"


def report():
    rows = device_predictions()
    estimate = Estimate()
    predicted = estimate.delay()
    hand = square_law_delay()
    simulated, figures = simulate()
    errors = {}

    def compare(name, value, reference, scale, digits):
        errors[name] = value / reference - 1
        return [f"{value * scale:.{digits}f}", f"{reference * scale:.{digits}f}", percent(errors[name])]

    sizing_rows, drawn_rows = [], []
    for row in rows:
        entry, sim = row["entry"], simulated[row["instance"]]
        sizing_rows.append([row["label"], f"{entry['current'] * 1e9:.0f}", f"{row['drawn']['l']:g}",
                            f"{entry['gm_id']:g}", f"{row['table_width']:.2f}", f"{row['hand']['width']:.2f}",
                            f"{row['drawn']['w']:g}", f"{row['hand_gm_id']:.1f}"])
        drawn_rows.append([row["label"], f"{row['gm_id']:.1f}", f"{sim['gm'] / sim['id']:.1f}"]
                          + compare(f"gm of the {row['label']}", row["gm"], sim["gm"], 1e9, 0)
                          + [f"{row['hand']['ft'] / 1e6:.1f}"]
                          + compare(f"fT of the {row['label']}", row["ft"],
                                    sim["gm"] / (2 * math.pi * sim["cgg"]), 1e-6, 2))

    load_gates = sum(simulated[n]["cgg"] for n in SIDES["D1"][1:])
    delay_rows = [
        ["XM2 current at +50 mV (nA)", f"{hand['high'] * 1e9:.1f}"]
        + compare("XM2 current", predicted["high"], figures["split_high"], 1e9, 1),
        ["XM1 current at +50 mV (nA)", f"{hand['low'] * 1e9:.1f}"]
        + compare("XM1 current", predicted["low"], figures["split_low"], 1e9, 1),
        ["load gate step between the two splits (mV)", f"{hand['swing'] * 1e3:.1f}"]
        + compare("load gate step", predicted["swing"], figures["gate_step"], 1e3, 1),
        ["gate capacitance on D1 at balance (fF)", f"{hand['gates'] * 1e15:.0f}"]
        + compare("gate capacitance on D1", predicted["gates"], load_gates, 1e15, 0),
        ["OUT where CMP crosses half the supply (V)", f"{hand['threshold']:.2f}"]
        + compare("OUT at the decision", predicted["threshold"], figures["out_level"], 1, 3),
        ["delay for the 100 mV step (ns)", f"{hand['delay'] * 1e9:.0f}"]
        + compare("delay", predicted["delay"], figures["delay_s"], 1e9, 0),
    ]

    middle = (VDD + estimate.threshold) / 2
    node_rows = []
    for label, parts, counted in [
        ("D1, load gates", estimate.load("D1", estimate.balanced),
         "gates of XM3, XM5A, XM5B, XMN1; drains of XM3, XM1"),
        ("D2, load gates", estimate.load("D2", estimate.balanced),
         "gates of XM4, XM6A, XM6B, XMN2; drains of XM4, XM2"),
        ("N7, NMOS mirror gate", estimate.mirror(estimate.mirror_balanced),
         "gates of XM7, XM8; drains of XM9, XM11"),
        ("OUT", estimate.out(middle), "drains of XM10, XM12, XCL; gates of XI1N, XI1P"),
        ("P6, while XM10 is in triode", estimate.cascode_source(VDD - MIRROR_VDS / 2),
         "drains of XM6A, XM6B; source and gate of XM10"),
    ]:
        node_rows.append([label, counted] + [f"{parts[key] * 1e15:.1f}" for key in
                                             ("gates", "overlaps", "junctions", "wiring")]
                         + [f"{total(parts) * 1e15:.1f}"])

    # FINDINGS
    misses = [name for name, share in errors.items() if abs(share) > TOLERANCE]
    if misses:
        findings = ["Outside 10%: " + ", ".join(f"{name} ({percent(errors[name])}%)" for name in misses)
                    + "."]
    else:
        findings = ["Every prediction at the drawn sizes is within 10% of the simulation."]

    def worst_error(row):
        return max((errors[f"{quantity} of the {row['label']}"] for quantity in ("gm", "fT")), key=abs)

    worst = max(rows, key=lambda row: abs(worst_error(row)))
    sim = simulated[worst["instance"]]
    findings.append(f"The largest device error is that of the {worst['label']}"
                    f" ({percent(worst_error(worst))}%).")
    if worst["drawn"]["w"] < TABLE_WIDTH:
        findings.append(f"Its devices are {worst['drawn']['w']:g} um wide, below the {TABLE_WIDTH:g} um of"
                        f" the sweeps, and the tables give them a gm/ID of {worst['gm_id']:.1f} where the"
                        f" simulation has {sim['gm'] / sim['id']:.1f}.")
    findings.append(f"The simulated device carries {sim['id'] * 1e9:.1f} nA against the"
                    f" {worst['entry']['current'] * 1e9:.0f} nA of the budget.")
    share = errors["delay"]
    rerun = Estimate(figures["mirror_vds"]).delay()["delay"]
    findings.append(
        f"The delay estimate is {abs(share) * 100:.0f}% {'short' if share < 0 else 'long'}. It takes"
        f" {MIRROR_VDS:g} V across XM5 and XM6, as the cascode bias is designed, where the simulation"
        f" has {figures['mirror_vds']:.2f} V, so P6 and OUT fall further before XM10 leaves triode."
        f" With the simulated level the estimate gives {rerun * 1e9:.0f} ns"
        f" ({percent(rerun / figures['delay_s'] - 1)}%). It leaves out the tail node and the cascode"
        " sources P5, S7 and S8.")

    drawn_text = (
        f"At the drawn W and L the tables, scaled per um of width, predict each group at the current and"
        f" bias of its sizing, beside an operating point of the drawn comparator in ngspice at {VDD:g} V"
        f" with {sizing.I_BIAS * 1e9:.0f} nA of bias. fT is gm/(2 pi cgg), with cgg as the kit's model"
        " reports it, without the overlaps.")
    node_text = (
        "The delay estimate integrates the step response of D1, D2, N7 and OUT with the currents and"
        " gate capacitances of the tables at the drawn sizes, and counts the node capacitances below."
        " D1, D2 and N7 are given at balance, and OUT and P6 at the middle of their swings. Junctions"
        " and overlaps are the kit's at the drawn areas and perimeters. The wiring is that of the"
        " extraction in ``signoff sim signoff/wadrail_comparator.toml cmp --corner tt``, with the"
        f" {COUPLING * 1e15:.1f} fF between D1 and D2 counted twice because the two nodes move in"
        " opposite directions. The simulation carries the same wiring capacitors.")
    text = "\n".join([
        ".. Generated by gmid/comparator_report.py from the gm/ID tables at tt and its own ngspice run;"
        " do not edit.",
        "",
        rst_table(["Devices", "ID nA", "L um", "gm/ID", "W tables", "W square law", "W drawn",
                   "gm/ID at square-law W"], sizing_rows),
        "",
        textwrap.fill(drawn_text, WRAP),
        "",
        rst_table(["At the drawn W", "gm/ID", "gm/ID simulated", "gm nS", "gm nS simulated", "error %",
                   "fT MHz square law", "fT MHz", "fT MHz simulated", "error %"], drawn_rows),
        "",
        textwrap.fill(node_text, WRAP),
        "",
        rst_table(["Node", "Counted", "gates fF", "overlaps fF", "junctions fF", "wiring fF", "total fF"],
                  node_rows),
        "",
        rst_table(["Figure", "square law", "gm/ID tables", "simulated", "error %"], delay_rows),
        "",
        textwrap.fill(" ".join(findings), WRAP),
        "",
    ])
    OUTPUT.write_text(text)
    print(text)


if __name__ == "__main__":
    report()
