"""Measurements on simulated waveforms and sweeps."""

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


def code_from_levels(levels, supply):
    """The trim code read off TRIM4..TRIM0 pin voltages, most significant first."""
    if len(levels) != 5:
        raise ValueError("five trim pins expected")
    code = 0
    for level in levels:
        if 0.1 * supply < level < 0.9 * supply:
            raise ValueError(f"trim pin at {level:.3f} V is not at a rail")
        code = 2 * code + (level > supply / 2)
    return code


def cut_searches(before, after, supply):
    """How many TEST glitches found SEARCH high just before them and low at their end."""
    if len(before) != len(after) or not before:
        raise ValueError("one level before and one after each glitch")
    for level in [*before, *after]:
        if 0.1 * supply < level < 0.9 * supply:
            raise ValueError(f"SEARCH at {level:.3f} V is not at a rail")
    return sum(high > supply / 2 and low < supply / 2 for high, low in zip(before, after))
