#!/usr/bin/env python3
"""LO power that leaks into the RF source's two 50 ohm halves, at the trimmed code."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ferix import decks, runs, spice  # noqa: E402
from ferix.measure import fourier_amplitude  # noqa: E402

corner = spice.corner_from_environment()
code, _, _ = runs.trimmed_code(corner)

# the RF source is there with no EMF, so each half's voltage is v(rfp) or v(rfn)
source = "\n".join([f"rrfp rfp 0 {decks.SOURCE_OHM}", f"rrfn rfn 0 {decks.SOURCE_OHM}"])
time, vectors = runs.receive(corner, "isolation", code, None, extra=source, save="v(rfp) v(rfn)")
power = 0.0
for half in vectors[1:]:
    amplitude = fourier_amplitude(time, half, decks.LO_HZ, periods=480)
    power += amplitude ** 2 / (2 * decks.SOURCE_OHM)
leak_dbm = 10 * math.log10(power / 1e-3)
print(f"code = {code}")
print(f"leak_dbm = {leak_dbm:.2f}")
print(f"lo_rf_db = {0.0 - leak_dbm:.2f}")
