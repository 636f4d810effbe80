#!/usr/bin/env python3
"""Bias sizing from the gm/ID tables: beta multiplier, mirrors and the BIAS_OK node."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gmid.kit import CORNERS, mim_cap  # noqa: E402
from gmid.lookup import Table  # noqa: E402
from gmid.size_divider import effective_width, resistance  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333e-5

# BUDGET AND TARGETS
I_REF = 20e-9  # each reference branch at tt
UNIT = 10e-9  # PMOS mirror unit
OUTPUT_UNITS = {"IBN_CMP": 4, "IBN_TMR": 2}
CHARGE_STRINGS, CHARGE_SERIES = 3, 3  # IBP_TMR, the timer's charge copy: one unit's W/L, nine times its area
COPY_UNITS = 5
BLOCK_BUDGET = 420e-9  # about 150 nA, and the OKN pull-up
CORNER_RANGE = (0.7, 1.4)  # output current against tt
LOW_SUPPLY = 1.45
FLAG_LEVEL = 0.95  # OKA at tt
FLAG_THRESHOLD = {"tt": 0.47, "ss_cold": 0.53, "ff_hot": 0.42}  # first inverter, from ngspice at 1.8 V
FLAG_MARGIN = 0.15
TAU_GOAL = (3e-6, 10e-6)

# DEVICE CHOICES
K = 8
PAIR_LENGTH = 8.0
PAIR_GM_ID = 24.0
PAIR_WIDTH = 2.0  # drawn
MIRROR_LENGTH = 8.0
MIRROR_WIDTH = 1.0  # drawn, one unit
RES_WIDTH = 0.35
RES_UNITS = 2
RES_DRAWN = 1690  # um a unit, after the ngspice check at tt
FLAG_DRAWN = 4850
FLAG_RES_UNITS = 4
LOW_FLAG_DRAWN = 1617  # OKN pull-up, one of five units
LOW_FLAG_UNITS = 5
LOW_FLAG_MIM = 6.0
LOW_FLAG_TAU = 5e-6  # OKN rise once OKA has fallen
MIM_SIDE = 10.0
POLY_SUBSTRATE = 1.06e-4 * 1e-12  # F/um2 under res_high_po
POLY_CAP_FACTOR = {"tt": 1.0, "ss_cold": 1.19, "ff_hot": 0.81}


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def slope_factor(nfet, current, width, temp):
    """n from the tables, as 1/(UT gm/ID) of the pair at its bias."""
    vgs = nfet.vgs_for(current, width, PAIR_LENGTH, 0.5)
    point = nfet.point(PAIR_LENGTH, vgs, 0.5)
    return 1.0 / (thermal_voltage(temp) * point["gm_id"]), point["gm_id"]


def branch_current(nfet, resistor):
    """Solve VGS1(I) = VGS2(I, VSB = I R) + I R for the loop's non-zero state."""

    def excess(current):
        vgs1 = nfet.vgs_for(current, PAIR_WIDTH, PAIR_LENGTH, 0.5)
        drop = current * resistor
        vgs2 = nfet.vgs_for(current, K * PAIR_WIDTH, PAIR_LENGTH, 0.1, min(drop, 0.6))
        return vgs1 - vgs2 - drop

    low, high = 1e-9, 200e-9
    if excess(low) < 0 or excess(high) > 0:
        raise RuntimeError("the beta-multiplier equation has no root between 1 and 200 nA")
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return math.sqrt(low * high)


def resistor_length(value, units, corner="tt", temp=27.0):
    """Length of each of several equal res_high_po units in series."""
    low, high = 1.0, 20000.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if units * resistance(RES_WIDTH, middle, corner, temp) > value:
            high = middle
        else:
            low = middle
    return round(0.5 * (low + high))


def flag_time_constant(length, units, corner, temp, mim_side=MIM_SIDE):
    """Rok times the node capacitance; the kit puts half of each unit's substrate cap at each end."""
    weff = effective_width(RES_WIDTH, corner)
    total = units * resistance(RES_WIDTH, length, corner, temp)
    poly = POLY_SUBSTRATE * POLY_CAP_FACTOR[corner] * weff * (length + 2.08)
    # the far units hang further down the ladder, so the top sees about a third of the string's cap
    node = mim_cap(mim_side, corner) + poly * units / 3
    return total * node, node


def main():
    failures = []

    # PAIR AND RESISTOR
    nfet_tt = Table("nfet", "tt")
    pfet_tt = Table("pfet", "tt")
    width_table, bias = nfet_tt.width(I_REF, PAIR_GM_ID, PAIR_LENGTH, 0.5)
    n_tt, pair_gm_id = slope_factor(nfet_tt, I_REF, PAIR_WIDTH, 27.0)
    # weak-inversion beta multiplier: I = n UT ln(K) / R, with the K side's body at VSS
    r_first = n_tt * thermal_voltage(27.0) * math.log(K) / I_REF
    # the tables then correct R for DIBL and the K side's body effect
    r_value = r_first
    for _ in range(8):
        r_value *= branch_current(nfet_tt, r_value) / I_REF
    length = resistor_length(r_value, RES_UNITS)
    r_drawn = RES_UNITS * resistance(RES_WIDTH, RES_DRAWN)

    # MIRROR UNIT
    vsg_unit = pfet_tt.vgs_for(UNIT, MIRROR_WIDTH, MIRROR_LENGTH, 0.5)
    mirror = pfet_tt.point(MIRROR_LENGTH, vsg_unit, 0.5)

    # FLAG NODE
    copy = COPY_UNITS * UNIT
    flag_resistor = FLAG_LEVEL / copy
    print_length = resistor_length(flag_resistor, FLAG_RES_UNITS)
    flag_length = FLAG_DRAWN
    tau_tt, node_tt = flag_time_constant(flag_length, FLAG_RES_UNITS, "tt", 27.0)

    print("Sizing at tt from the tables")
    print(f"  pair: gm/ID {PAIR_GM_ID:g} at L = {PAIR_LENGTH:g} needs W = {width_table:.2f} um "
          f"(VGS {bias['vgs']:.3f} V); drawn W = {PAIR_WIDTH:g} um gives gm/ID {pair_gm_id:.1f}, n = {n_tt:.2f}")
    print(f"  R from n UT ln(K) / I: {r_first / 1e6:.2f} MOhm; after the table solution "
          f"{r_value / 1e6:.2f} MOhm or {RES_UNITS} x w={RES_WIDTH} l={length}")
    print(f"  drawn l={RES_DRAWN} ({r_drawn / 1e6:.2f} MOhm), because ngspice gives 6% more current than the tables")
    print(f"  BIAS_OK resistor {flag_resistor / 1e6:.1f} MOhm as {FLAG_RES_UNITS} x l={print_length} (drawn {flag_length}), "
          f"node {node_tt * 1e15:.0f} fF with a {MIM_SIDE:g} um MIM square, tau {tau_tt * 1e6:.1f} us")
    if not TAU_GOAL[0] <= tau_tt <= TAU_GOAL[1]:
        failures.append(f"BIAS_OK time constant {tau_tt * 1e6:.1f} us outside the goal")
    if pair_gm_id < 20:
        failures.append(f"pair gm/ID {pair_gm_id:.1f} is not weak inversion")

    rows = [
        ("XM1", "nfet", PAIR_WIDTH, PAIR_LENGTH, pair_gm_id, "unit diode"),
        ("XM2A-H", "nfet", PAIR_WIDTH, PAIR_LENGTH, None, f"K = {K} units, degenerated by R"),
        ("XMC", "nfet", 60.0, 0.5, None, "cascode on the pair, gate at VGN"),
        ("XM3, XM4", "pfet", MIRROR_WIDTH, MIRROR_LENGTH, mirror["gm_id"], "two units each"),
        ("XO1A-D", "pfet", MIRROR_WIDTH, MIRROR_LENGTH, mirror["gm_id"], "IBN_CMP, four units"),
        ("XO2A-B", "pfet", MIRROR_WIDTH, MIRROR_LENGTH, mirror["gm_id"], "IBN_TMR, two units"),
        ("XC1A-3C", "pfet", MIRROR_WIDTH, MIRROR_LENGTH, mirror["gm_id"],
         f"IBP_TMR charge copy, {CHARGE_STRINGS} strings of {CHARGE_SERIES} units"),
        ("XF1A-E", "pfet", MIRROR_WIDTH, MIRROR_LENGTH, mirror["gm_id"], "flag copy, five units"),
        ("XN5", "nfet", 2.0, 0.5, None, "switch on OKA, pulls OKN against 8 MOhm"),
    ]
    print(f"\n{'device':9s} {'type':5s} {'W':>5s} {'L':>4s} {'gm/ID':>6s}  role")
    for name, device, width, length_um, gm_id, role in rows:
        text = f"{gm_id:6.1f}" if gm_id else f"{'':6s}"
        print(f"{name:9s} {device:5s} {width:5g} {length_um:4g} {text}  {role}")
    print(f"  mirror unit at tt: VSG {vsg_unit:.3f} V, gm/gds {mirror['gm_gds']:.0f}")

    # CORNERS
    print("\nPredicted with the drawn resistors")
    print(f"{'corner':8s} {'I_ref nA':>8s} {'ratio':>6s} {'IBN_CMP':>8s} {'IBN_TMR':>8s} {'IBP_TMR':>8s} "
          f"{'OKA V':>6s} {'tau us':>7s} {'OKN us':>7s} {'VDD min':>8s} {'block nA':>9s}")
    reference = None
    for corner, (_, temp, supply) in CORNERS.items():
        nfet = Table("nfet", corner)
        pfet = Table("pfet", corner)
        r_corner = RES_UNITS * resistance(RES_WIDTH, RES_DRAWN, corner, temp)
        current = branch_current(nfet, r_corner)
        if reference is None:
            reference = current
        ratio = current / reference
        unit = current / 2
        flag_corner = FLAG_RES_UNITS * resistance(RES_WIDTH, flag_length, corner, temp)
        level = COPY_UNITS * unit * flag_corner
        tau, _ = flag_time_constant(flag_length, FLAG_RES_UNITS, corner, temp)
        vsg = pfet.vgs_for(unit, MIRROR_WIDTH, MIRROR_LENGTH, 0.5)
        # the reference needs the PMOS diode, the drop on R and about 4 UT on the pair and the cascode
        least = vsg + current * r_corner + 8 * thermal_voltage(temp)
        low_resistor = LOW_FLAG_UNITS * resistance(RES_WIDTH, LOW_FLAG_DRAWN, corner, temp)
        low_tau, _ = flag_time_constant(LOW_FLAG_DRAWN, LOW_FLAG_UNITS, corner, temp, LOW_FLAG_MIM)
        block = (2 * current + sum(OUTPUT_UNITS.values()) * unit + COPY_UNITS * unit
                 + supply / low_resistor)
        outputs = [OUTPUT_UNITS["IBN_CMP"] * unit, OUTPUT_UNITS["IBN_TMR"] * unit,
                   CHARGE_STRINGS / CHARGE_SERIES * unit]
        print(f"{corner:8s} {current * 1e9:8.1f} {ratio:6.2f} {outputs[0] * 1e9:8.1f} {outputs[1] * 1e9:8.1f} "
              f"{outputs[2] * 1e9:8.1f} {level:6.2f} {tau * 1e6:7.1f} {low_tau * 1e6:7.1f} {least:8.2f} "
              f"{block * 1e9:9.0f}")
        if low_tau > LOW_FLAG_TAU:
            failures.append(f"{corner}: OKN time constant {low_tau * 1e6:.1f} us")
        if not CORNER_RANGE[0] <= ratio <= CORNER_RANGE[1]:
            failures.append(f"{corner}: current {ratio:.2f} x tt, outside {CORNER_RANGE}")
        if level < FLAG_THRESHOLD[corner] + FLAG_MARGIN:
            failures.append(f"{corner}: OKA {level:.2f} V too close to the inverter threshold")
        if level > LOW_SUPPLY - 0.2:
            failures.append(f"{corner}: OKA {level:.2f} V leaves the copy no headroom at {LOW_SUPPLY} V")
        if least > LOW_SUPPLY - 0.05:
            failures.append(f"{corner}: reference needs {least:.2f} V")
        if corner == "tt" and block > BLOCK_BUDGET:
            failures.append(f"block current {block * 1e9:.0f} nA over the budget")

    print("\nThe flag's headroom gate (XFG to XFJ), the inverters and the start-up kick are set in ngspice,"
          " because they work at W = 0.42 um or in triode, where the tables do not apply.")
    for failure in failures:
        print(f"GOAL FAILED: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
