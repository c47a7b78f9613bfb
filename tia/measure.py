"""Measurements on simulated waveforms and sweeps."""

import numpy as np


def window_mean(time, value, start, stop):
    """Time-weighted mean of a waveform over [start, stop]."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise ValueError("time and value must be equal one-dimensional arrays")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start}..{stop} lies outside the run {time[0]}..{time[-1]}")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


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
