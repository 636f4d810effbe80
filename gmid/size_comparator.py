#!/usr/bin/env python3
"""Comparator sizing from the gm/ID tables, and its headroom table from ngspice at 1.45 V."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from lookup import Table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "wadrail_comparator.spice"
WORK = ROOT / "build" / "gmid" / "runs" / "comparator"

# BUDGET
I_BIAS = 40e-9  # from the bias block, at tt
I_HALF = I_BIAS  # each side of the pair; the tail is two copies of the diode
B = 2
I_OUT = B * I_HALF
I_VCN = 20e-9
HEADROOM_VDD = 1.45
MARGIN = 0.080  # least VDS - VDSsat on every device
BIAS_SCALE = {"tt": 1.0, "ss_cold": 0.7, "ff_hot": 1.35}  # reference current against corner

# DEVICE CHOICES
# name, type, current, gm/ID target, L, VDS, VSB, drawn W, role
CHOICES = [
    ("XMB", "nfet", I_BIAS, 21, 8, 0.5, 0.0, 1.0, "bias diode and tail units"),
    ("XM1", "nfet", I_HALF, 25, 4, 0.35, 0.35, 8.0, "input pair, area for 1 mV of offset"),
    ("XM3", "pfet", I_HALF, 20, 2, 0.8, 0.0, 54.0, "PMOS loads and B mirrors, weak inversion for headroom"),
    ("XM9", "pfet", I_OUT, 20, 0.5, 0.6, 0.0, 20.0, "PMOS cascodes"),
    ("XM11", "nfet", I_OUT, 26, 0.5, 0.4, 0.2, 16.0, "NMOS cascodes"),
    ("XM7", "nfet", I_OUT, 18, 8, 0.2, 0.0, 1.0, "output NMOS mirror"),
    ("XMN1", "pfet", I_VCN / 2, 20, 2, 0.4, 0.0, 13.5, "copies of the loads for the VCN diode"),
]

HEADROOM_DEVICES = ["XMB", "XMT1", "XMT2", "XM1", "XM2", "XM3", "XM4", "XM5A", "XM5B", "XM6A", "XM6B",
                    "XM9", "XM10", "XM11", "XM12", "XM7", "XM8", "XMCP", "XMN1", "XMN2"]
PMOS = {"XM3", "XM4", "XM5A", "XM5B", "XM6A", "XM6B", "XM9", "XM10", "XMN1", "XMN2"}


def sizing_table():
    table = Table("nfet", "tt"), Table("pfet", "tt")
    print("Sizing at tt from the tables (W per device, drawn W, gm/ID at the drawn W)")
    print(f"{'device':6s} {'I nA':>6s} {'L':>4s} {'gm/ID':>6s} {'W table':>8s} {'W drawn':>8s} "
          f"{'gm/ID drawn':>11s} {'VGS':>6s} {'gm/gds':>7s}  role")
    for name, device, current, gm_id, length, vds, vsb, drawn, role in CHOICES:
        lookup = table[0] if device == "nfet" else table[1]
        try:
            width, _ = lookup.width(current, gm_id, length, vds, vsb)
            width_text = f"{width:8.2f}"
        except ValueError:
            width_text = f"{'peak':>8s}"  # target above the weak-inversion peak at this L
        vgs = lookup.vgs_for(current, drawn, length, vds, vsb)
        point = lookup.point(length, vgs, vds, vsb)
        print(f"{name:6s} {current * 1e9:6.1f} {length:4g} {gm_id:6.1f} {width_text} {drawn:8.2f} "
              f"{point['gm_id']:11.1f} {vgs:6.3f} {point['gm_gds']:7.0f}  {role}")
    print("Devices under 1 um wide (XMCP, the VCN and VCP diodes) are set in ngspice, because the"
          " tables were swept at W = 5 um and miss the narrow-width shift of Vt.")


def headroom_deck(corner):
    probes = []
    for name in HEADROOM_DEVICES:
        model = kit.DEVICES["pfet" if name in PMOS else "nfet"]
        probes.append((name, f"@m.x1.{name.lower()}.m{model}"))
    lines = [f"comparator headroom {corner}", kit.header(corner),
             f".include {NETLIST}",
             f"VDD VDD 0 {HEADROOM_VDD}", "VREF VREF 0 0.9", "VTAP TAP 0 0.9",
             f"IB VDD IBN {I_BIAS * BIAS_SCALE[corner]:.4g}", f"VOK OK 0 {HEADROOM_VDD}",
             "X1 TAP VREF IBN OK GOOD CMP VDD 0 wadrail_comparator",
             ".control", "set num_threads=1", "op"]
    for name, probe in probes:
        lines.append(f"print {probe}[vds] {probe}[vdsat] {probe}[id]")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), probes


def headroom():
    worst = None
    for corner in kit.CORNERS:
        deck, probes = headroom_deck(corner)
        log = kit.run_ngspice(deck, WORK / corner)
        values = {key.lower(): float(value)
                  for key, value in re.findall(r"^(@\S+)\s+=\s+(\S+)", log, re.M)}
        print(f"\nHeadroom at VDD = {HEADROOM_VDD} V, {corner}, TAP = VREF = 0.9 V")
        print(f"{'device':6s} {'ID nA':>7s} {'VDS':>7s} {'VDSsat':>7s} {'margin':>7s}")
        for name, probe in probes:
            keys = [f"{probe}[{q}]".lower() for q in ("vds", "vdsat", "id")]
            missing = [key for key in keys if key not in values]
            if missing:
                raise RuntimeError(f"{corner}: ngspice printed no {missing[0]}")
            vds, vdsat, current = (abs(values[key]) for key in keys)
            margin = vds - vdsat
            flag = "" if margin >= MARGIN else "  below 80 mV"
            print(f"{name:6s} {current * 1e9:7.2f} {vds:7.3f} {vdsat:7.3f} {margin:7.3f}{flag}")
            if worst is None or margin < worst[0]:
                worst = (margin, name, corner)
    print(f"\nLeast margin {worst[0] * 1e3:.0f} mV ({worst[1]}, {worst[2]})")
    return worst[0] >= MARGIN


# START-UP CLEAR
# XCL holds OUT low while BIAS_OK is low. Released, it leaks into OUT against the output current,
# which the running comparator sets at B gm of the input devices per volt at the input; that leak,
# so referred, must stay under a fiftieth of the offset row's 0.5 mV. With no bias current and
# BIAS_OK low, OUT must sit below a tenth of the supply, where the first inverter reads it low.
# The inverter on BIAS_OK idles with its PMOS off, whose leak must stay under 1 nA.
CLEAR_OFFSET_MAX = 10e-6
CLEAR_INVERTER_MAX = 1e-9
CLEAR_LOW_MAX = 0.1
CLEAR_OVERDRIVE = 0.01  # TAP above VREF, so that OUT sits high


def clear_deck(corner):
    supply = kit.CORNERS[corner][2]
    xcl, xm2 = (f"@m.x1.{name}.m{kit.DEVICES['nfet']}" for name in ("xcl", "xm2"))
    xbip = f"@m.x1.xbip.m{kit.DEVICES['pfet']}"
    return "\n".join([
        f"comparator clear {corner}", kit.header(corner), f".include {NETLIST}",
        f"VDD VDD 0 {supply}", "VREF VREF 0 0.9", f"VTAP TAP 0 {0.9 + CLEAR_OVERDRIVE}",
        f"IB VDD IBN {I_BIAS * BIAS_SCALE[corner]:.4g}", f"VOK OK 0 {supply}",
        "X1 TAP VREF IBN OK GOOD CMP VDD 0 wadrail_comparator",
        ".control", "set num_threads=1", "op",
        f"let leak = abs({xcl}[id])", f"let gm_in = {xm2}[gm]", "let out_high = v(x1.out)/v(vdd)",
        f"let inverter = abs({xbip}[id])", "print leak gm_in out_high inverter",
        "alter ib dc = 0", "alter vok dc = 0", "op",
        "let out_low = v(x1.out)/v(vdd)", "print out_low",
        ".endc", ".end", ""])


def clear():
    print(f"\nStart-up clear XCL: off-state leak into OUT with TAP {CLEAR_OVERDRIVE * 1e3:g} mV above VREF,"
          f" referred to the input as leak/(B gm), OUT with no bias and BIAS_OK low, and the leak of"
          f" XBIP, off while BIAS_OK is high")
    print(f"{'corner':8s} {'leak pA':>8s} {'gm nS':>7s} {'input uV':>9s} {'OUT/VDD released':>16s} "
          f"{'OUT/VDD cleared':>15s} {'XBIP pA':>8s}")
    held = True
    for corner in kit.CORNERS:
        log = kit.run_ngspice(clear_deck(corner), WORK / f"clear_{corner}")
        values = kit.printed(log)
        missing = [key for key in ("leak", "gm_in", "out_high", "out_low", "inverter") if key not in values]
        if missing:
            raise RuntimeError(f"{corner}: ngspice printed no {missing[0]}")
        referred = values["leak"] / (B * values["gm_in"])
        flags = []
        if referred > CLEAR_OFFSET_MAX:
            flags.append(f"leak over {CLEAR_OFFSET_MAX * 1e6:g} uV")
        if values["out_low"] > CLEAR_LOW_MAX:
            flags.append("OUT not cleared")
        if values["inverter"] > CLEAR_INVERTER_MAX:
            flags.append(f"XBIP over {CLEAR_INVERTER_MAX * 1e9:g} nA")
        held = held and not flags
        print(f"{corner:8s} {values['leak'] * 1e12:8.2f} {values['gm_in'] * 1e9:7.0f} {referred * 1e6:9.3f} "
              f"{values['out_high']:16.3f} {values['out_low']:15.4f} {values['inverter'] * 1e12:8.3f}  "
              f"{', '.join(flags)}")
    return held


if __name__ == "__main__":
    sizing_table()
    room = headroom()
    sys.exit(0 if clear() and room else 1)
