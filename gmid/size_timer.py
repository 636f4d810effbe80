#!/usr/bin/env python3
"""Timer sizing: release delay over corners and supply ends, its mismatch, and the discharge."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gmid import kit  # noqa: E402
from gmid.lookup import Table  # noqa: E402
from gmid.size_bias import K, PAIR_LENGTH, PAIR_WIDTH, RES_DRAWN, RES_UNITS, RES_WIDTH, branch_current  # noqa: E402
from gmid.size_divider import resistance  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TIMER = ROOT / "spice" / "wadrail_timer.spice"
BIAS = ROOT / "spice" / "wadrail_bias.spice"
WORK = ROOT / "build" / "gmid" / "runs" / "timer"

# GOALS
DELAY_MIN, DELAY_MAX = 50e-6, 200e-6
SPREAD_MAX = 2.6  # ss_cold at 1.98 V against ff_hot at 1.7 V
SIGMA_MAX = 0.04  # current mismatch from the reference to C_T
SUPPLIES = (1.7, 1.98)
SLOWEST, FASTEST = ("ss_cold", 1.98), ("ff_hot", 1.7)
TRIP_SUPPLY = 1.5  # 100 mV below the falling trip
TRIP_DISCHARGE_MAX = 12e-6  # leaves 8 us of the 20 us trip delay to the comparator
DIP_SUPPLY, DIP_RETURN, DIP_WIDTH, DIP_MARGIN_MIN = 1.45, 1.8, 1e-6, 2.0
IDLE_MAX = 30e-9
HOLD_FROM, HOLD_TO = 1.98, 1.62  # a 100 ns fall across the supplied domain, released, GOOD high
HOLD_SETTLE, HOLD_WATCH = 0.2e-6, 20e-6
HOLD_ABOVE_MAX = 0.02  # C_T above VDD, from HOLD_SETTLE after the fall

# MONTE CARLO
PAIRS = 30  # kit mismatch: pairs of equal devices in one run
MIRRORS = 30  # mirror from the reference to C_T, copies in one run
SAMPLES = 10  # timer and bias, as the sign-off samples them
SEED = 1
JOBS = 2

# BENCH TIMES
GOOD_AT = 100e-6  # after the bias and BIAS_OK have settled
FALL_AT = GOOD_AT + 260e-6
MAX_STEP = 0.5e-6  # longer steps let the Schmitt trigger switch early


# NETLIST FACTS

def netlist_value(text, device, name):
    match = re.search(rf"^{device}\s.*?\b{name}=([0-9.]+)", text, re.M | re.I)
    if not match:
        raise ValueError(f"{device} {name} not found")
    return float(match.group(1))


def units(text, pattern):
    """Width and length of the devices whose names match, all of one size."""
    found = re.findall(rf"^({pattern})\s.*?\bW=([0-9.]+) L=([0-9.]+)", text, re.M)
    if not found or len({size[1:] for size in found}) != 1:
        raise ValueError(f"{pattern}: no devices or mixed sizes")
    return len(found), float(found[0][1]), float(found[0][2])


def design():
    timer, bias = TIMER.read_text(), BIAS.read_text()
    copies, width, length = units(bias, r"XC\d[A-Z]")
    strings = len(re.findall(r"^XC\d[A-Z]\s+IBP_TMR\s", bias, re.M))
    diodes, diode_w, diode_l = units(bias, r"XM3[A-Z]")
    feeds = units(bias, r"XO2[A-Z]")[0]
    if (diode_w, diode_l) != (width, length):
        raise ValueError("the charge copy and XM3 must use one unit")
    # the copy carries strings/series units of the diode's current per unit
    return {"unit": (width, length), "diodes": diodes, "copies": copies, "strings": strings,
            "series": copies // strings, "ratio": strings / (copies // strings) / diodes,
            "mim": netlist_value(timer, "XCT", "w"),
            "mos": (netlist_value(timer, "XCM", "W"), netlist_value(timer, "XCM", "L")),
            "discharge": len(re.findall(r"^XMD\d+\s", timer, re.M)) * feeds / diodes}


# NGSPICE

def simulate(name, body, control, corner, mismatch=False, seed=SEED):
    deck = "\n".join([f"timer {name}", kit.corner_header(corner, mismatch, seed), body, ".control",
                      "set num_threads=1", *control, ".endc", ".end", ""])
    return kit.printed(kit.run_ngspice(deck, WORK / name))


def mos(name, drain, gate, source, device, width, length):
    bulk = "0" if device == "nfet" else "VDD"
    area, perimeter = kit.junctions(width)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{device}_01v8 W={width:g} L={length:g} "
            f"nf=1 ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def parallel(jobs):
    with ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(lambda job: job[0](*job[1:]), jobs))


# KIT MISMATCH

def pelgrom(device, width, length):
    """Threshold sigma of one device from equal pairs, and the coefficient that scales it by area."""
    lines = ["VDD VDD 0 1.8"]
    names = []
    for pair in range(PAIRS):
        for side in "ab":
            node = f"D{pair}{side}"
            names.append(node.lower())
            # each device is a diode fed with 1 uA, so its gate voltage carries its own threshold draw
            if device == "nfet":
                lines += [f"I{pair}{side} VDD {node} 1u", mos(f"X{pair}{side}", node, node, "0", device, width, length)]
            else:
                lines += [f"I{pair}{side} {node} 0 1u",
                          mos(f"X{pair}{side}", node, node, "VDD", device, width, length)]
    control = ["op"] + [f"print v({node})" for node in names]
    values = simulate(f"pelgrom_{device}", "\n".join(lines), control, "tt", mismatch=True)
    gates = np.array([values[f"v({node})"] for node in names]).reshape(PAIRS, 2)
    sigma = float(np.std(gates[:, 0] - gates[:, 1], ddof=1)) / math.sqrt(2)
    return sigma, sigma * math.sqrt(width * length)


# REFERENCE CURRENT AND MIRROR

@lru_cache(maxsize=None)
def reference(corner):
    """Reference branch current from the tables, as the bias sizing solves it."""
    _, temp, _ = kit.CORNERS[corner]
    return branch_current(Table("nfet", corner), RES_UNITS * resistance(RES_WIDTH, RES_DRAWN, corner, temp))


def unit_gm_id(corner, current, width, length):
    table = Table("pfet", corner)
    vsg = table.vgs_for(current, width, length, 0.8)
    return table.point(length, vsg, 0.8)["gm_id"]


def nfet_gm_id(corner, current, width, length):
    table = Table("nfet", corner)
    vgs = table.vgs_for(current, width, length, 0.5)
    return table.point(length, vgs, 0.5)["gm_id"]


def mirror_prediction(corner, facts, coefficient):
    """Charge current mismatch: the path from the reference to C_T, then with the reference's own devices."""
    width, length = facts["unit"]
    current = reference(corner)
    gm_id = unit_gm_id(corner, current / facts["diodes"], width, length)
    diode = coefficient["pfet"] / math.sqrt(facts["diodes"] * width * length)
    copy = coefficient["pfet"] / math.sqrt(facts["copies"] * width * length)
    path = gm_id * math.hypot(diode, copy)
    # beta multiplier: XM3's error also moves the loop by 1/ln K, and XM4's and the pair's act only
    # through the loop; XM4 has XM3's size
    pair_gm_id = nfet_gm_id(corner, current, PAIR_WIDTH, PAIR_LENGTH)
    swing = math.log(K) / pair_gm_id  # n UT ln K
    unit_area = PAIR_WIDTH * PAIR_LENGTH
    pair = math.hypot(coefficient["nfet"] / math.sqrt(unit_area), coefficient["nfet"] / math.sqrt(K * unit_area))
    total = math.sqrt((gm_id * diode * (1 + 1 / math.log(K))) ** 2 + (gm_id * copy) ** 2
                      + (gm_id * diode / math.log(K)) ** 2 + (pair / swing) ** 2)
    return {"current": current, "gm_id": gm_id, "diode": gm_id * diode, "copy": gm_id * copy,
            "path": path, "total": total}


def mirror_simulation(corner, facts, current):
    """Copies of the mirror from an ideal reference current into C_T's voltage, each with its own draws."""
    width, length = facts["unit"]
    supply = kit.CORNERS[corner][2]
    lines = [f"VDD VDD 0 {supply}"]
    for index in range(MIRRORS):
        gate = f"G{index}"
        lines.append(f"I{index} {gate} 0 {current:g}")
        lines += [mos(f"XD{index}_{unit}", gate, gate, "VDD", "pfet", width, length)
                  for unit in range(facts["diodes"])]
        for string in range(facts["strings"]):
            nodes = [f"O{index}"] + [f"N{index}_{string}_{unit}" for unit in range(1, facts["series"])] + ["VDD"]
            lines += [mos(f"XC{index}_{string}_{unit}", nodes[unit], gate, nodes[unit + 1], "pfet", width, length)
                      for unit in range(facts["series"])]
        lines.append(f"V{index} O{index} 0 0.5")
    control = ["op"] + [f"print i(v{index})" for index in range(MIRRORS)]
    values = simulate(f"mirror_{corner}", "\n".join(lines), control, corner, mismatch=True)
    copies = np.abs([values[f"i(v{index})"] for index in range(MIRRORS)])
    return float(np.mean(copies)), float(np.std(copies, ddof=1) / np.mean(copies))


# SCHMITT TRIGGER

def schmitt_section():
    lines = TIMER.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.strip() == "* SCHMITT TRIGGER")
    body = []
    for line in lines[start + 1:]:
        if re.match(r"\*\s+[A-Z][A-Z ]+$", line.strip()):
            break
        if line.startswith("X"):
            body.append(line.split("$")[0].rstrip())
    if not body:
        raise ValueError("no Schmitt devices found in the timer netlist")
    return body


def schmitt(corner, supply, body):
    """Thresholds and the input's gate charge, from a slow triangle on the input."""
    ramp = 100e-6
    name = f"schmitt_{corner}_{supply:g}"
    deck = "\n".join([".subckt schmitt IBP_TMR SO VDD VSS", *body, ".ends schmitt",
                      f"VDD VDD 0 {supply}", f"VIN IN 0 PWL(0 0 {ramp:g} {supply} {2 * ramp:g} 0)",
                      "X1 IN SO VDD 0 schmitt"])
    simulate(name, deck, ["option reltol=1e-4", f"tran 20n {2 * ramp:g} 0 50n",
                          "wrdata schmitt.dat v(in) v(so) i(vin)"], corner)
    data = np.loadtxt(WORK / name / "schmitt.dat")
    time, vin, out, iin = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    rising = time <= ramp
    flip_up = int(np.argmax(out[rising] < supply / 2))
    flip_down = int(np.argmax(out[~rising] > supply / 2))
    if flip_up == 0 or flip_down == 0:
        raise RuntimeError(f"{corner} {supply} V: the Schmitt output never switched")
    charge = np.concatenate([[0.0], np.cumsum(-0.5 * (iin[1:] + iin[:-1]) * np.diff(time))])
    return {"upper": float(vin[rising][flip_up]), "lower": float(vin[~rising][flip_down]),
            "charge": lambda v: float(np.interp(v, vin[rising], charge[rising]))}


# TIMING CAPACITOR

def mos_charge(corner, width, length, voltage):
    """Gate charge of the inversion capacitor from 0 V, from the tables' cgg with the channel at VSS."""
    table = Table("nfet", corner)
    steps = np.linspace(0.0, voltage, 60)
    vds = table.axes["vds"][0]  # the lowest drain bias stands in for the tied drain and source
    cgg = [table.point(length, v, vds)["cgg"] for v in steps]
    return width * float(np.sum(0.5 * (np.array(cgg[1:]) + cgg[:-1]) * np.diff(steps)))


def predicted_delay(corner, facts, threshold):
    upper = threshold["upper"]
    charge = (kit.mim_cap(facts["mim"], corner) * upper + mos_charge(corner, *facts["mos"], upper)
              + threshold["charge"](upper))
    current = reference(corner) * facts["ratio"]
    return charge / current, charge, current


# TIMER AND BIAS IN NGSPICE

def bench(corner, supply, good_at=GOOD_AT, fall_at=FALL_AT, fall_to=None, good_falls=True):
    fall_to = supply if fall_to is None else fall_to
    good_end = 0 if good_falls else fall_to
    return "\n".join([
        f".include {BIAS}", f".include {TIMER}",
        f"VSUP VDD 0 PWL(0 0 10u {supply} {fall_at:g} {supply} {fall_at + 0.1e-6:g} {fall_to})",
        "XB VDD 0 ICMP IBN IBP OK LOOP LOOP wadrail_bias",
        "XL ICMP ICMP 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"VG GOOD 0 PWL(0 0 {good_at:g} 0 {good_at + 0.1e-6:g} {supply} {fall_at:g} {supply} "
        f"{fall_at + 0.1e-6:g} {good_end})",
        "XT GOOD OK IBN IBP DLY VDD 0 wadrail_timer",
        "CW1 IBN 0 10f", "CW2 IBP 0 10f"])


def timer_run(corner, supply, mismatch=False, seed=SEED):
    """Release delay after GOOD rises, and the discharge after it falls, at a steady supply."""
    name = f"delay_{corner}_{supply:g}" + (f"_seed{seed}" if mismatch else "")
    control = [f"tran 50n {FALL_AT + 40e-6:g} 0 {MAX_STEP:g}",
               f"meas tran release when v(dly)={supply / 2:g} rise=1 from={GOOD_AT:g}",
               f"meas tran discharge when v(dly)={supply / 2:g} fall=1 from={FALL_AT:g}",
               "let delay = release - " + f"{GOOD_AT:g}", "let empty = discharge - " + f"{FALL_AT:g}",
               "print delay empty"]
    values = simulate(name, bench(corner, supply), control, corner, mismatch, seed)
    if "delay" not in values or "empty" not in values:
        raise RuntimeError(f"{name}: no release within {(FALL_AT - GOOD_AT) * 1e6:.0f} us, or no discharge")
    return values["delay"], values["empty"]


def dip_run(corner, lower):
    """C_T discharge from the dip's supply to the lower threshold of the returned supply."""
    name = f"dip_{corner}"
    control = [f"tran 50n {FALL_AT + 30e-6:g} 0 {MAX_STEP:g}",
               f"meas tran reached when v(ibp)={lower:g} fall=1 from={FALL_AT:g}",
               f"let time_to_lower = reached - {FALL_AT:g}", "print time_to_lower"]
    values = simulate(name, bench(corner, DIP_RETURN, fall_to=DIP_SUPPLY), control, corner)
    if "time_to_lower" not in values:
        raise RuntimeError(f"{name}: C_T never reached the lower threshold")
    return values["time_to_lower"]


def hold_run(corner):
    """C_T and the bias block's mirror gate through a fall inside the domain with GOOD high."""
    name = f"hold_{corner}"
    end = FALL_AT + HOLD_WATCH
    control = [f"tran 50n {end:g} 0 0.1u",
               "let above = v(ibp) - v(vdd)", "let vsg = v(vdd) - v(loop)",
               f"meas tran above_max max above from={FALL_AT + 0.1e-6 + HOLD_SETTLE:g} to={end:g}",
               f"meas tran vsg_before find vsg at={FALL_AT:g}",
               f"meas tran vsg_least min vsg from={FALL_AT:g} to={end:g}",
               f"meas tran dly_least min v(dly) from={FALL_AT:g} to={end:g}",
               "let lag = vsg_before - vsg_least", "print above_max lag dly_least"]
    body = bench(corner, HOLD_FROM, fall_to=HOLD_TO, good_falls=False)
    values = simulate(name, body, control, corner)
    if not {"above_max", "lag", "dly_least"} <= set(values):
        raise RuntimeError(f"{name}: the hold was not measured")
    return values


def idle_current():
    """Supply current of the released timer alone, and the bias block's current into it."""
    body = "\n".join([f".include {BIAS}", f".include {TIMER}", "VSUP VDD 0 1.8", "VT VDD VDDT 0",
                      "XB VDD 0 ICMP IBN IBP OK LOOP LOOP wadrail_bias",
                      "XL ICMP ICMP 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                      "VN IBN IBNT 0", "VG GOOD 0 PWL(0 0 10u 1.8)",
                      "XT GOOD OK IBNT IBP DLY VDDT 0 wadrail_timer"])
    control = ["tran 50n 400u 0 1u", "let own = i(vt)[length(time)-1]", "let fed = i(vn)[length(time)-1]",
               "let dly = v(dly)[length(time)-1]", "print own fed dly"]
    values = simulate("idle", body, control, "tt")
    return values["own"], values["fed"], values["dly"]


# REPORT

def main():
    WORK.mkdir(parents=True, exist_ok=True)
    failures = []
    facts = design()
    width, length = facts["unit"]
    print(f"Charge path: {facts['diodes']} diode units (XM3) and {facts['strings']} x {facts['series']} "
          f"copy units (XC) of W={width:g} L={length:g}, copy ratio {facts['ratio']:g}; "
          f"MIM {facts['mim']:g} um square, MOS capacitor W={facts['mos'][0]:g} L={facts['mos'][1]:g}")

    # KIT MISMATCH
    coefficient = {}
    print(f"\nKit mismatch from {PAIRS} pairs of W={width:g} L={length:g} at tt, seed {SEED}")
    devices = ("nfet", "pfet")
    for device, (sigma, value) in zip(devices, parallel([(pelgrom, d, width, length) for d in devices])):
        coefficient[device] = value
        print(f"  {device}: sigma(Vt) {sigma * 1e3:.2f} mV, A_VT {value * 1e3:.2f} mV um")

    # MIRROR MISMATCH
    print("\nCharge current mismatch, sigma(dI/I) = gm/ID sigma(Vt) per device")
    print(f"{'corner':8s} {'I_ref nA':>8s} {'gm/ID':>6s} {'diode':>6s} {'copy':>6s} {'path':>6s} "
          f"{'sim':>6s} {'with ref':>8s}")
    predictions = {}
    simulations = parallel([(mirror_simulation, corner, facts, reference(corner)) for corner in kit.CORNERS])
    for corner, (_, simulated) in zip(kit.CORNERS, simulations):
        prediction = mirror_prediction(corner, facts, coefficient)
        predictions[corner] = prediction
        print(f"{corner:8s} {prediction['current'] * 1e9:8.1f} {prediction['gm_id']:6.1f} "
              f"{prediction['diode'] * 100:5.2f}% {prediction['copy'] * 100:5.2f}% {prediction['path'] * 100:5.2f}% "
              f"{simulated * 100:5.2f}% {prediction['total'] * 100:7.2f}%")
        if prediction["path"] > SIGMA_MAX:
            failures.append(f"{corner}: path mismatch {prediction['path'] * 100:.1f}%")
    print("  path: diode and copy, against an ideal reference current (sim: "
          f"{MIRRORS} copies of the mirror); with ref: adds the beta multiplier's own devices")

    # THRESHOLDS
    body = schmitt_section()
    points = [(corner, supply) for corner in kit.CORNERS for supply in SUPPLIES]
    points += [("ss_cold", TRIP_SUPPLY), ("ff_hot", DIP_RETURN)]
    thresholds = dict(zip(points, parallel([(schmitt, c, s, body) for c, s in points])))

    # DELAY OVER CORNERS
    print("\nRelease delay: predicted from the tables, kit capacitors and ngspice thresholds, against the timer"
          " and bias in ngspice")
    print(f"{'corner':8s} {'VDD':>5s} {'VT+':>6s} {'VT-':>6s} {'Q pC':>6s} {'I_chg':>6s} {'pred us':>8s} "
          f"{'sim us':>7s} {'to VT- us':>9s}")
    runs = dict(zip(points[:6], parallel([(timer_run, c, s) for c, s in points[:6]])))
    predicted, simulated = {}, {}
    for corner, supply in points[:6]:
        threshold = thresholds[corner, supply]
        delay, charge, current = predicted_delay(corner, facts, threshold)
        predicted[corner, supply] = delay
        simulated[corner, supply], empty = runs[corner, supply]
        print(f"{corner:8s} {supply:5.2f} {threshold['upper']:6.3f} {threshold['lower']:6.3f} "
              f"{charge * 1e12:6.3f} {current * 1e9:6.2f} {delay * 1e6:8.1f} {simulated[corner, supply] * 1e6:7.1f} "
              f"{empty * 1e6:9.2f}")
    spread = predicted[SLOWEST] / predicted[FASTEST]
    spread_sim = simulated[SLOWEST] / simulated[FASTEST]
    print(f"Spread {SLOWEST[0]} {SLOWEST[1]} V to {FASTEST[0]} {FASTEST[1]} V: predicted {spread:.2f}, "
          f"simulated {spread_sim:.2f} (at most {SPREAD_MAX})")
    if max(spread, spread_sim) > SPREAD_MAX:
        failures.append("corner spread")

    # DELAY MISMATCH
    print(f"\nRelease delay over {SAMPLES} mismatch samples at the ends of the range (seeds 1 to {SAMPLES})")
    print(f"{'corner':8s} {'VDD':>5s} {'mean us':>8s} {'min us':>7s} {'max us':>7s} {'sigma':>6s} "
          f"{'predicted':>9s} {'3 sigma range us':>17s}")
    ends = [SLOWEST, ("tt", 1.8), FASTEST]
    jobs = [(timer_run, corner, supply, True, seed) for corner, supply in ends for seed in range(1, SAMPLES + 1)]
    results = parallel(jobs)
    for index, (corner, supply) in enumerate(ends):
        delays = np.array([delay for delay, _ in results[index * SAMPLES:(index + 1) * SAMPLES]])
        sigma = float(np.std(delays, ddof=1) / np.mean(delays))
        expected = predictions[corner]["total"]
        low, high = np.mean(delays) * (1 - 3 * expected), np.mean(delays) * (1 + 3 * expected)
        print(f"{corner:8s} {supply:5.2f} {np.mean(delays) * 1e6:8.1f} {delays.min() * 1e6:7.1f} "
              f"{delays.max() * 1e6:7.1f} {sigma * 100:5.2f}% {expected * 100:8.2f}% "
              f"{low * 1e6:8.1f} to {high * 1e6:5.1f}")
        if low < DELAY_MIN or high > DELAY_MAX:
            failures.append(f"{corner} {supply} V: three sigma outside 50 to 200 us")

    # DISCHARGE
    print("\nDischarge: trip from 1.5 V at ss_cold, and C_T from the 1.45 V dip to VT- of 1.8 V at ff_hot")
    _, trip = timer_run("ss_cold", TRIP_SUPPLY)
    lower = thresholds["ff_hot", DIP_RETURN]["lower"]
    dip = dip_run("ff_hot", lower)
    threshold = thresholds["ss_cold", TRIP_SUPPLY]
    current = reference("ss_cold") * (facts["discharge"] - facts["ratio"])
    cap = kit.mim_cap(facts["mim"], "ss_cold")
    trip_charge = (cap * (TRIP_SUPPLY - threshold["lower"]) + mos_charge("ss_cold", *facts["mos"], TRIP_SUPPLY)
                   - mos_charge("ss_cold", *facts["mos"], threshold["lower"]))
    dip_current = reference("ff_hot") * (facts["discharge"] - facts["ratio"])
    dip_charge = (kit.mim_cap(facts["mim"], "ff_hot") * (DIP_SUPPLY - lower)
                  + mos_charge("ff_hot", *facts["mos"], DIP_SUPPLY) - mos_charge("ff_hot", *facts["mos"], lower))
    print(f"  trip at ss_cold: predicted {trip_charge / current * 1e6:.1f} us, simulated {trip * 1e6:.1f} us "
          f"(at most {TRIP_DISCHARGE_MAX * 1e6:.0f})")
    print(f"  dip at ff_hot: predicted {dip_charge / dip_current * 1e6:.1f} us, simulated {dip * 1e6:.1f} us, "
          f"margin {dip / DIP_WIDTH:.1f} on a {DIP_WIDTH * 1e6:.0f} us dip (at least {DIP_MARGIN_MIN})")
    if trip > TRIP_DISCHARGE_MAX:
        failures.append("trip discharge")
    if dip / DIP_WIDTH < DIP_MARGIN_MIN:
        failures.append("dip margin")

    # HOLD
    print(f"\nHold: C_T and the mirror gate through a fall from {HOLD_FROM} V to {HOLD_TO} V in 100 ns, GOOD high")
    print(f"{'corner':8s} {'C_T above VDD mV':>17s} {'VSG lag mV':>11s} {'DLY least V':>12s}")
    for corner, values in zip(kit.CORNERS, parallel([(hold_run, corner) for corner in kit.CORNERS])):
        print(f"{corner:8s} {values['above_max'] * 1e3:17.1f} {values['lag'] * 1e3:11.1f} {values['dly_least']:12.3f}")
        if values["above_max"] > HOLD_ABOVE_MAX or values["dly_least"] < 0.9 * HOLD_TO:
            failures.append(f"{corner}: hold")
    print(f"  C_T above VDD: largest from {HOLD_SETTLE * 1e6:g} us after the fall (at most {HOLD_ABOVE_MAX * 1e3:g});"
          " VSG lag: the mirror unit's VSG before the fall less its least after it")

    # IDLE
    own, fed, dly = idle_current()
    print(f"\nIdle at tt, released: timer {own * 1e9:.2f} nA, IBN_TMR {fed * 1e9:.1f} nA, "
          f"{(own + fed) * 1e9:.1f} nA in all (about {IDLE_MAX * 1e9:.0f}), DLY {dly:.2f} V")
    if own + fed > IDLE_MAX or dly < 0.9 * 1.8:
        failures.append("idle")

    if failures:
        print("\nGoals missed: " + "; ".join(failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
