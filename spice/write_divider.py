#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gmid import size_divider as sizing  # noqa: E402

OUTPUT = ROOT / "spice" / "wadrail_divider.spice"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RES = "sky130_fd_pr__res_high_po"


def mos(name, drain, gate, source, body, model, width, length, comment):
    area = round(width * 0.29, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return (f"{name} {drain} {gate} {source} {body} {model} W={width:g} L={length:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} $ {comment}")


def resistor(name, top, bottom, width, length):
    return f"{name} {top} {bottom} VSS {RES} w={width:g} l={length:.3f}"


def chain(prefix, start, end, count, node, width, length):
    nodes = [start] + [f"{node}{index:02d}" for index in range(1, count)] + [end]
    return [resistor(f"{prefix}{index + 1:02d}", nodes[index], nodes[index + 1], width, length)
            for index in range(count)]


def logic(name, drain, gate, source, body, model):
    return mos(name, drain, gate, source, body, model, sizing.LOGIC_WIDTH, sizing.LOGIC_LENGTH,
               "logic, minimum width, L=0.5 against leakage")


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


def netlist():
    layout = sizing.design()
    switch = sizing.switch_width(layout)
    unit = layout["unit_length"]
    taps = [f"T{code:02d}" for code in range(sizing.CODES)]
    lines = [
        "* Wadrail trim divider: res_high_po string, 1-of-32 PMOS tap selector, R_h switch",
        "* Typed out by spice/write_divider.py from gmid/size_divider.py",
        "",
        ".subckt wadrail_divider VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST GOOD TAP",
        "",
        "* STRING ABOVE THE TAPS",
    ]
    lines += chain("XRU", "VDD", taps[0], layout["top_units"], "U", sizing.UNIT_WIDTH, unit)

    lines += ["", "* TAP SEGMENTS", "* Graded lengths keep every trip step at 3.00 mV, because the trip goes as 1/k."]
    for code, length in enumerate(layout["segment_lengths"]):
        lines.append(resistor(f"XRS{code:02d}", taps[code], taps[code + 1], sizing.TAP_WIDTH, length))

    lines += ["", "* STRING BELOW THE TAPS"]
    lines += chain("XRL", taps[-1], "HYS", layout["bottom_units"], "L", sizing.UNIT_WIDTH, unit)

    lines += ["", "* HYSTERESIS RESISTOR"]
    lines += chain("XRH", "HYS", "VSS", layout["hysteresis_pieces"], "H", sizing.UNIT_WIDTH,
                   layout["hysteresis_length"])

    lines += ["", "* R_H SWITCH",
              "* The switch shorts R_h while GOOD is low, and TEST high holds it open for the trim search."]
    lines.append(mos("XMH", "HYS", "SHORT", "VSS", "VSS", NFET, switch, sizing.SWITCH_LENGTH,
                     f"switch, R_on at most {sizing.SWITCH_SHARE * 100:g} % of R_h at VGS 1.45 V at every corner"))
    lines += nor("XGH", "SHORT", ["GOOD", "TEST"])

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
        lines += nand(f"XGS{code:02d}", f"SEL{code:02d}_N", [f"A{code & 3}", f"B{code >> 2}"])

    lines += ["", "* TAP SELECTOR",
              "* The shared well sits on the lowest tap, because body effect from VDD would leave the PMOS far"
              " below threshold at 1.45 V.",
              "* The fingers are separate devices so that each is modelled at its own narrow width."]
    for code in range(sizing.CODES):
        for finger in range(sizing.SELECTOR_FINGERS):
            name = f"XPS{code:02d}{chr(ord('A') + finger)}"
            comment = (f"switch, {sizing.SELECTOR_FINGERS} fingers near the least settling time at ss_cold and 1.45 V"
                       if finger == 0 else f"switch, finger of XPS{code:02d}A")
            lines.append(mos(name, "TAP", f"SEL{code:02d}_N", taps[code], taps[-1], PFET,
                             sizing.FINGER_WIDTH, sizing.SELECTOR_LENGTH, comment))

    lines += ["", ".ends wadrail_divider", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    OUTPUT.write_text(netlist())
    print(f"wrote {OUTPUT}")
