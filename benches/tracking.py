#!/usr/bin/env python3
"""Gain read through the detector law against the gain on the IF waveform, near -30 dBm.

vtarget is static, as in production test. Two runs 4 dB either side of the test
level find the IF amplitude that balances the detector against its replica. The
law says that amplitude is sqrt(2) vtarget / N, so the gain read through the law
is off from the waveform's gain by the ratio of the two amplitudes.
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ferix import decks, runs, spice  # noqa: E402
from ferix.measure import (  # noqa: E402
    fourier_amplitude, gain_db, square_law_crossing, window_mean)

RATIO = 10.0
LEVELS_DBM = (decks.TEST_DBM - 4.0, decks.TEST_DBM + 4.0)
# 1% detector settling is under 70 ns at every corner, and the figures take the last 20 ns
STOP = 90e-9

corner = spice.corner_from_environment()
code, _, _ = runs.trimmed_code(corner)

amplitudes, differences, gains = [], [], []
for index, dbm in enumerate(LEVELS_DBM):
    time, (v_if, v_det) = runs.receive(corner, f"tracking_{index}", code, dbm,
                                       save="v(xf.detp)-v(xf.detn)", stop=STOP)
    amplitude = fourier_amplitude(time, v_if, decks.IF_HZ, periods=2)
    amplitudes.append(amplitude)
    differences.append(window_mean(time, v_det, time[-1] - runs.WINDOW, time[-1]))
    gains.append(gain_db(amplitude, decks.available_peak(dbm)))

balance = square_law_crossing(amplitudes, differences, "amplitudes")
law = math.sqrt(2.0) * decks.VTARGET / RATIO
wave = sum(gains) / len(gains)
read = wave + 20 * math.log10(law / balance)
print(f"code = {code}")
for index, (amplitude, difference) in enumerate(zip(amplitudes, differences)):
    print(f"if_amplitude_{index}_mv = {amplitude * 1e3:.3f}")
    print(f"detector_difference_{index}_mv = {difference * 1e3:.3f}")
print(f"balance_mv = {balance * 1e3:.3f}")
print(f"cg_wave_db = {wave:.3f}")
print(f"cg_detector_db = {read:.3f}")
print(f"error_db = {abs(read - wave):.3f}")
