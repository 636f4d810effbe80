from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23  # J/K
KELVIN = 273.15
CODES = 32
BITS = 5
FORCED_SUPPLY = 1.600  # V, the tester's supply during the trim search
UNTRIMMED_CODE = 16
NOISE_FROM_HZ = 0.1  # Hz; slower noise counts as drift of the trip, not as noise
SIGMAS = 6


# DIVIDER

@dataclass
class Divider:
    """Resistances of the string, with tap 0 at the top and R_h at the foot."""
    top: float  # VDD to tap 0
    segments: np.ndarray  # tap i to tap i + 1, 31 of them
    bottom: float  # tap 31 to the top of R_h
    hysteresis: float  # R_h
    switch: float = np.inf  # R_h switch when on

    @property
    def total(self):
        return self.top + self.segments.sum() + self.bottom + self.hysteresis


def divider_from_op(vdd, current, taps, foot):
    """String resistances from one operating point with the R_h switch off.

    The same current runs through every resistor, so each one is its own voltage drop over that
    current. taps holds the 32 tap voltages from code 0 down, and foot is the top of R_h.
    """
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (CODES,):
        raise ValueError(f"expected {CODES} tap voltages, got {taps.shape}")
    if not vdd > taps[0] > taps[-1] > foot > 0 or np.any(np.diff(taps) >= 0) or not current > 0:
        raise ValueError("tap voltages must fall from VDD to the foot of the string with a current")
    return Divider(top=(vdd - taps[0]) / current, segments=-np.diff(taps) / current,
                   bottom=(taps[-1] - foot) / current, hysteresis=foot / current)


def switch_from_op(divider, current, foot):
    """On resistance of the R_h switch, from the foot voltage with the switch on."""
    if not current > 0 or not 0 < foot < current * divider.hysteresis:
        raise ValueError("the foot must fall below its switch-off value with the switch on")
    parallel = foot / current
    return 1 / (1 / parallel - 1 / divider.hysteresis)


def foot_resistance(divider, shorted):
    if not shorted:
        return divider.hysteresis
    return divider.hysteresis * divider.switch / (divider.hysteresis + divider.switch)


def tap_ratio(divider, code, shorted=False):
    """k(code) = TAP/VDD, with R_h in the string or shorted by its switch."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} lies outside 0 to {CODES - 1}")
    foot = foot_resistance(divider, shorted)
    below = divider.segments[code:].sum() + divider.bottom + foot
    above = divider.top + divider.segments[:code].sum()
    return below / (above + below)


def hysteresis_fraction(divider):
    """x = R_h/R_total."""
    return divider.hysteresis / divider.total


def thevenin(divider, code, shorted=False):
    """Source resistance at TAP: the string above the tap in parallel with the string below."""
    ratio = tap_ratio(divider, code, shorted)
    total = divider.total - divider.hysteresis + foot_resistance(divider, shorted)
    return total * ratio * (1 - ratio)


# TRIPS

def falling_trip(vref, offset, ratio):
    """Supply at which TAP crosses VREF plus the comparator's offset, R_h in the string."""
    return (vref + offset) / ratio


def rising_trip(vref, offset, ratio_shorted):
    """Supply at which CMP rises again, with R_h shorted while GOOD is low."""
    return (vref + offset) / ratio_shorted


def hysteresis_ideal(v_fall, ratio, fraction):
    """Rise less fall for an ideal switch: V_fall x (1 - k)/(k - x)."""
    return v_fall * fraction * (1 - ratio) / (ratio - fraction)


# TRIM SEARCH

def sar_search(trip_of_code, supply=FORCED_SUPPLY):
    """Code that the trim controller finds, and its steps as (trial code, CMP high).

    From the MSB down, each step sets its bit on a trial and keeps it when CMP is high, that
    is when the forced supply lies above the falling trip of the trial code. TEST is high for
    the whole search and holds the R_h switch open, so every step sees the falling trip.
    """
    code = 0
    steps = []
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        high = supply > trip_of_code(trial)
        if high:
            code = trial
        steps.append((trial, high))
    return code, steps


# NOISE

def thermal_density(resistance, temp_c):
    """Open-circuit thermal noise of a resistance, V/sqrt(Hz)."""
    return np.sqrt(4 * BOLTZMANN * (temp_c + KELVIN) * resistance)


def integrate(frequency, density):
    """Integral of a density over frequency by the trapezoid rule."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency)))


def noise_bandwidth(frequency, gain, start=NOISE_FROM_HZ):
    """Equivalent noise bandwidth of the comparator, from its gain against frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(gain, dtype=float))
    keep = frequency >= start
    return integrate(frequency[keep], (gain[keep] / gain[0]) ** 2)


def trip_noise(frequency, comparator, tap, gain, ratio, start=NOISE_FROM_HZ):
    """Rms noise of the trip at the supply.

    comparator is the comparator's input noise density and tap the divider's noise density
    at TAP, both in V/sqrt(Hz). Their powers add at the comparator input, pass its gain
    normalised to DC and are integrated from start. Dividing by k refers the result to the
    supply.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("noise frequencies must rise")
    if not frequency[0] <= start < frequency[-1]:
        raise ValueError(f"noise starts at {frequency[0]:g} Hz, above {start:g} Hz")
    power = np.asarray(comparator) ** 2 + np.asarray(tap) ** 2
    shaped = power * (np.abs(np.asarray(gain)) / abs(gain[0])) ** 2
    keep = frequency >= start
    return np.sqrt(integrate(frequency[keep], shaped[keep])) / ratio
