#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gmid import kit  # noqa: E402
from gmid import size_divider as sizing  # noqa: E402

DIVIDER = ROOT / "spice" / "wadrail_divider.spice"
DECODER = ROOT / "spice" / "wadrail_trimdec.spice"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RES = "sky130_fd_pr__res_high_po"


def mos(name, drain, gate, source, body, model, width, length, comment=None):
    area, perimeter = kit.junctions(width)
    line = (f"{name} {drain} {gate} {source} {body} {model} W={width:g} L={length:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    return f"{line} $ {comment}" if comment else line


def resistor(name, top, bottom, width, length):
    return f"{name} {top} {bottom} VSS {RES} w={width:g} l={length:.3f}"


def chain(prefix, start, end, count, node, width, length):
    nodes = [start] + [f"{node}{index:02d}" for index in range(1, count)] + [end]
    return [resistor(f"{prefix}{index + 1:02d}", nodes[index], nodes[index + 1], width, length)
            for index in range(count)]


def logic(name, drain, gate, source, body, model):
    return mos(name, drain, gate, source, body, model, sizing.LOGIC_WIDTH, sizing.LOGIC_LENGTH)


def inverter(name, output, input_):
    return [logic(f"{name}P", output, input_, "VDD", "VDD", PFET),
            logic(f"{name}N", output, input_, "VSS", "VSS", NFET)]


def nor(name, output, inputs):
    lines = []
    upper = "VDD"
    for index, input_ in enumerate(inputs):
        lower = output if index == len(inputs) - 1 else f"{name}_{index + 1}"
        lines.append(logic(f"{name}P{index + 1}", lower, input_, upper, "VDD", PFET))
        upper = lower
    for index, input_ in enumerate(inputs):
        lines.append(logic(f"{name}N{index + 1}", output, input_, "VSS", "VSS", NFET))
    return lines


def nand(name, output, inputs):
    lines = [logic(f"{name}P{index + 1}", output, input_, "VDD", "VDD", PFET)
             for index, input_ in enumerate(inputs)]
    upper = output
    for index, input_ in enumerate(inputs):
        lower = "VSS" if index == len(inputs) - 1 else f"{name}_{index + 1}"
        lines.append(logic(f"{name}N{index + 1}", upper, input_, lower, "VSS", NFET))
        upper = lower
    return lines


def literal(bit, wanted):
    # a NOR input must be low for the line to fire
    return f"TRIM{bit}_N" if wanted else f"TRIM{bit}"


def select_pins():
    return " ".join(f"SEL_N{code}" for code in reversed(range(sizing.CODES)))


def divider():
    layout = sizing.design()
    switch = sizing.switch_width(layout)
    unit = layout["unit_length"]
    taps = [f"T{code:02d}" for code in range(sizing.CODES)]
    lines = [
        "* Wadrail trim divider: res_high_po string, R_h with its switch, 32 PMOS tap switches",
        "* Typed out by spice/write_divider.py from gmid/size_divider.py",
        "",
        f".subckt wadrail_divider {select_pins()} HS TAP VDD VSS",
        "",
        "* STRING ABOVE THE TAPS",
        f"* Equal units of W={sizing.UNIT_WIDTH}, one length for the whole string, so that the ratio is set by counts",
    ]
    lines += chain("XRU", "VDD", taps[0], layout["top_units"], "U", sizing.UNIT_WIDTH, unit)

    lines += ["", "* TAP SEGMENTS",
              "* Graded lengths keep every trip step at 3.00 mV, because the trip goes as 1/k.",
              f"* W={sizing.TAP_WIDTH} is clear of the kit's narrow-width term and about doubles the lengths,"
              " so the 5 nm grid costs less step error."]
    for code, length in enumerate(layout["segment_lengths"]):
        lines.append(resistor(f"XRS{code:02d}", taps[code], taps[code + 1], sizing.TAP_WIDTH, length))

    lines += ["", "* STRING BELOW THE TAPS"]
    lines += chain("XRL", taps[-1], "HYS", layout["bottom_units"], "L", sizing.UNIT_WIDTH, unit)

    lines += ["", "* HYSTERESIS RESISTOR"]
    lines += chain("XRH", "HYS", "VSS", layout["hysteresis_pieces"], "H", sizing.UNIT_WIDTH,
                   layout["hysteresis_length"])

    lines += ["", "* R_H SWITCH",
              "* HS shorts R_h while GOOD is low and TEST is low."]
    lines.append(mos("XMH", "HYS", "HS", "VSS", "VSS", NFET, switch, sizing.SWITCH_LENGTH,
                     f"R_on at most {sizing.SWITCH_SHARE * 100:g} % of R_h at VGS 1.45 V at every corner"))

    lines += ["", "* TAP SELECTOR",
              f"* {sizing.SELECTOR_FINGERS} fingers of W={sizing.FINGER_WIDTH} L={sizing.SELECTOR_LENGTH} a tap,"
              " near the least settling time at ss_cold and 1.45 V.",
              "* The shared well sits on the lowest tap, because body effect from VDD would leave the PMOS far"
              " below threshold at 1.45 V.",
              "* The fingers are separate devices so that each is modelled at its own narrow width."]
    for code in range(sizing.CODES):
        for finger in range(sizing.SELECTOR_FINGERS):
            name = f"XPS{code:02d}{chr(ord('A') + finger)}"
            lines.append(mos(name, "TAP", f"SEL_N{code}", taps[code], taps[-1], PFET,
                             sizing.FINGER_WIDTH, sizing.SELECTOR_LENGTH))

    lines += ["", ".ends wadrail_divider", ""]
    return "\n".join(lines)


def decoder():
    trims = " ".join(f"TRIM{bit}" for bit in reversed(range(5)))
    lines = [
        "* Wadrail trim decoder: trim complements, 5-to-32 decode to SEL_N, R_h switch drive",
        "* Typed out by spice/write_divider.py",
        "",
        f".subckt wadrail_trimdec {trims} TEST GOOD {select_pins()} HS VDD VSS",
        "",
        f"* Every gate is W={sizing.LOGIC_WIDTH} at L={sizing.LOGIC_LENGTH}: minimum width, and a long channel"
        " against leakage.",
        "",
        "* R_H SWITCH DRIVE",
        "* TEST high holds HS low, which keeps R_h in the string for the trim search.",
    ]
    lines += nor("XGH", "HS", ["GOOD", "TEST"])

    lines += ["", "* TRIM COMPLEMENTS"]
    for bit in range(5):
        lines += inverter(f"XGI{bit}", f"TRIM{bit}_N", f"TRIM{bit}")

    lines += ["", "* PREDECODE"]
    for line in range(4):
        inputs = [literal(1, line >> 1 & 1), literal(0, line & 1)]
        lines += nor(f"XGA{line}", f"A{line}", inputs)
    for line in range(8):
        inputs = [literal(4, line >> 2 & 1), literal(3, line >> 1 & 1), literal(2, line & 1)]
        lines += nor(f"XGB{line}", f"B{line}", inputs)

    lines += ["", "* TAP DECODE"]
    for code in range(sizing.CODES):
        lines += nand(f"XGS{code:02d}", f"SEL_N{code}", [f"A{code & 3}", f"B{code >> 2}"])

    lines += ["", ".ends wadrail_trimdec", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    for path, text in ((DIVIDER, divider()), (DECODER, decoder())):
        path.write_text(text)
        print(f"wrote {path}")
