#!/usr/bin/env python3
"""model: block runs of the transistors at this corner, the model's fit, and the compiled model against them."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from meas.model import Corner, bench
from meas.ngdata import DataError


def main():
    try:
        figures = bench(Corner.from_environment())
    except (DataError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
