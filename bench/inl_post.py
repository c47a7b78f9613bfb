"""Integral nonlinearity of the dc sweep that bench/inl.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

from tia import measure


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "inl.dat"
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 4 or len(table) < 51:
        raise ValueError(f"{path} does not hold the whole sweep of VOUT and IN")
    current, vout, vin = table[:, 0], table[:, 1], table[:, 3]
    if not np.allclose(table[:, 2], current):
        raise ValueError(f"{path} has two sweep columns that differ")
    measure.check_virtual_ground(current, vin)
    print(f"inl_pct = {measure.inl_percent(current, vout):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"inl post: {error}", file=sys.stderr)
        sys.exit(1)
