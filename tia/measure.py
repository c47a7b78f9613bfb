"""Measurements on simulated waveforms and sweeps."""

import math

import numpy as np


def transimpedance(v_drawn, v_zero, current):
    """Output step over the input current step, ohm; current drawn out of IN is positive."""
    if current == 0:
        raise ValueError("no input current step")
    return (v_drawn - v_zero) / current


def inl_percent(current, voltage):
    """Largest departure from the least-squares line, as a share of the full output span."""
    current, voltage = np.asarray(current, float), np.asarray(voltage, float)
    if current.shape != voltage.shape or len(current) < 3 or not np.all(np.isfinite(voltage)):
        raise ValueError("a sweep needs three or more finite points of current and voltage")
    if np.ptp(voltage) == 0 or np.ptp(current) == 0:
        raise ValueError("the sweep does not move")
    slope, offset = np.polyfit(current, voltage, 1)
    span = abs(slope) * np.ptp(current)
    return float(100 * np.max(np.abs(voltage - (slope * current + offset))) / span)


def check_virtual_ground(current, vin, reference=0.7, window=0.05):
    """Fail on any sweep point whose IN is not held at the reference, which marks a false operating point."""
    current, vin = np.asarray(current, float), np.asarray(vin, float)
    bad = ~(np.abs(vin - reference) <= window)
    if bad.any():
        first = int(np.argmax(bad))
        raise ValueError(f"{bad.sum()} sweep points with IN away from {reference} V, the first at "
                         f"{current[first]:.4g} A with IN at {vin[first]:.4g} V")


def code_from_levels(levels, supply, bits=5):
    """A code read off its pin voltages, most significant first (TRIM4..TRIM0 or OFS5..OFS0)."""
    if len(levels) != bits:
        raise ValueError(f"{bits} code pins expected, {len(levels)} given")
    code = 0
    for level in levels:
        if 0.1 * supply < level < 0.9 * supply:
            raise ValueError(f"trim pin at {level:.3f} V is not at a rail")
        code = 2 * code + (level > supply / 2)
    return code


# steps under a microvolt are the solver's, and a decay slower than this ratio is taken at it
NOISE_FLOOR = 1e-6
SLOWEST_DECAY = 0.9


def settling_error(before, decided, after):
    """VOUT's error at a decision, volts, from three levels of one trial at equal spacing around it.
    A decaying exponential leaves (decided - after) / (1 - r) still to go, r being the ratio of the
    later step to the earlier. Levels that do not decay that way, or move by under NOISE_FLOOR, give
    the larger step instead."""
    levels = (before, decided, after)
    if not all(isinstance(level, (int, float)) and math.isfinite(level) for level in levels):
        raise ValueError("a decision level is not a number")
    earlier, later = before - decided, decided - after
    if earlier * later > 0 and abs(later) < abs(earlier) and abs(earlier) >= NOISE_FLOOR:
        return abs(later) / (1 - min(later / earlier, SLOWEST_DECAY))
    return max(abs(earlier), abs(later))


def cut_searches(before, after, supply):
    """How many TEST glitches found SEARCH high just before them and low at their end."""
    if len(before) != len(after) or not before:
        raise ValueError("one level before and one after each glitch")
    for level in [*before, *after]:
        if 0.1 * supply < level < 0.9 * supply:
            raise ValueError(f"SEARCH at {level:.3f} V is not at a rail")
    return sum(high > supply / 2 and low < supply / 2 for high, low in zip(before, after))


def _waveform(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 3:
        raise ValueError("a waveform needs three or more points of time and value")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the waveform's time does not rise")
    return time, value


def edge_time(time, level, rising, swing):
    """Time at which a pin crosses the middle of its swing, which it must do once, in the given direction."""
    time, level = _waveform(time, level)
    low, high = level.min(), level.max()
    if high - low < swing:
        raise ValueError(f"the pin moves by {high - low:.3g} V, under {swing} V")
    middle = (low + high) / 2
    above = level > middle
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if len(crossings) != 1:
        raise ValueError(f"the pin crosses the middle of its swing {len(crossings)} times, not once")
    index = crossings[0]
    if above[index + 1] != rising:
        raise ValueError("the pin " + ("falls" if rising else "rises") + " where it should " +
                         ("rise" if rising else "fall"))
    share = (middle - level[index]) / (level[index + 1] - level[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def settled_level(time, value, start, end, drift):
    """Mean of a waveform over a window in which it moves by no more than drift."""
    time, value = _waveform(time, value)
    inside = (time >= start) & (time <= end)
    if start < time[0] or end > time[-1] or inside.sum() < 2:
        raise ValueError(f"the window {start:.4g} to {end:.4g} s is not inside the waveform")
    if np.ptp(value[inside]) > drift:
        raise ValueError(f"the waveform moves by {np.ptp(value[inside]):.3g} over {start:.4g} to {end:.4g} s, "
                         f"more than {drift:.3g}")
    return float(value[inside].mean())


def settling_time(time, value, start, band, window, drift):
    """Time from start until a waveform last leaves the band about its final value, the mean of its last
    window; fails unless that window moves by no more than drift."""
    time, value = _waveform(time, value)
    if drift >= band:
        raise ValueError("the final window must be held tighter than the band")
    if not time[0] <= start < time[-1] - window:
        raise ValueError("the start and the final window do not both fit in the waveform")
    final = settled_level(time, value, time[-1] - window, time[-1], drift)
    error = np.abs(value - final) - band
    outside = np.flatnonzero((error > 0) & (time >= start))
    if len(outside) == 0:
        return 0.0
    index = outside[-1]
    share = error[index] / (error[index] - error[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]) - start)



def impedance_model(frequency, r0, inductance, r_hf, capacitance):
    """Z = [R0 + (sL || Rhf)] || 1/(sC) at each frequency."""
    s = 2j * np.pi * np.asarray(frequency, float)
    series = r0 + s * inductance * r_hf / (r_hf + s * inductance)
    return 1 / (1 / series + s * capacitance)


def output_impedance(frequency, impedance, passes=20):
    """R0, L, Rhf and C (ohm, H, ohm, F) of Z = [R0 + (sL || Rhf)] || 1/(sC), taken from the lowest and the
    highest point of a sweep, which must reach from well below the loop's crossover to well above the node's
    corner. The model meets both ends exactly and departs from the sweep in between."""
    frequency = np.asarray(frequency, float)
    impedance = np.asarray(impedance, complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or len(frequency) < 10:
        raise ValueError("a fit needs ten or more points of frequency and impedance")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ValueError("the sweep holds a value that is not a number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the sweep's frequency does not rise from above zero")
    if np.any(impedance == 0):
        raise ValueError("the sweep holds a zero impedance")

    low, high = 2 * np.pi * frequency[0], 2 * np.pi * frequency[-1]
    admittance_low, admittance_high = 1 / impedance[0], 1 / impedance[-1]
    capacitance = admittance_high.imag / high
    r0, inductance, r_hf = 0.0, np.inf, np.inf
    for _ in range(passes):
        series_low = 1 / (admittance_low - 1j * low * capacitance)
        series_high = 1 / (admittance_high - 1j * high * capacitance)
        branch_low = 1j * low * inductance * r_hf / (r_hf + 1j * low * inductance) if np.isfinite(r_hf) else 0
        r0 = series_low.real - np.real(branch_low)
        inductance = -1 / (low * (1 / (series_low - r0)).imag)
        r_hf = 1 / (1 / (series_high - r0)).real
        if not (r0 > 0 and inductance > 0 and r_hf > 0 and capacitance > 0):
            raise ValueError(f"the sweep does not fit: R0 {r0:.4g} ohm, L {inductance:.4g} H, "
                             f"Rhf {r_hf:.4g} ohm, C {capacitance:.4g} F")
        series_model = r0 + 1j * high * inductance * r_hf / (r_hf + 1j * high * inductance)
        capacitance = (admittance_high - 1 / series_model).imag / high
    return float(r0), float(inductance), float(r_hf), float(capacitance)
