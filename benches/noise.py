#!/usr/bin/env python3
"""LNA noise figure at 24.1 GHz from .noise, to the collectors in their mixer load."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ferix import runs, spice  # noqa: E402
from ferix.model import lna_noise_factor, noise_figure_db  # noqa: E402

corner = spice.corner_from_environment()
code, _, _ = runs.trimmed_code(corner)
factor = lna_noise_factor(corner, code)
print(f"code = {code}")
print(f"nf_lna_db = {noise_figure_db(factor):.3f}")
