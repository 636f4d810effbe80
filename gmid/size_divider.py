#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gmid import kit  # noqa: E402
from gmid.kit import CORNERS  # noqa: E402
from gmid.lookup import Table  # noqa: E402

WORK = Path(__file__).resolve().parent.parent / "build" / "gmid" / "runs" / "divider"

# BUDGET AND TARGETS
VREF = 0.9
SUPPLY = 1.8
STRING_CURRENT = 300e-9
CODES = 32
TRIP_LOWEST = 1.5535  # code 0, at tt and 27 C
TRIP_STEP = 3.0e-3
HYSTERESIS = 0.045  # at the middle codes
HYSTERESIS_TOLERANCE = 0.5e-3
K_MIDDLE = 0.5625
STEP_LIMIT = 3.2e-3
RANGE_LIMIT = 90e-3

# STRING ARRANGEMENT
TOP_UNIT_CHOICES = range(40, 65)
UNIT_WIDTH = 0.35
TAP_WIDTH = 0.69
GRID = 0.005

# SELECTOR AND SWITCH
STEP_FROM = 1.8
SETTLE_SUPPLY = 1.45
SETTLE_BAND = 0.5e-3
SETTLE_GOAL = 2.0e-6
BENCH_LOAD = 0.3e-12  # stand-in for the comparator gate in the divider testbench
WIRE_LOAD = 6e-15
INPUT_WIDTH = 8.0
INPUT_LENGTH = 4.0
INPUT_CURRENT = 40e-9  # each side of the comparator pair at tt
BIAS_SCALE = {"tt": 1.0, "ss_cold": 0.7, "ff_hot": 1.35}
SWITCH_SHARE = 0.005  # largest R_on of the R_h switch as a share of R_h
SWITCH_LENGTH = 0.5
SWITCH_WIDTH_STEP = 0.1
FINGER_WIDTH = 0.42
SELECTOR_LENGTH = 0.15
SELECTOR_FINGERS = 4
FINGER_CHOICES = (1, 2, 3, 4, 6, 8)
LOGIC_LENGTH = 0.5
LOGIC_WIDTH = 0.42
LOGIC_GATES = 5 + 4 + 8 + CODES + 1  # trim inverters, predecoders, final NANDs, R_h NOR

# RES_HIGH_PO MODEL
# corner: (body sheet resistance, head factor, poly CD shift in m, field-oxide poly capacitance factor)
PASSIVES = {"tt": (325.0, 1.0, 0.0, 1.0), "ss_cold": (370.0, 1.125, 5.5e-9, 1.19),
            "ff_hot": (277.0, 0.875, -5.5e-9, 0.81)}
POLY_CAPACITANCE = 1.06e-16  # F/um2 to substrate, half at each end of a resistor
CAPACITANCE_EXTENSION = 2.08
HEAD_SHEET = 345.8312
LENGTH_EXTENSION = 0.247
TC1 = 0.514e-3
TC2 = 0.122e-5
TNOM = 30.0


def effective_width(width, corner="tt"):
    # the kit adds 2*sw_polycd in metres to a width in um, so that term is kept as the kit has it
    shift = PASSIVES[corner][2]
    return width - 0.001 + shift * 2e6 - 0.0672 * max(0.69 - width, 0.0) + 2 * shift


def resistance(width, length, corner="tt", temp=27.0):
    sheet, head_factor = PASSIVES[corner][:2]
    weff = effective_width(width, corner)
    drift = 1 + TC1 * (temp - TNOM) + TC2 * (temp - TNOM) ** 2
    head = HEAD_SHEET * head_factor / (weff + 0.1558)
    return head + sheet * (length + LENGTH_EXTENSION) / weff * drift


def length_for(width, value):
    weff = effective_width(width)
    drift = 1 + TC1 * (27.0 - TNOM) + TC2 * (27.0 - TNOM) ** 2
    body = value - HEAD_SHEET / (weff + 0.1558)
    length = body * weff / (PASSIVES["tt"][0] * drift) - LENGTH_EXTENSION
    return round(length / GRID) * GRID


def target_ratio(code):
    return VREF / (TRIP_LOWEST + TRIP_STEP * code)


def hysteresis_share(fall, ratio, rise):
    # exact rise of V_fall*x*(1-k)/(k-x), solved for x
    return rise * ratio / (fall * (1 - ratio) + rise)


def arrangement(total, targets, share):
    # R_h takes what the whole bottom units leave, so pick the unit count that leaves it closest to its target
    best = None
    for top_units in TOP_UNIT_CHOICES:
        unit = (1 - targets[0]) * total / top_units
        bottom_units = round((targets[-1] - share) * total / unit)
        hysteresis = targets[-1] * total - bottom_units * unit
        error = abs(hysteresis / (share * total) - 1)
        if best is None or error < best[0]:
            best = (error, top_units, bottom_units, unit, hysteresis)
    return best[1:]


def design():
    total = SUPPLY / STRING_CURRENT
    targets = [target_ratio(code) for code in range(CODES)]
    share = hysteresis_share(VREF / K_MIDDLE, K_MIDDLE, HYSTERESIS)
    top_units, bottom_units, unit, hysteresis = arrangement(total, targets, share)
    pieces = max(1, round(hysteresis / unit))
    segments = [(targets[code] - targets[code + 1]) * total for code in range(CODES - 1)]
    return {
        "total": total,
        "share": share,
        "unit_length": length_for(UNIT_WIDTH, unit),
        "top_units": top_units,
        "bottom_units": bottom_units,
        "hysteresis_pieces": pieces,
        "hysteresis_length": length_for(UNIT_WIDTH, hysteresis / pieces),
        "segment_lengths": [length_for(TAP_WIDTH, value) for value in segments],
    }


def string_values(layout, corner="tt", temp=27.0):
    unit = resistance(UNIT_WIDTH, layout["unit_length"], corner, temp)
    top = layout["top_units"] * unit
    segments = [resistance(TAP_WIDTH, length, corner, temp) for length in layout["segment_lengths"]]
    bottom = layout["bottom_units"] * unit
    hysteresis = layout["hysteresis_pieces"] * resistance(UNIT_WIDTH, layout["hysteresis_length"], corner, temp)
    return top, segments, bottom, hysteresis


def string_capacitance(layout, corner):
    def plate(width, length):
        return (length + CAPACITANCE_EXTENSION) * effective_width(width, corner) * POLY_CAPACITANCE

    units = layout["top_units"] + layout["bottom_units"]
    total = units * plate(UNIT_WIDTH, layout["unit_length"])
    total += layout["hysteresis_pieces"] * plate(UNIT_WIDTH, layout["hysteresis_length"])
    total += sum(plate(TAP_WIDTH, length) for length in layout["segment_lengths"])
    return total * PASSIVES[corner][3]


def ratios(layout, corner="tt", temp=27.0, shorted=False):
    top, segments, bottom, hysteresis = string_values(layout, corner, temp)
    below = bottom + (0.0 if shorted else hysteresis)
    total = top + sum(segments) + below
    result = [below / total]
    for value in reversed(segments):
        result.insert(0, result[0] + value / total)
    return result


def print_string(layout):
    failures = []
    total = layout["total"]
    print(f"R_total {total / 1e6:.3f} MOhm, x target {layout['share']:.4f}")
    unit = resistance(UNIT_WIDTH, layout["unit_length"])
    piece = resistance(UNIT_WIDTH, layout["hysteresis_length"])
    print(f"unit    W={UNIT_WIDTH} L={layout['unit_length']:.3f}  {unit / 1e3:.2f} kOhm, "
          f"{layout['top_units']} on top, {layout['bottom_units']} below")
    print(f"R_h     {layout['hysteresis_pieces']} x W={UNIT_WIDTH} L={layout['hysteresis_length']:.3f}  "
          f"{piece / 1e3:.2f} kOhm each")
    top, segments, bottom, hysteresis = string_values(layout)
    sum_total = top + sum(segments) + bottom + hysteresis
    print(f"string  {sum_total / 1e6:.4f} MOhm, {SUPPLY / sum_total * 1e9:.1f} nA at {SUPPLY} V, "
          f"x = {hysteresis / sum_total:.4f}")

    print("\nTRIP PER CODE (falling, V; rise in mV at tt)")
    columns = [("tt", 27.0), ("ss_cold", 27.0), ("ss_cold", -40.0), ("ff_hot", 27.0), ("ff_hot", 85.0)]
    table = {column: ratios(layout, *column) for column in columns}
    rising = ratios(layout, shorted=True)
    heading = "  ".join(f"{corner}@{temp:g}".rjust(11) for corner, temp in columns)
    print(f"code  seg L   seg kOhm  {heading}   step mV  rise mV")
    rises = []
    for code in range(CODES):
        trips = [VREF / table[column][code] for column in columns]
        length = layout["segment_lengths"][code] if code < CODES - 1 else float("nan")
        value = segments[code] / 1e3 if code < CODES - 1 else float("nan")
        step = (trips[0] - VREF / table[columns[0]][code - 1]) * 1e3 if code else float("nan")
        rise = VREF / rising[code] - trips[0]
        rises.append(rise)
        cells = "  ".join(f"{trip:11.5f}" for trip in trips)
        print(f"{code:4d}  {length:6.3f}  {value:8.3f}  {cells}  {step:8.3f}  {rise * 1e3:7.2f}")
    for column in columns:
        trips = [VREF / k for k in table[column]]
        steps = [b - a for a, b in zip(trips, trips[1:])]
        span = trips[-1] - trips[0]
        print(f"{column[0]}@{column[1]:g}: range {span * 1e3:.2f} mV, "
              f"steps {min(steps) * 1e3:.3f} to {max(steps) * 1e3:.3f} mV")
        if max(steps) > STEP_LIMIT or span < RANGE_LIMIT:
            failures.append(f"trim range or step at {column[0]}@{column[1]:g}")
    middle = 0.5 * (rises[CODES // 2 - 1] + rises[CODES // 2])
    print(f"hysteresis at the middle codes {middle * 1e3:.2f} mV (R_h switch ideal)")
    if abs(middle - HYSTERESIS) > HYSTERESIS_TOLERANCE:
        failures.append("hysteresis at the middle codes")
    return failures


def switch_width(layout):
    _, _, _, hysteresis = string_values(layout, "ff_hot", 85.0)
    widths = []
    for corner in CORNERS:
        device = Table("nfet", corner).point(SWITCH_LENGTH, SETTLE_SUPPLY, 0.05)
        widths.append(0.05 / device["id"] / (SWITCH_SHARE * hysteresis))
    return math.ceil(max(widths) / SWITCH_WIDTH_STEP) * SWITCH_WIDTH_STEP


def lowest_tap(layout, corner):
    # after a brown-out GOOD is low, so R_h is shorted and the taps sit lowest
    temp = CORNERS[corner][1]
    return min(ratios(layout, corner, temp, shorted=True)) * SETTLE_SUPPLY


def input_capacitance():
    table = Table("nfet", "ss_cold")
    current = INPUT_CURRENT * BIAS_SCALE["ss_cold"]
    vgs = table.vgs_for(current, INPUT_WIDTH, INPUT_LENGTH, 0.35, 0.35)
    return INPUT_WIDTH * table.point(INPUT_LENGTH, vgs, 0.35, 0.35)["cgg"]


def table_finger(layout, corner):
    # weak-inversion channel conductance at VDS -> 0, from the current at 50 mV
    temp = CORNERS[corner][1]
    thermal = 8.617e-5 * (temp + 273.15)
    scale = 1 / (thermal * (1 - math.exp(-0.05 / thermal)))
    tap = lowest_tap(layout, corner)
    pfet = Table("pfet", corner).point(SELECTOR_LENGTH, tap, 0.05, 0.0)
    nfet = Table("nfet", corner).point(SELECTOR_LENGTH, SETTLE_SUPPLY - tap, 0.05, min(tap, 0.6))
    return scale * FINGER_WIDTH * pfet["id"], scale * FINGER_WIDTH * nfet["id"]


def finger_deck(corner, tap, switch):
    area = FINGER_WIDTH * 0.29
    perimeter = 2 * (FINGER_WIDTH + 0.29)
    switch_area = switch * 0.29
    switch_perimeter = 2 * (switch + 0.29)
    pfet, nfet = kit.DEVICES["pfet"], kit.DEVICES["nfet"]
    diffusion = f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"
    return f"""divider switches {corner}
{kit.header(corner)}
VSUP VDD 0 {SETTLE_SUPPLY}
VTAP S 0 {tap:.4f}
VDP DP S 1m
VDN DN S 1m
VDH DH 0 0.05
XP DP 0 S S {pfet} W={FINGER_WIDTH} L={SELECTOR_LENGTH} nf=1 {diffusion}
XN DN VDD S 0 {nfet} W={FINGER_WIDTH} L={SELECTOR_LENGTH} nf=1 {diffusion}
XH DH VDD 0 0 {nfet} W={switch:.2f} L={SWITCH_LENGTH} nf=1 ad={switch_area:.4f} as={switch_area:.4f} pd={switch_perimeter:.4f} ps={switch_perimeter:.4f}
.control
set num_threads=1
op
let finger_g = -i(VDP)/1m
let nmos_g = -i(VDN)/1m
let finger_c = @m.xp.m{pfet}[cdd]
let nmos_c = @m.xn.m{nfet}[cdd]
let switch_r = 0.05/(-i(VDH))
print finger_g nmos_g finger_c nmos_c switch_r
.endc
.end
"""


def finger_check(layout, switch):
    results = {}
    for corner in CORNERS:
        log = kit.run_ngspice(finger_deck(corner, lowest_tap(layout, corner), switch), WORK / corner)
        values = {key: float(value) for key, value in re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.M)}
        missing = [key for key in ("finger_g", "nmos_g", "finger_c", "nmos_c", "switch_r") if key not in values]
        if missing:
            raise RuntimeError(f"{corner}: ngspice printed no {missing[0]}")
        results[corner] = values
    return results


def thevenin(layout, corner):
    temp = CORNERS[corner][1]
    top, segments, bottom, hysteresis = string_values(layout, corner, temp)
    total = top + sum(segments) + bottom + hysteresis
    return max(k * (1 - k) for k in ratios(layout, corner, temp)) * total


def settling(layout, fingers, finger, load):
    # Elmore delay: the string's own capacitance as a line held at both ends, plus the lumped TAP node
    conductance = fingers * finger["finger_g"]
    capacitance = load + CODES * fingers * finger["finger_c"]
    top, segments, bottom, hysteresis = string_values(layout, "ss_cold", -40.0)
    line = (top + sum(segments) + bottom + hysteresis) * string_capacitance(layout, "ss_cold") / 8
    tau = line + (thevenin(layout, "ss_cold") + 1 / conductance) * capacitance
    jump = max(ratios(layout, "ss_cold", -40.0)) * (STEP_FROM - SETTLE_SUPPLY)
    return tau * math.log(jump / SETTLE_BAND), tau, capacitance


def subthreshold_leak(table, length, vgs, vds, vsb=0.0):
    # the tables start at VGS = 0, so carry the slope near zero down to the real negative bias
    low = table.point(length, 0.0, vds, vsb)["id"]
    high = table.point(length, 0.1, vds, vsb)["id"]
    return low * (low / high) ** (-vgs / 0.1)


def selector_leakage(layout, fingers):
    pfet = Table("pfet", "ff_hot")
    falling = ratios(layout, "ff_hot", 85.0)
    top, segments, bottom, hysteresis = string_values(layout, "ff_hot", 85.0)
    total = top + sum(segments) + bottom + hysteresis
    supply = VREF / falling[CODES // 2]
    spread = max((falling[0] - falling[-1]) * supply, 0.05)
    tap = falling[CODES // 2] * supply
    per_switch = fingers * FINGER_WIDTH * subthreshold_leak(pfet, SELECTOR_LENGTH, -(supply - tap), spread)
    current = (CODES - 1) * per_switch
    shift = current * 0.25 * total
    return current, shift, shift / tap * supply


def logic_leakage(corner):
    supply = CORNERS[corner][2]
    nfet, pfet = Table("nfet", corner), Table("pfet", corner)
    vds = min(supply, 1.8)
    per_pair = max(nfet.point(LOGIC_LENGTH, 0.0, vds)["id"], pfet.point(LOGIC_LENGTH, 0.0, vds)["id"])
    return LOGIC_GATES * LOGIC_WIDTH * per_pair


def main():
    layout = design()
    failures = print_string(layout)

    print("\nR_h SWITCH (ngspice at VGS 1.45 V, VDS 50 mV)")
    switch = switch_width(layout)
    fingers = finger_check(layout, switch)
    for corner in CORNERS:
        hysteresis = string_values(layout, corner, CORNERS[corner][1])[3]
        table_on = 0.05 / Table("nfet", corner).point(SWITCH_LENGTH, SETTLE_SUPPLY, 0.05)["id"] / switch
        on = fingers[corner]["switch_r"]
        print(f"{corner:8s} W={switch:.1f} L={SWITCH_LENGTH}: R_on {on / 1e3:.2f} kOhm "
              f"(table {table_on / 1e3:.2f}), {on / hysteresis * 100:.2f} % of R_h")
        if on > SWITCH_SHARE * hysteresis:
            failures.append(f"R_h switch at {corner}")

    print(f"\nSELECTOR FINGER W={FINGER_WIDTH} L={SELECTOR_LENGTH} at VDD {SETTLE_SUPPLY} V and the lowest tap")
    print("corner   tap V  PMOS uS (table)  NMOS uS (table)  PMOS fF  NMOS fF")
    for corner in CORNERS:
        p_table, n_table = table_finger(layout, corner)
        values = fingers[corner]
        print(f"{corner:8s} {lowest_tap(layout, corner):5.3f}  {values['finger_g'] * 1e6:6.3f} ({p_table * 1e6:6.3f})"
              f"  {values['nmos_g'] * 1e6:6.3f} ({n_table * 1e6:6.3f})  {values['finger_c'] * 1e15:7.3f}"
              f"  {values['nmos_c'] * 1e15:7.3f}")
    share = fingers["ss_cold"]["nmos_g"] / fingers["ss_cold"]["finger_g"]
    print(f"At ss_cold an NMOS half would add {share * 100:.1f} % to the PMOS conductance and its own drain to TAP,"
          " so the selector is PMOS only, in one well tied to the lowest tap.")

    gate = input_capacitance()
    load = gate + WIRE_LOAD
    print(f"\nSETTLING (ss_cold, -40 C, {STEP_FROM} V to {SETTLE_SUPPLY} V, band {SETTLE_BAND * 1e3} mV)")
    print(f"comparator gate {gate * 1e15:.0f} fF plus {WIRE_LOAD * 1e15:.0f} fF wire, "
          f"string Thevenin {thevenin(layout, 'ss_cold') / 1e6:.3f} MOhm, "
          f"string capacitance {string_capacitance(layout, 'ss_cold') * 1e15:.0f} fF")
    alone, _, _ = settling(layout, SELECTOR_FINGERS, fingers["ss_cold"], 0.0)
    print(f"string and drawn selector with no load settle in {alone * 1e6:.2f} us")
    for count in FINGER_CHOICES:
        time, tau, capacitance = settling(layout, count, fingers["ss_cold"], load)
        bench, _, _ = settling(layout, count, fingers["ss_cold"], BENCH_LOAD)
        print(f"{count} fingers: C {capacitance * 1e15:5.1f} fF, tau {tau * 1e9:4.0f} ns, "
              f"settles in {time * 1e6:.2f} us ({bench * 1e6:.2f} us with {BENCH_LOAD * 1e12:.1f} pF)")
    time, _, _ = settling(layout, SELECTOR_FINGERS, fingers["ss_cold"], load)
    print(f"drawn {SELECTOR_FINGERS} fingers: {time * 1e6:.2f} us against {SETTLE_GOAL * 1e6:.1f} us "
          f"(linear, at the final conductance of the lowest tap)")
    settling_missed = time > SETTLE_GOAL

    current, shift, trip = selector_leakage(layout, SELECTOR_FINGERS)
    print(f"\nopen switches at ff_hot, 85 C: {current * 1e12:.3f} pA, tap shift {shift * 1e6:.2f} uV, "
          f"trip error {trip * 1e3:.4f} mV")
    for corner in CORNERS:
        print(f"logic leakage at {corner}: {logic_leakage(corner) * 1e9:.3f} nA "
              f"(bound, one off device in each of {LOGIC_GATES} gates)")

    if failures:
        print("\nFAILED: " + "; ".join(failures))
        return 1
    # A settling miss alone exits 3, which the Makefile accepts because signoff/pending lists it.
    if settling_missed:
        print("\nMISSED: tap settling with the comparator gate (listed in signoff/pending)")
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
