#!/usr/bin/env python3
"""Figures of the Wadrail benches, from the tables and timing files that each deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

ASSERTED = 0.1  # RST_N/VDD at or below this is reset asserted
RELEASED = 0.9  # RST_N/VDD at or above this is reset released
HALF = 0.5  # the release instant is RST_N crossing VDD/2
TRIP_DELAY_MAX = 20e-6
RELEASE_MIN = 50e-6
RELEASE_MAX = 200e-6
RELEASE_VDD_MIN = 1.6
ASSERT_FROM_VDD = 1.0
RISE_RESOLUTION = 20e-6  # V, largest supply step across the trip bench's rising trip


class MeasureError(RuntimeError):
    """A table or timing file is missing or unreadable, or a waveform lacks an expected edge."""


# FILES

def read_table(path, least=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name.

    A waveform needs two rows at least; an operating point has one.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < least + 1:
        raise MeasureError(f"{path} holds fewer than {least} rows")
    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_timing(path):
    """Name and value pairs, one a line, as the decks echo them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected a name and a value")
        if fields[0] in values:
            raise MeasureError(f"{path}:{number}: {fields[0]} is given twice")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    return values


def column(table, name):
    if name not in table:
        raise MeasureError(f"column {name} is missing (have {', '.join(sorted(table))})")
    return table[name]


# WAVEFORM ARITHMETIC

def crossings(x, y, level, direction):
    """Interpolated x at which y crosses level, in table order; direction is 'rise' or 'fall'."""
    x = np.asarray(x, dtype=float)
    offset = np.asarray(y, dtype=float) - level
    if direction == "rise":
        index = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    elif direction == "fall":
        index = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    fraction = -offset[index] / (offset[index + 1] - offset[index])
    return x[index] + fraction * (x[index + 1] - x[index])


def first_crossing(x, y, level, direction, after=-np.inf, what="crossing"):
    found = [value for value in crossings(x, y, level, direction) if value >= after]
    if not found:
        raise MeasureError(f"no {what}: no {direction} through {level:g} after {after:g}")
    return found[0]


def value_at(x, y, point):
    if not x[0] <= point <= x[-1]:
        raise MeasureError(f"{point:g} lies outside the waveform ({x[0]:g} to {x[-1]:g})")
    return float(np.interp(point, x, y))


def window(time, values, start, stop):
    """Samples of values from start to stop, with both ends interpolated."""
    if stop < start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    inside = (time > start) & (time < stop)
    return np.concatenate(([value_at(time, values, start)], values[inside],
                           [value_at(time, values, stop)]))


# BENCHES

def falling_trip(folder, name="fall_v"):
    """Falling trip that the deck found on its ramps."""
    path = Path(folder) / "static.txt"
    timing = read_timing(path)
    if name not in timing:
        raise MeasureError(f"{path} lacks {name}")
    return timing[name]


def rising_trip(folder, resolution=None):
    """Supply at the source at which CMP last rises on the deck's slow climb.

    The ramp bench climbs from 0 V, and CMP can pulse while the bias starts, so an earlier rise is
    not the trip. The source is read rather than VDD, because the monitor's own switching current
    dips VDD behind the bench's 10 ohm just as CMP crosses. With resolution, the time step across
    the crossing may span at most that much supply.
    """
    table = read_table(Path(folder) / "rise.txt")
    time = column(table, "time")
    vdd = column(table, "v(vdd)")
    ratio = np.divide(column(table, "v(cmp)"), vdd, out=np.zeros_like(vdd), where=vdd > 0.1)
    supply = column(table, "v(sup)")
    rises = crossings(time, ratio, HALF, "rise")
    if not len(rises):
        raise MeasureError(f"no rising trip on the ramp: no rise through {HALF:g}")
    if resolution is not None:
        after = int(np.searchsorted(time, rises[-1]))
        span = abs(supply[after] - supply[after - 1])
        if span > resolution:
            raise MeasureError(f"the time step across the rising trip spans {span * 1e6:.1f} uV "
                               f"of supply, more than {resolution * 1e6:g} uV")
    return value_at(time, supply, rises[-1])


def trip_figures(folder):
    """Falling and rising trip after trim, and the untrimmed falling trip."""
    fall = falling_trip(folder)
    return {"fall_v": fall, "hyst_mv": (rising_trip(folder, RISE_RESOLUTION) - fall) * 1e3,
            "untrimmed_v": falling_trip(folder, "untrimmed_v")}


def trim_figures(folder):
    """Range and largest step of the falling trip over the 32 codes that the trim deck bisected."""
    path = Path(folder) / "trips.txt"
    timing = read_timing(path)
    codes = sorted(timing, key=lambda name: int(name) if name.isdigit() else -1)
    if codes != [str(code) for code in range(32)]:
        raise MeasureError(f"{path} must hold codes 0 to 31 exactly once, not {', '.join(codes)}")
    trips = np.array([timing[code] for code in codes])
    return {"range_mv": (trips[-1] - trips[0]) * 1e3,
            "step_mv": float(np.max(np.abs(np.diff(trips)))) * 1e3}


def transient(folder, name="tran.txt"):
    table = read_table(Path(folder) / name)
    time = column(table, "time")
    vdd = column(table, "v(vdd)")
    rst = column(table, "v(rst_n)")
    ratio = np.where(vdd > 0.05, rst / np.maximum(vdd, 0.05), 0.0)
    return table, time, vdd, rst, ratio


def ramp_figures(folder):
    """Reset asserted from 1.0 V to the rising trip, and the release after the rising trip."""
    rise = rising_trip(folder)
    _, time, vdd, rst, ratio = transient(folder)
    start = first_crossing(time, vdd, ASSERT_FROM_VDD, "rise", what="supply at 1.0 V")
    trip = first_crossing(time, vdd, rise, "rise", after=start, what="supply at the rising trip")
    # the deck stops 210 us after the rising trip, so a later release shows as none
    release = first_crossing(time, rst - HALF * vdd, 0.0, "rise", after=start,
                             what=f"release within {(time[-1] - trip) * 1e6:.0f} us of the rising trip")
    # an early release cuts the asserted window short, and shows as release_us below 0
    assert_max = float(np.max(window(time, ratio, start, min(trip, release))))
    return {"assert_max": assert_max, "release_us": (release - trip) * 1e6,
            "release_vdd": value_at(time, vdd, release), "rise_v": rise}


def released_before(time, ratio, instant, what):
    if value_at(time, ratio, instant) < RELEASED:
        raise MeasureError(f"reset is not released before {what} at {instant * 1e6:.1f} us")


def delay_figures(folder):
    """Supply step to 100 mV below the measured falling trip, to reset asserted."""
    timing = read_timing(Path(folder) / "timing.txt")
    _, time, vdd, rst, ratio = transient(folder)
    step = timing["step_t"]
    released_before(time, ratio, step, "the step")
    asserted = first_crossing(time, ratio, ASSERTED, "fall", after=step, what="reset asserted")
    return {"trip_us": (asserted - step) * 1e6}


def dip_figures(folder):
    timing = read_timing(Path(folder) / "timing.txt")
    _, time, vdd, rst, ratio = transient(folder)
    start, stop = timing["dip_t"], timing["end_t"]
    released_before(time, ratio, start, "the dip")
    return {"rst_min": float(np.min(window(time, ratio, start, stop)))}


def idd_figures(folder):
    timing = read_timing(Path(folder) / "timing.txt")
    table, time, vdd, rst, ratio = transient(folder)
    start, stop = timing["average_from"], timing["average_to"]
    released_before(time, ratio, start, "the average")
    current = column(table, "i(vsup)")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("fewer than ten samples in the averaging window")
    integrate = getattr(np, "trapezoid", None) or np.trapz
    average = integrate(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    # the supply source reports the current it sinks, so the monitor's draw is its negative
    return {"ua": -average * 1e6}


class Sequence:
    """Expected reset states through the cycle bench, counted as errors."""

    def __init__(self, time, vdd, rst, ratio, fall, rise):
        self.time, self.vdd, self.rst, self.ratio = time, vdd, rst, ratio
        self.fall, self.rise = fall, rise
        self.errors = []

    def fail(self, text):
        self.errors.append(text)

    def crossing(self, values, level, direction, after, what):
        try:
            return first_crossing(self.time, values, level, direction, after=after, what=what)
        except MeasureError as error:
            self.fail(str(error))
            return None

    def highest(self, start, stop):
        """Highest RST_N/VDD in a window; an event out of order is an error, not a crash."""
        if stop < start:
            self.fail(f"events out of order: window {start * 1e6:.1f} to {stop * 1e6:.1f} us")
            return 0.0
        return float(np.max(window(self.time, self.ratio, start, stop)))

    def lowest(self, start, stop):
        if stop < start:
            self.fail(f"events out of order: window {start * 1e6:.1f} to {stop * 1e6:.1f} us")
            return 1.0
        return float(np.min(window(self.time, self.ratio, start, stop)))

    def power_up(self, start, label):
        """Asserted from 1.0 V to the rising trip, released 50 to 200 us after it, at 1.6 V or more."""
        on = self.crossing(self.vdd, ASSERT_FROM_VDD, "rise", start, f"{label}: supply at 1.0 V")
        if on is None:
            return None
        trip = self.crossing(self.vdd, self.rise, "rise", on, f"{label}: rising trip")
        if trip is None:
            return None
        if self.highest(on, trip) > ASSERTED:
            self.fail(f"{label}: reset not asserted between 1.0 V and the rising trip")
        return self.release(on, trip, label)

    def release(self, asserted, trip, label):
        if self.highest(asserted, trip + RELEASE_MIN) >= HALF:
            self.fail(f"{label}: reset released less than 50 us after the rising trip")
        release = self.crossing(self.rst - HALF * self.vdd, 0.0, "rise", trip + RELEASE_MIN,
                                f"{label}: release")
        if release is None:
            return None
        if release - trip > RELEASE_MAX:
            self.fail(f"{label}: release {(release - trip) * 1e6:.1f} us after the rising trip")
        if value_at(self.time, self.vdd, release) < RELEASE_VDD_MIN:
            self.fail(f"{label}: released below 1.6 V")
        return release

    def hold_released(self, start, stop, label):
        if stop > start and self.lowest(start, stop) < RELEASED:
            self.fail(f"{label}: reset not held released")

    def brown_out(self, start, label):
        """Asserted within the trip delay of the supply passing the falling trip."""
        below = self.crossing(self.vdd, self.fall, "fall", start, f"{label}: falling trip")
        if below is None:
            return None
        asserted = self.crossing(self.ratio, ASSERTED, "fall", start, f"{label}: reset asserted")
        if asserted is None:
            return None
        if asserted - below > TRIP_DELAY_MAX:
            self.fail(f"{label}: reset asserted {(asserted - below) * 1e6:.1f} us after the trip")
        return asserted


def cycle_figures(folder):
    folder = Path(folder)
    timing = read_timing(folder / "timing.txt")
    fall = falling_trip(folder)
    rise = rising_trip(folder)
    _, time, vdd, rst, ratio = transient(folder)
    run = Sequence(time, vdd, rst, ratio, fall, rise)

    # first power-up, then the corner supply
    release = run.power_up(0.0, "power-up")
    if release is not None:
        run.hold_released(release + 5e-6, timing["brownout_t"], "after power-up")

    # brown-out to 1.50 V that returns as soon as reset asserts
    asserted = run.brown_out(timing["brownout_t"], "brown-out")
    if asserted is not None:
        back = run.crossing(vdd, rise, "rise", asserted, "brown-out: return past the rising trip")
        if back is not None:
            release = run.release(asserted, back, "brown-out")
            if release is not None:
                run.hold_released(release + 5e-6, timing["sag1_t"], "after brown-out")

    # sag to 1.0 V held 100 us: asserted within the trip delay and held to the return
    asserted = run.brown_out(timing["sag1_t"], "sag to 1.0 V")
    if asserted is not None:
        back_t = timing["sag1_t"] + timing["sag_hold"]
        # the window opens exactly at the threshold, so a bounce shows as a later rising crossing
        bounces = [instant for instant in crossings(time, run.ratio, ASSERTED, "rise")
                   if asserted < instant <= back_t]
        if bounces:
            run.fail("sag to 1.0 V: reset not held asserted")
        back = run.crossing(vdd, rise, "rise", back_t, "sag to 1.0 V: return past the rising trip")
        if back is not None:
            release = run.release(back_t, back, "sag to 1.0 V")
            if release is not None:
                run.hold_released(release + 5e-6, timing["sag2_t"], "after sag to 1.0 V")

    # sag to 0.5 V held 100 us: reset must assert on the return and take the full delay
    back_t = timing["sag2_t"] + timing["sag_hold"]
    on = run.crossing(vdd, ASSERT_FROM_VDD, "rise", back_t, "sag to 0.5 V: return past 1.0 V")
    back = run.crossing(vdd, rise, "rise", back_t, "sag to 0.5 V: return past the rising trip")
    if on is not None and back is not None:
        if run.lowest(on, back + RELEASE_MIN) > ASSERTED:
            run.fail("sag to 0.5 V: no reset after the return")
        release = run.release(back, back, "sag to 0.5 V")
        if release is not None:
            run.hold_released(release + 5e-6, timing["down_t"], "after sag to 0.5 V")

    # 1 ms ramp to 0 V: asserted from the trip delay after the falling trip down to 1.0 V
    below = run.crossing(vdd, fall, "fall", timing["down_t"], "ramp down: falling trip")
    low = run.crossing(vdd, ASSERT_FROM_VDD, "fall", timing["down_t"], "ramp down: 1.0 V")
    if below is not None and low is not None:
        run.hold_released(timing["down_t"], below, "ramp down above the falling trip")
        if run.highest(below + TRIP_DELAY_MAX, low) > ASSERTED:
            run.fail("ramp down: reset not asserted from the trip delay to 1.0 V")

    # power-up after 100 us off
    release = run.power_up(timing["up2_t"], "second power-up")
    if release is not None:
        run.hold_released(release + 5e-6, timing["end_t"], "after second power-up")

    return {"errors": len(run.errors), "fall_v": fall, "rise_v": rise}, run.errors


def drop_figures(folder):
    """Reset states through a fast fall from the top to the bottom of the supplied domain."""
    timing = read_timing(Path(folder) / "timing.txt")
    _, time, vdd, rst, ratio = transient(folder)
    run = Sequence(time, vdd, rst, ratio, None, None)
    drop, end = timing["drop_t"], timing["end_t"]
    if value_at(time, ratio, drop) < RELEASED:
        run.fail(f"reset not released before the drop at {drop * 1e6:.1f} us")
    run.hold_released(drop, end, "drop to the bottom of the domain")
    return {"errors": len(run.errors)}, run.errors


def between_figures(folder):
    """Reset held asserted on power-ups that end between the falling and the rising trip."""
    timing = read_timing(Path(folder) / "timing.txt")
    fall = falling_trip(folder)
    rise = rising_trip(folder)
    missing = [key for key in ("end_t", "level0", "level1") if key not in timing]
    if missing:
        raise MeasureError(f"timing.txt lacks {', '.join(missing)}")
    errors = []
    for case, label in enumerate(["power-up to 1.62 V", "power-up to the falling trip plus 35 mV"]):
        key = f"level{case}"
        _, time, vdd, rst, ratio = transient(folder, f"tran{case}.txt")
        top = float(np.max(vdd))
        # a level at or past the rising trip tests nothing, so it voids the run
        if max(top, timing[key]) >= rise:
            raise MeasureError(f"{label}: the supply reaches {max(top, timing[key]):.4f} V, not below "
                               f"the rising trip of {rise:.4f} V")
        run = Sequence(time, vdd, rst, ratio, fall, rise)
        on = run.crossing(vdd, ASSERT_FROM_VDD, "rise", 0.0, f"{label}: supply at 1.0 V")
        if on is not None and run.highest(on, timing["end_t"]) > ASSERTED:
            released = [t for t in crossings(time, rst - HALF * vdd, 0.0, "rise") if t >= on]
            where = (f", released at {released[0] * 1e6:.1f} us and {value_at(time, vdd, released[0]):.4f} V"
                     if len(released) else "")
            run.fail(f"{label} ({timing[key]:.4f} V): reset not held asserted{where}")
        errors += run.errors
    return {"errors": len(errors), "fall_v": fall, "rise_v": rise}, errors


BENCHES = {
    "trip": trip_figures,
    "trim": trim_figures,
    "ramp": ramp_figures,
    "delay": delay_figures,
    "dip": dip_figures,
    "idd": idd_figures,
}

# benches that count wrong reset states, and print each
SEQUENCES = {
    "cycle": cycle_figures,
    "drop": drop_figures,
    "between": between_figures,
}


def main(argv):
    names = list(BENCHES) + list(SEQUENCES)
    if len(argv) not in (2, 3) or argv[1] not in names:
        print(f"usage: measure.py {{{'|'.join(names)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        if argv[1] in SEQUENCES:
            figures, errors = SEQUENCES[argv[1]](folder)
            for text in errors:
                print(f"{argv[1]} error: {text}")
        else:
            figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
