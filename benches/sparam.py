#!/usr/bin/env python3
"""S11 of the 100 ohm differential RF port at the trimmed code, 24.0 to 24.25 GHz."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ferix import decks, runs, spice  # noqa: E402

corner = spice.corner_from_environment()
code, _, _ = runs.trimmed_code(corner)

# one differential volt of EMF behind 50 ohm a side; the LO port is terminated
lines = [
    decks.supplies(),
    decks.analog_top(code),
    "vrfp srfp 0 dc 0 ac 0.5",
    "vrfn srfn 0 dc 0 ac 0.5 180",
    f"rrfp srfp rfp {decks.SOURCE_OHM}",
    f"rrfn srfn rfn {decks.SOURCE_OHM}",
    f"rlop lop 0 {decks.SOURCE_OHM}",
    f"rlon lon 0 {decks.SOURCE_OHM}",
    decks.if_load(),
    ".control",
    "set num_threads=1",
    "ac lin 26 24.0e9 24.25e9",
    "let zin = (v(rfp)-v(rfn))/(-i(vrfp))",
    "let s11 = db((zin-100)/(zin+100))",
    "meas ac s11_max_db max s11",
    "meas ac s11_min_db min s11",
    "print s11_max_db s11_min_db",
    ".endc",
]
log = spice.run(corner, "sparam", "\n".join(lines))
values = spice.printed(log, ["s11_max_db", "s11_min_db"])
print(f"code = {code}")
print(f"s11_max_db = {values['s11_max_db']:.2f}")
print(f"s11_min_db = {values['s11_min_db']:.2f}")
