#!/usr/bin/env python3
"""model: block runs of the transistors at this corner, the model's fit, and the compiled model against them."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.__main__ import report
from meas.model import Corner, bench


if __name__ == "__main__":
    sys.exit(report("model", lambda: bench(Corner.from_environment())))
