import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from model import trip  # noqa: E402

TABLE_TEMPERATURES = (-40, 85, 25)  # start, stop and step of the comparator-alone sweep, C
TRIM_TEMP = 27
NOISE_SWEEP = "dec 10 0.1 1e8"
HOLD = 1e-5  # s, reset before the first step of the trim search
STEP = 0.01  # s, one step of the trim search, long enough to settle as an operating point
MAX_STEP = 0.0025  # s
RESTART = 1e-6  # s; a pause 0.1 us after a change did not always shorten the step
WINDOW_HALF_UV = 125  # the model agrees with the transistors to about 10 uV
WINDOW_STEPS = 4  # 15.6 uV
WIDE = (0, 300000, 12)  # 73 uV
# A failed gmin stepping that ends in true gmin or source stepping still gives a true operating
# point. Once source stepping fails too, ngspice silently falls back on a transient one. KLU
# skips an analysis with a nodeset on a node that has no diagonal entry, and says so only in a
# warning.
FAILURES = re.compile(r"^\s*(error|fatal)|aborted|too many iterations|source stepping failed|"
                      r"transient op|singular matrix|timestep too small|no such vector|"
                      r"not available|cannot create a new element", re.IGNORECASE)

# A pause of a transient reports the error text that a failed Newton attempt left behind, even
# when gmin stepping then found the initial operating point, so that text alone is no failure.
STALE = re.compile(r"doAnalyses: too many iterations without convergence", re.IGNORECASE)

TAPS = [f"v(xdiv.t{code:02d})" for code in range(trip.CODES)]
ANALOG_NETS = {"vref", "refs", "ibn_cmp", "bias_ok", "loop", "ibn_tmr", "ibp_tmr"}
LOOP_STATE = ["good", "cmp", "hs", "xcmp.out", "xcmp.n1", "xcmp.n2", "xcmp.n3", "xcmp.ng"]
BIAS_RUNNING = f".nodeset v(bias_ok)={trip.FORCED_SUPPLY} v(xcmp.bokb)=0\n"
PINS = ["vdd", "test"] + [f"trim{bit}" for bit in reversed(range(trip.BITS))]
BLOCK_VECTORS = ["v(vdd)", "i(vdiv)", "v(xdiv.hys)", "v(tapc)", "v(vref)", "v(cmp)"] + TAPS
HIGHEST_CODE = trip.CODES - 1
RELEASE_STEP = trip.BITS + 1  # the search transient's last step, TEST low at RELEASE
RELEASE = 1.75  # V, above the rising trip of every code


class BenchError(RuntimeError):
    """A simulation failed, or one of its outputs is missing or unreadable."""


# CIRCUITS

def selects():
    return " ".join(f"SEL_N{code}" for code in reversed(range(trip.CODES)))


def supply_and_levels():
    return f"""\
* SUPPLY AND REFERENCE
VSUP VDD 0 dc {trip.FORCED_SUPPLY}
BREF REFS 0 V=min(v(VDD),{{vref}})
RREF REFS VREF 10k noisy=0

* LEVELS
* Each level source holds 0 or 1 and is altered from the control section; its pin or forced
* net is that level times VDD.
VL4 L4 0 dc 1
VL3 L3 0 dc 0
VL2 L2 0 dc 0
VL1 L1 0 dc 0
VL0 L0 0 dc 0
VLTEST LTEST 0 dc 1
BT4 T4S 0 V=v(L4)*v(VDD)
BT3 T3S 0 V=v(L3)*v(VDD)
BT2 T2S 0 V=v(L2)*v(VDD)
BT1 T1S 0 V=v(L1)*v(VDD)
BT0 T0S 0 V=v(L0)*v(VDD)
BTEST TESTS 0 V=v(LTEST)*v(VDD)
RT4 T4S TRIM4 10k
RT3 T3S TRIM3 10k
RT2 T2S TRIM2 10k
RT1 T1S TRIM1 10k
RT0 T0S TRIM0 10k
RTEST TESTS TEST 10k
"""


def block_circuit(header, netlist, solver="sparse"):
    return f"""\
.include {header}
.include {netlist}
.options {solver}

{supply_and_levels()}VLGOOD LGOOD 0 dc 0
VLHS LHS 0 dc 0
BGOOD GOODS 0 V=v(LGOOD)*v(VDD)
BHS HSS 0 V=v(LHS)*v(VDD)

* BLOCKS
* The divider draws its current through VDIV, which is also the input of its noise analysis.
* The four instances stand in the same order as in trip_circuit, so that both netlists
* carry the same mismatch draw.
VDIV VDD VDDDIV dc 0 ac 1
XCMP TAPC VREF IBN_CMP BIAS_OK GOOD CMP VDD 0 wadrail_comparator
XBIAS VDD 0 IBN_CMP IBN_TMR IBP_TMR BIAS_OK LOOP LOOP wadrail_bias
XDEC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST GOODD {selects()} HSD VDD 0 wadrail_trimdec
XDIV {selects()} HS TAP VDDDIV 0 wadrail_divider

* BREAKS
* Each break is a link and a feed from a forcing source, and the control section alters one
* to 1 Ohm and the other to 1e15 Ohm.
RTAPL TAP TAPC 1e15 noisy=0
RTAPF TAPF TAPC 1 noisy=0
RHSL HSD HS 1e15 noisy=0
RHSF HSS HS 1 noisy=0
RGOODL GOOD GOODD 1e15 noisy=0
RGOODF GOODS GOODD 1 noisy=0

* OFFSET SERVO
* Holds CMP at VDD/2 by moving the comparator input, so one operating point gives the
* offset. The 1 F capacitor opens the loop above a fraction of a nHz, and the noise
* analyses see the comparator open at its balance point.
BERR ERR 0 V=0.5*v(VDD)-v(CMP)
RSERVO ERR SERVO 1e12 noisy=0
CSERVO SERVO 0 1
BSUM SUMS 0 V=v(VREF)+v(SERVO)
VIN SUMS TAPF dc 0 ac 1
"""


def trip_circuit(header, netlist):
    return f"""\
.include {header}
.include {netlist}
.options klu

{supply_and_levels()}
* MONITOR CORE
* Wired as in the top level, so GOOD drives the decoder and the hysteresis loop is closed.
* The wire capacitors of the top level are left out. The trim search reads each step of its
* transient after 10 ms, long after the loop has settled.
XCMP TAP VREF IBN_CMP BIAS_OK GOOD CMP VDD 0 wadrail_comparator
XBIAS VDD 0 IBN_CMP IBN_TMR IBP_TMR BIAS_OK LOOP LOOP wadrail_bias
XDEC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST GOOD {selects()} HS VDD 0 wadrail_trimdec
XDIV {selects()} HS TAP VDD 0 wadrail_divider
"""


# CONTROL SECTIONS

def settle_control(temp):
    return f"""\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BALANCE POINT
dc temp {temp} {temp} 1
wrdata nodes.txt all

* COMPARATOR RELEASED
* TAP at code 16 drives the comparator well above its threshold, as in the released monitor.
alter rtapl = 1
alter rtapf = 1e15
alter vsup dc = {RELEASE}
dc temp {temp} {temp} 1
wrdata released_loop.txt vdd {" ".join(LOOP_STATE)}
.endc
"""


def levels(code, test):
    lines = [f"alter vltest dc = {test}"]
    lines += [f"alter vl{bit} dc = {code >> bit & 1}" for bit in reversed(range(trip.BITS))]
    return "\n".join(lines) + "\n"


def step_end(step):
    """End of a step of the trim search in seconds; step 0 is the reset before the first."""
    return HOLD + step * STEP


def restart():
    """After a change of the sources the transient would go on with the step that it last
    took, up to MAX_STEP, and one long implicit step across the change can carry the loop
    straight to its other state. A pause shortly after the change is a breakpoint, so the
    steps start short again."""
    return f"""\
let next = time[length(time) - 1] + {RESTART:.0e}
set next = "$&next"
delete all
stop when time > $next
resume
delete all
"""


def search_control():
    lines = [f"""\
* POWER-UP, TRIM SEARCH AND RELEASE
* One transient carries the monitor's state from the reset at the highest code through the
* five steps and on to the release at the code found. The pins hold the highest code through
* power-up, so GOOD is low at 1.600 V with or without hysteresis. Each step sets its bit and
* drops it again when CMP is low at the end.
option temp={TRIM_TEMP} noinit
{levels(HIGHEST_CODE, 1)}alter vsup dc = {trip.FORCED_SUPPLY}
stop when time > {step_end(0):.6e}
tran 1e-06 {step_end(RELEASE_STEP + 1):.6e} 0 {MAX_STEP:.6e}
let code = 0
"""]
    for step in range(1, trip.BITS + 1):
        bit = trip.BITS - step
        change = levels(1 << bit, 1).splitlines()[1:] if step == 1 else [f"alter vl{bit} dc = 1"]
        lines.append("\n".join(change) + f"""
{restart()}stop when time > {step_end(step):.6e}
resume
let last = length(time) - 1
if v(cmp)[last] < 0.5*v(vdd)[last]
  alter vl{bit} dc = 0
else
  let code = code + {1 << bit}
end
""")
    lines.append(f"""alter vltest dc = 0
alter vsup dc = {RELEASE}
{restart()}stop when time > {step_end(RELEASE_STEP):.6e}
resume
delete all
wrdata search.txt {" ".join(PINS + LOOP_STATE + ["tap"])}
""")
    return "".join(lines)


def bisection_step(temp):
    return f"""\
let middle = floor(($low + $high)/2)
set middle = "$&middle"
alter vsup dc = 1.45+$middle*1e-6
dc temp {temp} {temp} 1
if v(cmp) > 0.5*v(vdd)
  set high = $middle
else
  set low = $middle
end
destroy all
"""


def blocks_control(temp):
    vectors = " ".join(BLOCK_VECTORS)
    start, stop, step = TABLE_TEMPERATURES
    return f"""\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DIVIDER AND COMPARATOR APART
dc temp {start} {stop} {step}
wrdata blocks_temperature.txt {vectors}
dc temp {TRIM_TEMP} {TRIM_TEMP} 1
wrdata blocks_trim.txt {vectors}
dc temp {temp} {temp} 1
wrdata blocks_corner.txt {vectors}
alter vlhs dc = 1
dc temp {temp} {temp} 1
wrdata shorted_corner.txt {vectors}
alter vlhs dc = 0

* NOISE AT THE BALANCE POINT
destroy all
noise v(xcmp.out) vin {NOISE_SWEEP}
setplot noise1
wrdata noise_comparator.txt onoise_spectrum inoise_spectrum
destroy all
noise v(tap) vdiv {NOISE_SWEEP}
setplot noise1
wrdata noise_tap.txt onoise_spectrum
.endc
"""


def fall_control(temp, windows):
    lows = " ".join(str(low) for low, _ in windows)
    highs = " ".join(str(high) for _, high in windows)
    lines = [f"""\
* FALLING TRIP AT THE CORNER TEMPERATURE
* Normal use, TEST low, at the code found. The bisection counts uV above 1.45 V in a window
* around the model's trip at that code, and searches again over 1.45 V to 1.75 V when the
* trip ends on an edge of the window.
compose lows values {lows}
compose highs values {highs}
let low = lows[code]
let high = highs[code]
set low = "$&low"
set high = "$&high"
set window_low = "$&low"
set window_high = "$&high"
"""]
    lines.extend(bisection_step(temp) for _ in range(WINDOW_STEPS))
    wide_low, wide_high, wide_steps = WIDE
    lines.append(f"""\
set wide = 0
if $low eq $window_low
  set wide = 1
end
if $high eq $window_high
  set wide = 1
end
if $wide eq 1
  set low = {wide_low}
  set high = {wide_high}
end
""")
    for _ in range(wide_steps):
        step = bisection_step(temp).replace("\n", "\n  ").rstrip(" ")
        lines.append(f"if $wide eq 1\n  {step}end\n")
    lines.append('echo "window $wide low $low high $high" > fall.txt\n')
    return "".join(lines)


def trip_control(temp, windows):
    return (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n\n"
            + search_control() + "\n" + fall_control(temp, windows) + ".endc\n")


def window_around(trip_v):
    """Bisection window in uV above 1.45 V, centred on the model's trip and moved inside WIDE."""
    centre = round((trip_v - 1.45) * 1e6)
    low = min(max(centre - WINDOW_HALF_UV, WIDE[0]), WIDE[1] - 2 * WINDOW_HALF_UV)
    return low, low + 2 * WINDOW_HALF_UV


def deck(title, circuit, control, nodesets=""):
    return f"{title}\n{circuit}{nodesets}\n{control}.end\n"


# RUNS AND FILES

def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    failed = failures(log.read_text(errors="replace").splitlines())
    if result.returncode or failed:
        shown = "; ".join(failed[:3]) or f"exit status {result.returncode}"
        raise BenchError(f"{log}: {shown}")


def failures(lines):
    return [line for index, line in enumerate(lines) if FAILURES.search(line)
            and not (STALE.search(line) and any("simulation interrupted" in later
                                                for later in lines[index + 1:index + 3]))]


def read_table(path):
    """Columns of a wrdata file by name; an operating point gives one row."""
    try:
        return measure.read_table(path, least=1)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def column(table, name):
    if name not in table:
        raise BenchError(f"column {name} is missing (have {', '.join(sorted(table))})")
    return table[name]


def read_words(path, names):
    """Values after each name on the one line of an echo file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1:
        raise BenchError(f"{path}: expected one line, found {len(lines)}")
    fields = lines[0].split()
    values = {}
    for name, count in names.items():
        if name not in fields:
            raise BenchError(f"{path} lacks {name}")
        start = fields.index(name) + 1
        try:
            values[name] = [int(field) for field in fields[start:start + count]]
        except ValueError:
            raise BenchError(f"{path}: {name} is not followed by {count} integers") from None
        if len(values[name]) != count:
            raise BenchError(f"{path}: {name} is not followed by {count} integers")
    return values


def nodesets(path, keep=lambda name: True):
    """A .nodeset line for every kept node of an operating point."""
    return table_nodesets(read_table(path), keep, path)


def table_nodesets(table, keep=lambda name: True, where="the table"):
    names = [name for name in table
             if "#" not in name and name not in ("temp-sweep", "time") and keep(name)]
    if not names:
        raise BenchError(f"{where} holds no node voltages")
    return "".join(f".nodeset v({name})={table[name][0]:.10e}\n" for name in names)


def analog(name):
    """Analog nodes of the comparator and the bias. Guesses for the decoder and divider nodes
    would name the wrong code for most points of the trim search, which then converge more
    slowly than from no guess. The nets of the hysteresis loop take theirs from the released
    comparator, the state that every point of the falling trip's bisection keeps where it
    exists."""
    return (name.startswith(("xcmp.", "xbias.")) or name in ANALOG_NETS) and name not in LOOP_STATE


def block_guess(name):
    """Every node but the divider's. Its nodes solve in the first iteration anyway, and every
    nodeset costs time at each point of the block deck."""
    return not name.startswith("xdiv.")


def loop_state(name):
    return name in LOOP_STATE


# STATES

def level(table, name):
    fraction = column(table, name)[0] / column(table, "vdd")[0]
    if fraction <= 0.1:
        return 0
    if fraction >= 0.9:
        return 1
    raise BenchError(f"{name} sits at {fraction:.2f} of VDD")


def check_state(table, code, test, good=None, where=""):
    """The state of the loop, after checking the pins it ran with and, if given, GOOD."""
    pins = [level(table, "test")] + [level(table, f"trim{bit}")
                                     for bit in reversed(range(trip.BITS))]
    expected = [test] + [code >> bit & 1 for bit in reversed(range(trip.BITS))]
    if pins != expected:
        raise BenchError(f"{where} ran with TEST and TRIM4 to TRIM0 at {pins}, not {expected}")
    if good is not None and level(table, "good") != good:
        raise BenchError(f"{where} has GOOD {'low' if good else 'high'}")
    return table


def search_rows(path):
    """The reset state, the state at the end of each step of the trim search, and the released
    state that follows."""
    table = read_table(path)
    time = column(table, "time")
    rows = []
    for step in range(RELEASE_STEP + 1):
        after = np.flatnonzero(time > step_end(step))
        if not len(after):
            raise BenchError(f"{path} ends at {time[-1]:.6g} s, before step {step} ends")
        rows.append({name: values[after[0]:after[0] + 1] for name, values in table.items()})
    return rows


# BLOCK RESULTS

def divider_at(table, index=0):
    return trip.divider_from_op(column(table, "v(vdd)")[index], column(table, "i(vdiv)")[index],
                                [column(table, tap)[index] for tap in TAPS],
                                column(table, "v(xdiv.hys)")[index])


def offset_at(table, index=0):
    return column(table, "v(tapc)")[index] - column(table, "v(vref)")[index]


def vref_at(table, index=0):
    return column(table, "v(vref)")[index]


def noise_tables(folder):
    comparator = read_table(folder / "noise_comparator.txt")
    tap = read_table(folder / "noise_tap.txt")
    frequency = column(comparator, "frequency")
    if not np.array_equal(frequency, column(tap, "frequency")):
        raise BenchError("the two noise analyses ran at different frequencies")
    output = column(comparator, "onoise_spectrum")
    comparator_in = column(comparator, "inoise_spectrum")
    if np.any(comparator_in <= 0):
        raise BenchError("the comparator's input noise is not positive")
    return frequency, comparator_in, column(tap, "onoise_spectrum"), output / comparator_in


# FIGURES

def model_figures(folder, temp):
    trim_blocks = read_table(folder / "blocks_trim.txt")
    corner = read_table(folder / "blocks_corner.txt")
    shorted = read_table(folder / "shorted_corner.txt")
    sweep = read_table(folder / "blocks_temperature.txt")

    # search and untrimmed trip at 27 C
    divider_trim = divider_at(trim_blocks)
    vref = vref_at(trim_blocks)
    offset_trim = offset_at(trim_blocks)

    def trip_at_trim(code):
        return trip.falling_trip(vref, offset_trim, trip.tap_ratio(divider_trim, code))

    code, steps = trip.sar_search(trip_at_trim)

    # trips at the corner temperature
    divider = divider_at(corner)
    divider.switch = trip.switch_from_op(divider, column(shorted, "i(vdiv)")[0],
                                         column(shorted, "v(xdiv.hys)")[0])
    offset = offset_at(corner)
    ratio = trip.tap_ratio(divider, code)
    ratio_shorted = trip.tap_ratio(divider, code, shorted=True)
    fall = trip.falling_trip(vref_at(corner), offset, ratio)
    rise = trip.rising_trip(vref_at(corner), offset, ratio_shorted)
    at_tap = column(shorted, TAPS[code])[0] / column(shorted, "v(vdd)")[0]
    if abs(ratio_shorted - at_tap) > 1e-6:
        raise BenchError(f"k with R_h shorted is {ratio_shorted:.7f} from the resistances, "
                         f"{at_tap:.7f} at the tap")

    # noise at the corner temperature
    frequency, comparator_in, tap_noise, gain = noise_tables(folder)
    noise = trip.trip_noise(frequency, comparator_in, tap_noise, gain, ratio)
    check_thermal(frequency, tap_noise, divider, temp)

    write_tables(folder, sweep, code, frequency, comparator_in, tap_noise, gain, ratio)
    fraction = trip.hysteresis_fraction(divider)
    return {
        "code": code,
        "fall_v": fall,
        "rise_v": rise,
        "hyst_mv": (rise - fall) * 1e3,
        "hyst_ideal_mv": trip.hysteresis_ideal(fall, ratio, fraction) * 1e3,
        "untrimmed_v": trip_at_trim(trip.UNTRIMMED_CODE),
        "offset_trim_mv": offset_trim * 1e3,
        "offset_mv": offset * 1e3,
        "noise_uv": noise * 1e6,
        "noise_6sigma_mv": trip.SIGMAS * noise * 1e3,
        "noise_bw_hz": trip.noise_bandwidth(frequency, gain),
    }, steps


def fall_at_code(folder, code):
    """The model's falling trip at the corner temperature for any code, to centre the
    transistors' bisection on the code that their own search found."""
    corner = read_table(folder / "blocks_corner.txt")
    return trip.falling_trip(vref_at(corner), offset_at(corner),
                             trip.tap_ratio(divider_at(corner), code))


def transistor_search(folder):
    """Code that the transistor search found, and its steps as (trial code, CMP high).

    The rows are the states at the end of the reset, of each step and of the release. CMP must
    have settled on a rail at the end of every step, and the monitor must release.
    """
    path = folder / "search.txt"
    reset, *ends, released = search_rows(path)
    check_state(reset, HIGHEST_CODE, 1, good=0, where=f"{path}, reset,")
    code = 0
    steps = []
    for step, row in enumerate(ends, 1):
        trial = code | 1 << (trip.BITS - step)
        high = bool(level(check_state(row, trial, 1, where=f"{path}, step {step},"), "cmp"))
        if high:
            code = trial
        steps.append((trial, high))
    if level(check_state(released, code, 0, good=1, where=f"{path}, release,"), "cmp") != 1:
        raise BenchError(f"{path}, release, has CMP low")
    return code, steps


def transistor_figures(folder):
    code, steps = transistor_search(folder)
    fall = read_words(folder / "fall.txt", {"low": 1, "high": 1})
    low, high = fall["low"][0], fall["high"][0]
    if not 0 < high - low <= 100:
        raise BenchError(f"the falling trip's bisection ended {high - low} uV wide")
    return {"transistor_code": code,
            "transistor_fall_v": 1.45 + (low + high) * 0.5e-6}, steps


def check_thermal(frequency, tap_noise, divider, temp):
    """Thermal noise of the string at TAP, checked at 1 kHz, below the pole of TAP and the
    extracted wiring. The kit's poly resistors carry no flicker noise, so the noise there must
    be that of the source resistance at TAP."""
    index = int(np.argmin(np.abs(frequency - 1e3)))
    expected = trip.thermal_density(trip.thevenin(divider, trip.UNTRIMMED_CODE), temp)
    ratio = tap_noise[index] / expected
    if not 0.8 < ratio < 1.25:
        raise BenchError(f"TAP noise at {frequency[index]:g} Hz is {ratio:.2f} times the string's "
                         f"thermal noise")


def write_tables(folder, sweep, code, frequency, comparator_in, tap_noise, gain, ratio):
    rows = []
    for index, temp in enumerate(column(sweep, "temp-sweep")):
        divider = divider_at(sweep, index)
        offset = offset_at(sweep, index)
        fall = trip.falling_trip(vref_at(sweep, index), offset, trip.tap_ratio(divider, code))
        rows.append(f"{temp:.1f} {offset * 1e3:.5f} {trip.tap_ratio(divider, code):.8f} {fall:.6f}")
    (folder / "model_trip_temperature.txt").write_text(
        "temp_c offset_mv ratio fall_v\n" + "\n".join(rows) + "\n")

    supply = np.sqrt(comparator_in ** 2 + tap_noise ** 2) / ratio
    rows = [f"{f:.6e} {c:.6e} {t:.6e} {g:.6e} {s:.6e}"
            for f, c, t, g, s in zip(frequency, comparator_in, tap_noise, np.abs(gain), supply)]
    (folder / "model_noise_density.txt").write_text(
        "frequency_hz comparator_v_rthz tap_v_rthz gain supply_v_rthz\n" + "\n".join(rows) + "\n")


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"]))


def main():
    folder, header, netlist, temp = environment()

    # A first operating point gives nodesets, without which every later point of this circuit
    # starts gmin stepping and costs several times as long. It starts from BIAS_OK high and
    # the comparator's inverted flag low, as with the bias running: without that guess, once the
    # comparator's clear switch was added, gmin and source stepping failed at ss_cold sample 1
    # and the transient operating point ran past the bench's time limit.
    run(folder, "settle", deck("Wadrail model: balance point and released comparator",
                               block_circuit(header, netlist, "klu"), settle_control(temp),
                               BIAS_RUNNING))
    run(folder, "blocks", deck("Wadrail model: divider and comparator apart",
                               block_circuit(header, netlist), blocks_control(temp),
                               nodesets(folder / "nodes.txt", block_guess)))
    model, steps = model_figures(folder, temp)

    # TRANSISTORS
    # The trim search on a tester starts in reset, and every step starts from the state that
    # the step before it left, which one transient carries. The falling trip is then bisected
    # by operating points, each from the released comparator's loop nets, so that a point below
    # the trip falls to reset.
    loop = read_table(folder / "released_loop.txt")
    if level(loop, "good") != 1 or level(loop, "cmp") != 1:
        raise BenchError("released_loop.txt has the comparator low")
    windows = [window_around(fall_at_code(folder, code)) for code in range(trip.CODES)]
    run(folder, "trip", deck("Wadrail model: trim search from reset, release and falling trip",
                             trip_circuit(header, netlist), trip_control(temp, windows),
                             nodesets(folder / "nodes.txt", analog)
                             + table_nodesets(loop, loop_state)))
    transistors, transistor_steps = transistor_figures(folder)

    figures = {"trip_err_mv": abs(model["fall_v"] - transistors["transistor_fall_v"]) * 1e3}
    figures.update(model)
    figures.update(transistors)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    print("# model search at 27 C, trial code and CMP: "
          + ", ".join(f"{trial} {int(high)}" for trial, high in steps))
    print("# transistor search at 27 C from reset, trial code and CMP: "
          + ", ".join(f"{trial} {int(high)}" for trial, high in transistor_steps))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
