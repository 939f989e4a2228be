#!/usr/bin/env python3
"""LNA noise figure at 24.1 GHz from .noise, to the collectors in their mixer load."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ferix import decks, runs, spice  # noqa: E402

BOLTZMANN = 1.380649e-23
T0 = 290.0

corner = spice.corner_from_environment()
code, _, _ = runs.trimmed_code(corner)

# One source drives both halves through noiseless VCVS, so .noise refers the output
# to the differential EMF. The 50 ohm halves are noiseless and their T0 noise is
# added below, because the bench temperature is not T0.
lines = [
    decks.supplies(),
    decks.analog_top(code),
    "vin in 0 dc 0 ac 1",
    "erfp srfp 0 in 0 0.5",
    "erfn srfn 0 in 0 -0.5",
    f"rrfp srfp rfp {decks.SOURCE_OHM} noisy=0",
    f"rrfn srfn rfn {decks.SOURCE_OHM} noisy=0",
    f"rlop lop 0 {decks.SOURCE_OHM}",
    f"rlon lon 0 {decks.SOURCE_OHM}",
    decks.if_load(),
    ".control",
    "set num_threads=1",
    f"noise v(xf.cp,xf.cn) vin lin 1 {decks.RF_HZ} {decks.RF_HZ}",
    "setplot noise1",
    "let input_v2 = inoise_spectrum*inoise_spectrum",
    "print input_v2",
    ".endc",
]
log = spice.run(corner, "noise", "\n".join(lines))
added = spice.printed(log, ["input_v2"])["input_v2"]
source = 4 * BOLTZMANN * T0 * 2 * decks.SOURCE_OHM
print(f"code = {code}")
print(f"nf_lna_db = {10 * math.log10(1 + added / source):.3f}")
