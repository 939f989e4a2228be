#!/usr/bin/env python3
"""Figures from the waveforms that a bench deck wrote: post.py receive|selftrim."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ferix import decks  # noqa: E402
from ferix.measure import fourier_amplitude, gain_db, read_wrdata  # noqa: E402

folder = Path(os.environ["SIGNOFF_DIR"])
bench = sys.argv[1]

if bench == "receive":
    time, vectors = read_wrdata(folder / "receive.dat", 1)
    amplitude = fourier_amplitude(time, vectors[0], decks.IF_HZ, periods=2)
    print(f"cg_db = {gain_db(amplitude, decks.available_peak(-40.0)):.3f}")

elif bench == "selftrim":
    time, vectors = read_wrdata(folder / "selftrim.dat", 8)
    levels = [vector[-1] > float(os.environ["SIGNOFF_VDD"]) / 2 for vector in vectors]
    done, in_range, bits = levels[1], levels[2], levels[3:]
    code = sum(bit << index for index, bit in enumerate(bits))
    print(f"done = {int(done)}")
    print(f"in_range = {int(in_range)}")
    print(f"code = {code}")
    # The gain is a figure only when the search ended and passed its window check.
    if done and in_range:
        amplitude = fourier_amplitude(time, vectors[0], decks.IF_HZ, periods=2)
        print(f"cg_db = {gain_db(amplitude, decks.available_peak(decks.TEST_DBM)):.3f}")

else:
    raise SystemExit(f"post.py: unknown bench {bench!r}")
