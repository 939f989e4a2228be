#!/usr/bin/env python3
"""Gain at -25 dBm against its small-signal value at -45 dBm, at the trimmed code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ferix import runs, spice  # noqa: E402

corner = spice.corner_from_environment()
code, _, _ = runs.trimmed_code(corner)
small = runs.conversion_gain(corner, "small", code, -45.0)
large = runs.conversion_gain(corner, "large", code, -25.0)
print(f"code = {code}")
print(f"cg_small_db = {small:.3f}")
print(f"cg_large_db = {large:.3f}")
print(f"gain_drop_db = {small - large:.3f}")
