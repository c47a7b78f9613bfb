"""Writes zout_known.dat in the form of ngspice's wrdata with wr_vecnames and wr_singlescale (frequency, then
the real and imaginary parts of zout), 100 Hz to 100 MHz at 40 points a decade, for
Z = [100 ohm + (3 mH || 10 kohm)] || 3.3 pF."""

from pathlib import Path

import numpy as np

frequency = np.logspace(2, 8, 241)
s = 2j * np.pi * frequency
series = 100 + s * 3e-3 * 10e3 / (10e3 + s * 3e-3)
impedance = 1 / (1 / series + s * 3.3e-12)

lines = [" frequency         zout              zout             "]
lines += [f" {f:.10e} {z.real: .10e} {z.imag: .10e} " for f, z in zip(frequency, impedance)]
Path(__file__).with_name("zout_known.dat").write_text("\n".join(lines) + "\n")
