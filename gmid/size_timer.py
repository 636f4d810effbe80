#!/usr/bin/env python3
"""Timer sizing from the gm/ID tables, with the Schmitt thresholds and the timing predicted at each corner."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from lookup import Table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "wadrail_timer.spice"
WORK = ROOT / "build" / "gmid" / "runs" / "timer"

# BUDGET
I_IBN = 20e-9  # sourced by the bias block, at tt
I_IBP = 10e-9  # sunk by the bias block, at tt
DISCHARGE_UNITS = 10
CHARGE_UNITS = 1
I_DIS = DISCHARGE_UNITS * I_IBN
I_CHG = CHARGE_UNITS * I_IBP
BIAS_SCALE = {"tt": 1.0, "ss_cold": 0.7, "ff_hot": 1.35}  # reference current against corner
LEAKAGE_ALLOWANCE = 1e-9

# GOALS
DELAY_GOAL = 100e-6
DELAY_MIN, DELAY_MAX = 50e-6, 200e-6
DISCHARGE_MAX = 12e-6  # leaves 8 us of the 20 us trip delay to the comparator
DIP_WIDTH = 1e-6
DIP_SUPPLY = 1.45
DIP_MARGIN_MIN = 2.0
STEP_SUPPLY = 1.5  # 100 mV below the falling trip
CLEAR_MAX = 0.1e-6
RELEASE_SUPPLY = 1.8  # power-up passes the rising trip, so every corner also releases here
TT_RELEASE = ("tt", 1.8)

# MIRROR AND CLEAR CHOICES
# name, type, current at tt, L, W, VDS, role
MIRRORS = [
    ("XMNB", "nfet", I_IBN, 8, 1.0, 0.52, "NMOS diode, W and L fixed by the bias interface"),
    ("XMD1", "nfet", I_IBN, 8, 1.0, 1.0, "discharge unit, ten in parallel"),
    ("XMPB", "pfet", I_IBP, 8, 1.0, 1.0, "PMOS diode, W and L fixed by the bias interface"),
    ("XMC", "pfet", I_IBP, 8, 1.0, 0.5, "charge copy"),
]
CLEAR = ("XCLR", 1.0, 0.5)
C_T_WIDTH = 20.8  # drawn square, above the 100 us size for dip margin at ff_hot

# Pelgrom coefficients of the kit's mismatch model, V·um (sw_mm_vth0 for nfet_01v8 and pfet_01v8)
AVT = {"nfet": 3.356e-3, "pfet": 5.856e-3}


def mirror_table():
    print("Mirror devices at tt from the tables")
    print(f"{'device':6s} {'I nA':>6s} {'W':>4s} {'L':>3s} {'VGS':>6s} {'gm/ID':>6s} {'gm/gds':>7s} "
          f"{'sigma dI/I':>10s}  role")
    sigma = {}
    for name, device, current, length, width, vds, role in MIRRORS:
        table = Table(device, "tt")
        vgs = table.vgs_for(current, width, length, vds)
        point = table.point(length, vgs, vds)
        # a unit copy and its diode, each with its own Vt draw
        spread = point["gm_id"] * math.sqrt(2) * AVT[device] / math.sqrt(width * length)
        sigma[name] = spread
        print(f"{name:6s} {current * 1e9:6.1f} {width:4g} {length:3g} {vgs:6.3f} {point['gm_id']:6.1f} "
              f"{point['gm_gds']:7.0f} {spread * 100:9.1f}%  {role}")
    print(f"I_dis = {DISCHARGE_UNITS} x {I_IBN * 1e9:.0f} nA = {I_DIS * 1e9:.0f} nA, "
          f"I_chg = {CHARGE_UNITS} x {I_IBP * 1e9:.0f} nA = {I_CHG * 1e9:.0f} nA, ratio {I_DIS / I_CHG:.0f}")
    return sigma


def charge_error(corner, supply, upper):
    """Mean output current of the charge copy over the ramp, relative to its diode."""
    table = Table("pfet", corner)
    current = I_IBP * BIAS_SCALE[corner]
    top = table.axes["vds"][-1]
    vsg = table.vgs_for(current, 1.0, 8, 1.0)
    diode = table.point(8, vsg, min(vsg, top))["id"]
    # the switch drops a few mV at 10 nA, so the copy sees nearly VDD - V(C_T)
    drains = np.linspace(supply - upper, min(supply, top), 12)
    return float(np.mean([table.point(8, vsg, vsd)["id"] for vsd in drains]) / diode)


def discharge_error(corner, start, lower):
    """Mean current of the discharge units over the fall, relative to their diode."""
    table = Table("nfet", corner)
    current = I_IBN * BIAS_SCALE[corner]
    vgs = table.vgs_for(current, 1.0, 8, 0.5)
    diode = table.point(8, vgs, vgs)["id"]
    top = table.axes["vds"][-1]
    drains = np.linspace(lower, min(start, top), 12)
    return float(np.mean([table.point(8, vgs, vds)["id"] for vds in drains]) / diode)


def clear_time(corner, supply):
    table = Table("nfet", corner)
    _, width, length = CLEAR
    top = table.axes["vds"][-1]
    drive = min(supply, top)
    current = table.point(length, drive, drive)["id"] * width
    # the drain current falls as C_T empties, so take twice the constant-current time
    return 2 * kit.mim_cap(C_T_WIDTH, corner) * supply / current


def schmitt_section():
    lines = NETLIST.read_text().splitlines()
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


def schmitt_deck(corner, supply, body):
    ramp = 100e-6
    lines = [f"timer schmitt {corner} {supply}", kit.header(corner),
             ".subckt schmitt CT SO VDD VSS", *body, ".ends schmitt",
             f"VDD VDD 0 {supply}", f"VIN CT 0 PWL(0 0 {ramp:g} {supply} {2 * ramp:g} 0)",
             "X1 CT SO VDD 0 schmitt",
             ".control", "set num_threads=1", "option method=gear reltol=1e-4",
             f"tran 20n {2 * ramp:g} 0 50n", "wrdata schmitt.dat v(ct) v(so) i(vin) i(vdd)",
             ".endc", ".end", ""]
    return "\n".join(lines), ramp


def schmitt(corner, supply, body):
    deck, ramp = schmitt_deck(corner, supply, body)
    folder = WORK / f"{corner}_{supply:g}"
    kit.run_ngspice(deck, folder)
    data = np.loadtxt(folder / "schmitt.dat")
    time, vin, out, iin, idd = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    rising = time <= ramp
    if out[rising][0] < supply / 2:
        raise RuntimeError(f"{corner} {supply} V: Schmitt output starts low")
    flip_up = int(np.argmax(out[rising] < supply / 2))
    flip_down = int(np.argmax(out[~rising] > supply / 2))
    if flip_up == 0 or flip_down == 0:
        raise RuntimeError(f"{corner} {supply} V: Schmitt output never switched")
    upper, lower = vin[rising][flip_up], vin[~rising][flip_down]
    # gate charge drawn by the input on the way up, as a function of V(C_T)
    charge = np.concatenate([[0.0], np.cumsum(-0.5 * (iin[1:] + iin[:-1]) * np.diff(time))])
    crowbar = float(np.max(-idd[rising][:max(flip_up - 20, 1)]))
    up_v, up_q = vin[rising], charge[rising]
    down_v, down_q = vin[~rising][::-1], charge[~rising][::-1]
    return {"upper": upper, "lower": lower, "crowbar": crowbar,
            "charge": lambda v: float(np.interp(v, up_v, up_q)),
            "charge_down": lambda v: float(np.interp(v, down_v, down_q))}


def predictions(sigma):
    body = schmitt_section()
    nominal = schmitt(*TT_RELEASE, body)
    density, growth = kit.mim_parameters("tt")
    needed = (I_CHG * DELAY_GOAL - nominal["charge"](nominal["upper"])) / nominal["upper"]
    side = math.sqrt(needed / density) - growth
    print(f"\nC_T for {DELAY_GOAL * 1e6:.0f} us at tt: VT+ {nominal['upper']:.3f} V, gate charge "
          f"{nominal['charge'](nominal['upper']) * 1e15:.0f} fC, MIM {needed * 1e15:.0f} fF, square side {side:.2f} um "
          f"(drawn {C_T_WIDTH} um, {kit.mim_cap(C_T_WIDTH, 'tt') * 1e15:.0f} fF)")
    print("\nPredicted timing (Schmitt thresholds and gate charge from ngspice, MIM from the kit's cap corners)")
    print(f"{'corner':8s} {'VDD':>5s} {'C_T fF':>7s} {'VT+':>6s} {'VT-':>6s} {'I_chg':>6s} {'delay us':>9s} "
          f"{'3 sigma':>8s} {'crowbar nA':>10s}")
    failures = []
    thresholds = {}
    for corner in kit.CORNERS:
        supplies = sorted({kit.CORNERS[corner][2], RELEASE_SUPPLY, STEP_SUPPLY, DIP_SUPPLY})
        for supply in supplies:
            thresholds[corner, supply] = schmitt(corner, supply, body)
        for supply in sorted({kit.CORNERS[corner][2], RELEASE_SUPPLY}):
            point = thresholds[corner, supply]
            cap = kit.mim_cap(C_T_WIDTH, corner)
            current = I_CHG * BIAS_SCALE[corner] * charge_error(corner, supply, point["upper"])
            delay = (cap * point["upper"] + point["charge"](point["upper"])) / current
            spread = 3 * sigma["XMC"] * delay
            flag = ""
            if not (DELAY_MIN <= delay - spread and delay + spread <= DELAY_MAX):
                flag = "  outside 50 to 200 us"
                failures.append(f"release delay {corner} {supply} V")
            print(f"{corner:8s} {supply:5.2f} {cap * 1e15:7.0f} {point['upper']:6.3f} {point['lower']:6.3f} "
                  f"{current * 1e9:6.2f} {delay * 1e6:9.1f} {spread * 1e6:8.1f} {point['crowbar'] * 1e9:10.0f}{flag}")

    print("\nDischarge at constant I_dis, dip margin and clear")
    print(f"{'corner':8s} {'I_dis nA':>8s} {'trip us':>8s} {'step us':>8s} {'dip us':>7s} {'margin':>7s} {'clear ns':>9s}")
    for corner in kit.CORNERS:
        cap = kit.mim_cap(C_T_WIDTH, corner)
        current = I_DIS * BIAS_SCALE[corner]
        supply = kit.CORNERS[corner][2]

        def discharge(start, point):
            lower = point["lower"]
            charge = cap * (start - lower) + point["charge_down"](start) - point["charge_down"](lower)
            return charge / (current * discharge_error(corner, start, lower))

        trip = discharge(supply, thresholds[corner, supply])
        step = discharge(STEP_SUPPLY, thresholds[corner, STEP_SUPPLY])
        # C_T follows the supply down to the dip level, and the lower threshold is highest once it returns
        dip = discharge(DIP_SUPPLY, {**thresholds[corner, DIP_SUPPLY],
                                     "lower": thresholds[corner, RELEASE_SUPPLY]["lower"]})
        margin = dip / DIP_WIDTH
        clear = clear_time(corner, supply)
        notes = []
        if max(trip, step) > DISCHARGE_MAX:
            notes.append("discharge too slow")
            failures.append(f"discharge {corner}")
        if margin < DIP_MARGIN_MIN:
            notes.append("dip margin")
            failures.append(f"dip margin {corner}")
        if clear > CLEAR_MAX:
            notes.append("clear too slow")
            failures.append(f"clear {corner}")
        print(f"{corner:8s} {current * 1e9:8.0f} {trip * 1e6:8.2f} {step * 1e6:8.2f} {dip * 1e6:7.2f} "
              f"{margin:7.1f} {clear * 1e9:9.1f}  {', '.join(notes)}")
    return failures


def idle_current():
    lines = ["timer idle tt", kit.header("tt"), f".include {NETLIST}",
             "VDD VDD 0 1.8", "VP VDD VDDT 0", f"IN VDD IBN {I_IBN:g}", f"IP IBP 0 {I_IBP:g}",
             "VG GOOD 0 1.8", "VO OK 0 1.8",
             "X1 GOOD OK IBN IBP DLY VDDT 0 wadrail_timer",
             ".control", "set num_threads=1", "op", "print i(vp) v(x1.ct) v(dly)", ".endc", ".end", ""]
    log = kit.run_ngspice("\n".join(lines), WORK / "idle")
    values = dict(re.findall(r"^(\S+)\s+=\s+(\S+)", log, re.M))
    if "i(vp)" not in values or "v(dly)" not in values:
        raise RuntimeError("ngspice printed no idle current")
    total = float(values["i(vp)"]) + I_IBN
    released = float(values["v(dly)"]) > 0.9 * 1.8
    print(f"\nIdle at tt, released: {total * 1e9:.2f} nA with the 20 nA into IBN_TMR "
          f"(budget {(I_IBN + I_IBP) * 1e9:.0f} nA of mirrored bias, DLY {'high' if released else 'LOW'})")
    failures = []
    if not released:
        failures.append("DLY low in the released state")
    if total > I_IBN + I_IBP + LEAKAGE_ALLOWANCE:
        failures.append("idle current")
    return failures


if __name__ == "__main__":
    unit_sigma = mirror_table()
    failed = predictions(unit_sigma) + idle_current()
    if failed:
        print("\nGoals missed: " + "; ".join(failed))
    sys.exit(1 if failed else 0)
