#!/usr/bin/env python3
"""Bias sizing from the gm/ID tables: beta multiplier, mirrors and the BIAS_OK node."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gmid import kit  # noqa: E402
from gmid.kit import CORNERS, mim_cap  # noqa: E402
from gmid.lookup import Table  # noqa: E402
from gmid.size_divider import effective_width, resistance  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333e-5
ROOT = Path(__file__).resolve().parent.parent
BIAS = ROOT / "spice" / "wadrail_bias.spice"
TIMER = ROOT / "spice" / "wadrail_timer.spice"
WORK = ROOT / "build" / "gmid" / "runs" / "bias"

# BUDGET AND TARGETS
I_REF = 20e-9  # each reference branch at tt
UNIT = 10e-9  # PMOS mirror unit
OUTPUT_UNITS = {"IBN_CMP": 4, "IBN_TMR": 2}
CHARGE_STRINGS, CHARGE_SERIES = 3, 3  # IBP_TMR, the timer's charge copy: one unit's W/L, nine times its area
COPY_UNITS = 6
BLOCK_BUDGET = 420e-9  # about 150 nA, and the OKN pull-up
CORNER_RANGE = (0.7, 1.4)  # output current against tt
LOW_SUPPLY = 1.45
FLAG_LEVEL = 1.15  # OKA at tt
FLAG_THRESHOLD = {"tt": 0.47, "ss_cold": 0.53, "ff_hot": 0.42}  # first inverter, from ngspice at 1.8 V
FLAG_MARGIN = 0.15
TAU_GOAL = (3e-6, 10e-6)
HOLD_WIDTH, HOLD_LENGTH = 8.0, 0.5  # XN5
HOLD_OKN = 0.4  # OKN at which XN5 lets go, below the threshold of XI2M
HOLD_MARGIN = 0.05  # least OKA above the hold level, after the drop and over the samples

# DROP INSIDE THE DOMAIN, BIAS AND TIMER
DROP_FROM, DROP_TO = 1.98, 1.62
DROP_AT, DROP_WATCH = 300e-6, 60e-6
LOW_SETTLE = 80e-6  # at LOW_SUPPLY, after a 10 us fall from DROP_TO
SAMPLES = 10
JOBS = 4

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


def hold_level(corner, temp, supply=DROP_FROM):
    """OKA at which XN5 still sinks the pull-up's current with OKN at HOLD_OKN."""
    pull_up = LOW_FLAG_UNITS * resistance(RES_WIDTH, LOW_FLAG_DRAWN, corner, temp)
    return Table("nfet", corner).vgs_for((supply - HOLD_OKN) / pull_up, HOLD_WIDTH, HOLD_LENGTH, HOLD_OKN)


def drop_run(corner, seed=None):
    """OKA before and after a 100 ns fall from 1.98 V to 1.62 V, released, and at 1.45 V after a
    slow fall from there. The timer sees GOOD high throughout, so it releases and then holds C_T
    at VDD; the comparator's load is its diode.
    """
    mismatch = seed is not None
    name = f"drop_{corner}" + (f"_seed{seed}" if mismatch else "")
    watched = DROP_AT + DROP_WATCH
    low_at = watched + LOW_SETTLE
    deck = "\n".join([
        f"bias {name}", kit.corner_header(corner, mismatch, seed or 1), f".include {BIAS}",
        f"VSUP SUP 0 PWL(0 0 10u {DROP_FROM} {DROP_AT:g} {DROP_FROM} {DROP_AT + 0.1e-6:g} {DROP_TO} "
        f"{watched:g} {DROP_TO} {watched + 10e-6:g} {LOW_SUPPLY})",
        "RSUP SUP VDD 10", "CDEC VDD 0 1n",
        f".include {TIMER}",
        "XB VDD 0 ICMP IBN IBP OK LOOP LOOP wadrail_bias",
        "XL ICMP ICMP 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "XT VDD OK IBN IBP DLY VDD 0 wadrail_timer",
        "CW OK 0 15f",
        ".control", "set num_threads=1", f"tran 50n {low_at:g} 0 0.1u",
        f"meas tran level find v(xb.oka) at={DROP_AT - 1e-6:g}",
        f"meas tran lowest min v(xb.oka) from={DROP_AT:g} to={watched:g}",
        f"meas tran settled find v(xb.oka) at={watched:g}",
        f"meas tran flag min v(ok) from={DROP_AT:g} to={watched:g}",
        f"meas tran low_supply find v(xb.oka) at={low_at:g}",
        f"meas tran released find v(dly) at={DROP_AT:g}",
        "print level lowest settled flag low_supply released", ".endc", ".end", ""])
    values = kit.printed(kit.run_ngspice(deck, WORK / name))
    missing = [key for key in ("level", "lowest", "settled", "flag", "low_supply", "released") if key not in values]
    if missing:
        raise RuntimeError(f"{name}: {', '.join(missing)} not measured")
    if values["released"] < 0.9 * DROP_FROM:
        raise RuntimeError(f"{name}: the timer has not released before the fall")
    return values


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
        ("XF1A-F", "pfet", MIRROR_WIDTH, MIRROR_LENGTH, mirror["gm_id"], "flag copy, six units"),
        ("XN5", "nfet", HOLD_WIDTH, HOLD_LENGTH, None, "switch on OKA, pulls OKN against 8 MOhm"),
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
        if least > LOW_SUPPLY - 0.05:
            failures.append(f"{corner}: reference needs {least:.2f} V")
        if corner == "tt" and block > BLOCK_BUDGET:
            failures.append(f"block current {block * 1e9:.0f} nA over the budget")

    # FLAG THROUGH A FAST DROP
    # The samples carry the kit's mismatch of every device, so the copy path from XM3 to XF1 and
    # XN5's own threshold are counted.
    WORK.mkdir(parents=True, exist_ok=True)
    print(f"\nBIAS_OK through a fall from {DROP_FROM} V to {DROP_TO} V in 100 ns, bias and timer in ngspice, "
          f"nominal and {SAMPLES} mismatch samples (seeds 1 to {SAMPLES})")
    print(f"{'corner':8s} {'hold V':>6s} {'OKA V':>6s} {'lowest':>6s} {'1.62 V':>6s} {'samples':>14s} "
          f"{'3 sigma':>7s} {'margin':>6s} {'BIAS_OK':>7s}")
    seeds = [None] + list(range(1, SAMPLES + 1))
    jobs = [(corner, seed) for corner in CORNERS for seed in seeds]
    with ThreadPoolExecutor(JOBS) as pool:
        runs = dict(zip(jobs, pool.map(lambda job: drop_run(*job), jobs)))
    for corner, (_, temp, _) in CORNERS.items():
        hold = hold_level(corner, temp)
        nominal = runs[corner, None]
        lowest = [runs[corner, seed]["lowest"] for seed in seeds[1:]]
        flag = min(runs[corner, seed]["flag"] for seed in seeds)
        three_sigma = float(np.mean(lowest) - 3 * np.std(lowest, ddof=1))
        margin = min(lowest + [nominal["lowest"], three_sigma]) - hold
        print(f"{corner:8s} {hold:6.3f} {nominal['level']:6.3f} {nominal['lowest']:6.3f} "
              f"{nominal['settled']:6.3f} {min(lowest):6.3f} to {max(lowest):5.3f} {three_sigma:6.3f} "
              f"{margin:6.3f} {flag:7.3f}")
        if margin < HOLD_MARGIN:
            failures.append(f"{corner}: OKA {margin * 1e3:.0f} mV above the hold level after the drop")
        if flag < 0.9 * DROP_TO:
            failures.append(f"{corner}: BIAS_OK falls to {flag:.2f} V in the drop")
        # the copy runs out of headroom at LOW_SUPPLY, which clips OKA
        low = min(runs[corner, seed]["low_supply"] for seed in seeds)
        low_hold = hold_level(corner, temp, LOW_SUPPLY)
        print(f"{'':8s} at {LOW_SUPPLY} V: hold {low_hold:.3f} V, OKA {low:.3f} V at least")
        if low - low_hold < HOLD_MARGIN:
            failures.append(f"{corner}: OKA {low:.2f} V at {LOW_SUPPLY} V, too close to the hold level")
    print("  hold: OKA at which XN5 sinks the pull-up's current with OKN at "
          f"{HOLD_OKN:g} V (tables, W={HOLD_WIDTH:g} L={HOLD_LENGTH:g}); OKA: at {DROP_FROM} V; lowest: after the fall;"
          " samples: lowest over the samples;"
          " 3 sigma: their mean less three standard deviations; margin: the least of these less hold")

    print("\nThe flag's headroom gate (XFG to XFJ), the inverters and the start-up kick are set in ngspice,"
          " because they work at W = 0.42 um or in triode, where the tables do not apply.")
    for failure in failures:
        print(f"GOAL FAILED: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
