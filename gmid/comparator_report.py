#!/usr/bin/env python3
"""Comparator sizing by the gm/ID tables, by square-law hand sizing and in ngspice, as datasheet tables."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import size_comparator as sizing  # noqa: E402
from lookup import Table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "gmid" / "runs" / "comparator_report"
OUTPUT = ROOT / "doc" / "comparator_sizing.rst"

VDD = 1.6  # the supply at the trip
STEP = 0.1  # TAP from 50 mV above VREF to 50 mV below
C_OUT = 10e-15  # output node, wiring and the inverter's gate, as estimated in the plan
OVERDRIVE_FIT = 0.4  # square-law k' is fitted to the tables at this overdrive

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
D_NODE = ["XM3", "XM5A", "XM5B", "XMN1"]  # gates on the node D1
PMOS = {"XM3", "XM4", "XM5A", "XM5B", "XM6A", "XM6B", "XM9", "XM10", "XMN1", "XMN2"}


def choice(name):
    for entry in sizing.CHOICES:
        if entry[0] == name:
            return dict(zip(("name", "device", "current", "gm_id", "length", "vds", "vsb", "drawn",
                             "role"), entry))
    raise KeyError(name)


def drawn_width(instance):
    text = sizing.NETLIST.read_text()
    match = re.search(rf"^{instance}\s.*\sW=([0-9.]+)\s+L=([0-9.]+)", text, re.M)
    if not match:
        raise ValueError(f"{instance} not found in {sizing.NETLIST}")
    return float(match.group(1)), float(match.group(2))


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


# SIMULATION

def deck():
    probes = [name for _, _, names in GROUPS for name in names] + ["XMN1"]
    lines = ["comparator sizing report", kit.header("tt"),
             f".include {sizing.NETLIST}",
             f"VDD VDD 0 {VDD}", "VREF VREF 0 0.9",
             f"VTAP TAP 0 dc 0.9 PWL(0 {0.9 + STEP / 2} 20u {0.9 + STEP / 2} 20.01u {0.9 - STEP / 2})",
             f"IB VDD IBN {sizing.I_BIAS:.4g}", f"VOK OK 0 {VDD}",
             "X1 TAP VREF IBN OK GOOD CMP VDD 0 wadrail_comparator",
             "CGOOD GOOD 0 12f", "CCMP CMP 0 50f",
             ".control", "set num_threads=1", "op"]
    for name in probes:
        probe = f"@m.x1.{name.lower()}.m{kit.DEVICES['pfet' if name in PMOS else 'nfet']}"
        lines.append(f"print {probe}[gm] {probe}[id] {probe}[cgg]")
    lines += ["tran 2n 40u",
              f"meas tran crossing when v(cmp)={VDD / 2} fall=1 from=20u",
              "let delay_s = crossing - 20.005u",
              "meas tran gate_before find v(x1.d1) at=19.9u",
              "meas tran gate_after find v(x1.d1) at=39.9u",
              "let gate_step = abs(gate_after - gate_before)",
              "print gate_step",
              "print delay_s", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate():
    log = kit.run_ngspice(deck(), WORK)
    values = {key.lower(): float(value) for key, value in re.findall(r"^(\S+)\s+=\s+(\S+)", log, re.M)}

    def value(key):
        key = key.lower()
        if key not in values:
            raise RuntimeError(f"ngspice printed no {key} (log in {WORK})")
        return values[key]

    devices = {}
    for name in [n for _, _, names in GROUPS for n in names] + ["XMN1"]:
        probe = f"@m.x1.{name.lower()}.m{kit.DEVICES['pfet' if name in PMOS else 'nfet']}"
        devices[name] = {q: abs(value(f"{probe}[{q}]")) for q in ("gm", "id", "cgg")}
    return devices, value("delay_s"), value("gate_step")


# TABLES

def predictions():
    tables = {"nfet": Table("nfet", "tt"), "pfet": Table("pfet", "tt")}
    rows = []
    for label, chosen, instances in GROUPS:
        entry = choice(chosen)
        table = tables[entry["device"]]
        width, bias = table.width(entry["current"], entry["gm_id"], entry["length"], entry["vds"],
                                  entry["vsb"])
        hand = square_law(table, entry["current"], entry["gm_id"], entry["length"])
        drawn, length = drawn_width(instances[0])
        # what the tables say the hand-sized device really gives
        vgs = table.vgs_for(entry["current"], hand["width"], entry["length"], entry["vds"], entry["vsb"])
        real = table.point(entry["length"], vgs, entry["vds"], entry["vsb"])
        rows.append({"label": label, "instances": instances, "entry": entry, "length": length,
                     "table": {"width": width, "gm": entry["gm_id"] * entry["current"], "ft": bias["ft"]},
                     "hand": hand, "hand_gm_id": real["gm_id"], "drawn": drawn})
    return tables, rows


def pair_split(gm_id, law):
    """Side currents of the input pair at +STEP/2, from the exponential or the square law."""
    tail = 2 * sizing.I_HALF
    if law == "exponential":
        ratio = math.exp(STEP / 2 * gm_id)
        return tail * ratio / (1 + ratio), tail / (1 + ratio)
    overdrive = 2 / gm_id
    x = min(STEP / 2 / overdrive, math.sqrt(2))
    difference = sizing.I_HALF * x * math.sqrt(4 - x * x)
    return sizing.I_HALF + difference / 2, sizing.I_HALF - difference / 2


def delay_predictions(tables):
    """The load gates move between the two current splits, both halfway by the difference current, then
    the output slews with B times that difference."""
    load = choice("XM3")
    pair = choice("XM1")
    pfet = tables["pfet"]
    widths = [drawn_width(name)[0] for name in D_NODE]
    length = load["length"]
    results = {}

    # gm/ID tables: exponential split at the table's gm/ID, VSG and cgg from the tables
    high, low = pair_split(pair["gm_id"], "exponential")
    first = pfet.vgs_for(low, widths[0], length, load["vds"])
    second = pfet.vgs_for(high, widths[0], length, load["vds"])
    c_node = pfet.point(length, first, load["vds"])["cgg"] * sum(widths)
    results["table"] = (c_node, second - first, high - low)

    # square law: the pair's own law, VSG from Vov, gate 2/3 W L Cox
    high, low = pair_split(pair["gm_id"], "square")
    hand = square_law(pfet, load["current"], load["gm_id"], length)
    c_node = (2 / 3) * hand["cox"] * length * sum(widths)
    swing = hand["overdrive"] * (math.sqrt(high / load["current"]) - math.sqrt(low / load["current"]))
    results["hand"] = (c_node, swing, high - low)

    for key, (c_node, swing, difference) in results.items():
        delay = c_node * swing / difference + C_OUT * (VDD / 2) / (sizing.B * difference)
        results[key] = (c_node, swing, delay)
    return results


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def report():
    tables, rows = predictions()
    simulated, delay, gate_step = simulate()
    delays = delay_predictions(tables)

    device_rows = []
    for row in rows:
        name = row["instances"][0]
        sim = simulated[name]
        entry = row["entry"]
        device_rows.append([
            row["label"], f"{entry['current'] * 1e9:.0f}", f"{row['length']:g}", f"{entry['gm_id']:g}",
            f"{row['table']['width']:.2f}", f"{row['hand']['width']:.2f}", f"{row['drawn']:g}",
            f"{row['hand_gm_id']:.1f}",
            f"{row['table']['gm'] * 1e9:.0f}", f"{row['hand']['gm'] * 1e9:.0f}", f"{sim['gm'] * 1e9:.0f}",
            f"{row['table']['ft'] / 1e6:.2f}", f"{row['hand']['ft'] / 1e6:.2f}",
            f"{sim['gm'] / (2 * math.pi * sim['cgg']) / 1e6:.2f}",
        ])
    device_header = ["Devices", "ID nA", "L um", "gm/ID",
                     "W tables", "W square law", "W drawn", "gm/ID at square-law W",
                     "gm nS tables", "gm nS square law", "gm nS simulated",
                     "fT MHz tables", "fT MHz square law", "fT MHz simulated"]

    c_table, swing_table, t_table = delays["table"]
    c_hand, swing_hand, t_hand = delays["hand"]
    load = simulated["XM3"]
    pair = simulated["XM1"]
    summary_rows = [
        ["gm/ID of the input pair", "25", "25", f"{pair['gm'] / pair['id']:.1f}"],
        ["gm/ID of the loads", "20", "20", f"{load['gm'] / load['id']:.1f}"],
        ["capacitance on the load gates (fF)", f"{c_table * 1e15:.0f}", f"{c_hand * 1e15:.0f}",
         f"{sum(simulated[n]['cgg'] for n in D_NODE) * 1e15:.0f} (gates only)"],
        ["load gate step between the two current splits (mV)", f"{swing_table * 1e3:.1f}",
         f"{swing_hand * 1e3:.1f}", f"{gate_step * 1e3:.1f}"],
        ["delay for the 100 mV step (ns)", f"{t_table * 1e9:.0f}", f"{t_hand * 1e9:.0f}",
         f"{delay * 1e9:.0f}"],
    ]
    summary_header = ["Figure", "gm/ID tables", "square law", "simulated"]

    text = "\n".join([
        ".. Generated by gmid/comparator_report.py from the gm/ID tables at tt and its own ngspice run;"
        " do not edit.",
        "",
        rst_table(device_header, device_rows),
        "",
        rst_table(summary_header, summary_rows),
        "",
    ])
    OUTPUT.write_text(text)
    print(text)


if __name__ == "__main__":
    report()
