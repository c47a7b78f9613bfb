"""Output impedance at VOUT from the sweeps that bench/ac.sp writes, fitted to [R0 + (sL || Rhf)] || 1/(sC)."""

import os
import sys
from pathlib import Path

import numpy as np

from tia import measure

CASES = ("source", "pad", "source070", "pad070")


def read_sweep(path):
    with open(path) as sweep:
        header = sweep.readline().split()
        if header != ["frequency", "zout", "zout"]:
            raise ValueError(f"{path} does not start with the columns frequency, zout, zout")
        table = np.loadtxt(sweep, ndmin=2)
    if table.shape[1] != 3:
        raise ValueError(f"{path} does not hold frequency and the real and imaginary parts of zout")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for case in CASES:
        frequency, impedance = read_sweep(folder / f"zout_{case}.dat")
        r0, inductance, r_hf, capacitance = measure.output_impedance(frequency, impedance)
        model = measure.impedance_model(frequency, r0, inductance, r_hf, capacitance)
        misfit = 100 * np.max(np.abs(model / impedance - 1))
        print(f"zout_r0_ohm_{case} = {r0:.4f}")
        print(f"zout_l_mh_{case} = {1e3 * inductance:.5f}")
        print(f"zout_rhf_kohm_{case} = {1e-3 * r_hf:.4f}")
        print(f"zout_c_pf_{case} = {1e12 * capacitance:.5f}")
        print(f"zout_misfit_pct_{case} = {misfit:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"ac post: {error}", file=sys.stderr)
        sys.exit(1)
