"""Settling of VOUT after each RANGE toggle that bench/range_change.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

from tia import measure

# case: whether RANGE rises at its toggle
CASES = {"up": True, "down": False, "recovery": True, "pushed": True}
COLUMNS = ["time", "v(vout)", "v(range)", "v(in)"]

# 0.1% of the 0.5 V full-scale swing
BAND = 0.5e-3
WINDOW = 20e-6
DRIFT = 50e-6
SWING = 1.0

# VOUT is read before the toggle up to 1 us ahead of the pin's edge, since the edge couples into it
# within nanoseconds
GUARD = 1e-6

# a toggle that leaves VOUT where it was has not changed the range
LEAST_STEP = 0.1


def read(path):
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise ValueError(f"{path} does not begin with the columns {' '.join(COLUMNS)}")
    table = np.loadtxt(lines[1:], ndmin=2)
    if table.shape[1] != len(COLUMNS) or len(table) < 100:
        raise ValueError(f"{path} does not hold the whole run")
    return table.T


def settle(folder, name, rising):
    time, vout, pin, vin = read(folder / f"range_change_{name}.dat")
    edge = measure.edge_time(time, pin, rising, SWING)
    before = measure.settled_level(time, vout, edge - GUARD - WINDOW, edge - GUARD, DRIFT)
    after = measure.settled_level(time, vout, time[-1] - WINDOW, time[-1], DRIFT)
    if abs(after - before) < LEAST_STEP:
        raise ValueError(f"VOUT moved by {after - before:.4g} V in case {name}, so RANGE did not switch")
    held_in = float(np.interp(edge - GUARD, time, vin))
    return measure.settling_time(time, vout, edge, BAND, WINDOW, DRIFT), before, after, held_in


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    worst = 0.0
    for name, rising in CASES.items():
        duration, before, after, held_in = settle(folder, name, rising)
        print(f"t_{name}_us = {1e6 * duration:.3f}")
        print(f"vout_before_{name} = {before:.5f}")
        print(f"vout_after_{name} = {after:.5f}")
        print(f"in_before_{name} = {held_in:.5f}")
        worst = max(worst, duration)
    print(f"t_us = {1e6 * worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"range change post: {error}", file=sys.stderr)
        sys.exit(1)
