"""Writes the range change cases in the form of bench/range_change.sp's wrdata (time, VOUT, RANGE, IN).

Each record runs 300 us with RANGE crossing 0.9 V at 150 us in a 0.2 us edge and IN held at 0.7 V. Time steps are 1 us up to
140 us, 0.1 us from there to 200 us and 0.5 us to the end.

range_change_falls.dat: RANGE rises, VOUT falls from 1.2 to 0.75 V with a 2 us time constant, so it
enters 0.5 mV of its final value 2 us * ln(0.45 / 0.5e-3) = 13.605 us after the toggle.
range_change_rises.dat: RANGE falls, VOUT rises from 0.75 to 1.2 V with the same 2 us.
range_change_rises_slowly.dat: as range_change_rises.dat with 3 us, so 20.407 us.
range_change_rings.dat: RANGE rises, VOUT goes from 1.776 to 1.197 V ringing at 200 kHz with an
envelope of 4 us, which reaches 0.5 mV at 4 us * ln(0.579 / 0.5e-3) = 28.22 us, so the last exit
lies within half a period (2.5 us) before that.
range_change_creeps.dat: RANGE rises, VOUT falls from 1.2 to 0.75 V with a 100 us time constant
and is still moving at the end.
range_change_climbs.dat: RANGE rises, VOUT rises from 2 mV to 0.2 V with a 2 us time constant, as
out of current pushed in range 1, so 2 us * ln(0.198 / 0.5e-3) = 11.963 us.
"""

from pathlib import Path

import numpy as np

TOGGLE = 150e-6
time = np.unique(np.round(np.concatenate([np.arange(0, 140e-6, 1e-6), np.arange(140e-6, 200e-6, 0.1e-6),
                                          np.arange(200e-6, 300.01e-6, 0.5e-6)]), 9))
after = np.clip(time - TOGGLE, 0, None)


def write(name, vout, rising):
    pin = 1.8 * np.clip((time - TOGGLE) / 0.2e-6 + 0.5, 0, 1)
    if not rising:
        pin = 1.8 - pin
    held = np.full_like(time, 0.7)
    lines = [" time              v(vout)           v(range)          v(in)            "]
    lines += [f" {t:.7e} {v:.7e} {r:.2f} {g:.1f}" for t, v, r, g in zip(time, vout, pin, held)]
    Path(__file__).with_name(name).write_text("\n".join(lines) + "\n")


write("range_change_falls.dat", 0.75 + 0.45 * np.exp(-after / 2e-6), True)
write("range_change_rises.dat", 1.2 - 0.45 * np.exp(-after / 2e-6), False)
write("range_change_rises_slowly.dat", 1.2 - 0.45 * np.exp(-after / 3e-6), False)
write("range_change_rings.dat", 1.197 + 0.579 * np.exp(-after / 4e-6) * np.cos(2 * np.pi * 200e3 * after), True)
write("range_change_creeps.dat", 0.75 + 0.45 * np.exp(-after / 100e-6), True)
write("range_change_climbs.dat", 0.2 - 0.198 * np.exp(-after / 2e-6), True)
