#!/usr/bin/env python3
"""Gain read through the detector law at the comparator's decision, against the gain on the IF waveform.

One whole-circuit run at the test level gives the detector's output difference, with the
operating point before it as the difference at no IF. The comparator's threshold is then
found alone, with this sample's own device values: the whole run prints the mismatched
parameters of every comparator device, and a short deck of the comparator alters its own
devices to them and ramps its input through the detector's output resistance under the
test clock, up and down. The balance is where the detector's square law reaches that
threshold, so the figure holds the preamp's and the latch's offsets both.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ferix import decks, runs, spice  # noqa: E402
from ferix.measure import (  # noqa: E402
    decision_balance, fourier_amplitude, gain_db, initial_solution, printed_parameters,
    ramp_threshold, read_wrdata, window_mean)

RATIO = 10.0
# The detector's first pole is near 25 MHz, so its outputs are within 0.02 dB of their
# final value 40 ns after the IF starts. They are read over the last IF period.
STOP = 50e-9
READ = 1 / decks.IF_HZ

# The comparator's ramp: +-8 mV in 0.1 mV a decision at the test clock's 100 MHz, up then down
SPAN = 8e-3
DECISIONS = 160
CLOCK = 1 / decks.IF_HZ
RAMP = DECISIONS * CLOCK

# Instance parameters that carry a sample's mismatch, by the kit's device inside each cell,
# and the parameter that makes the resistor model take its altered values.
MISMATCH = {
    "sg13_lv_pmos": ("n", "nsg13_lv_pmos", ("w", "l", "delvto", "factuo")),
    "sg13_lv_nmos": ("n", "nsg13_lv_nmos", ("w", "l", "delvto", "factuo")),
    "rppd": ("n", "nr1", ("nsmm_rsh", "nsmm_w", "nsmm_l")),
    "cap_cmim": ("c", "c1", ("scale",)),
}
RELOAD = ("rppd", "sw_mman", 1)


def comparator_devices():
    """(instance, cell) of each device in circuits/comparator.sp."""
    text = (spice.ROOT / "circuits" / "comparator.sp").read_text()
    body = re.search(r"^\.subckt comparator\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not body:
        raise RuntimeError("circuits/comparator.sp holds no comparator subcircuit")
    devices = []
    for line in body.group(0).splitlines()[1:-1]:
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        cell = [field for field in fields if "=" not in field][-1]
        if cell not in MISMATCH:
            raise RuntimeError(f"comparator device {fields[0]} is a {cell}, whose mismatch "
                               "parameters this bench does not know")
        devices.append((fields[0], cell))
    return devices


def parameter(path, instance, cell, name):
    letter, inner, _ = MISMATCH[cell]
    return f"@{letter}.{path}.{instance}.{inner}[{name}]"


corner = spice.corner_from_environment()
code, _, _ = runs.trimmed_code(corner)
devices = comparator_devices()
names = [(instance, cell, name) for instance, cell in devices for name in MISMATCH[cell][2]]

# one run at the test level, vtarget static
save = "v(xf.detp)-v(xf.detn) v(xf.detp)+v(xf.detn)"
prints = "\n".join(f"print {parameter('xf.xcmp', *entry)}" for entry in names)
time, (v_if, v_det, v_sum) = runs.receive(
    corner, "tracking", code, decks.TEST_DBM, save=save, stop=STOP, after=prints)
log = (corner.folder / "tracking.log").read_text()
start = time[-1] - READ
amplitude = fourier_amplitude(time, v_if, decks.IF_HZ, periods=1)
wave = gain_db(fourier_amplitude(time, v_if, decks.IF_HZ, periods=2),
               decks.available_peak(decks.TEST_DBM))
difference = window_mean(time, v_det, start, time[-1])
common = window_mean(time, v_sum, start, time[-1]) / 2

# The run starts from the operating point with no RF and no LO, which gives the
# detector difference at zero IF amplitude.
outputs = initial_solution(log, ["xf.detp", "xf.detn"])
zero = outputs["xf.detp"] - outputs["xf.detn"]

# this sample's comparator alone, its input ramped through the detector's 35 kohm loads
values = printed_parameters(log, [parameter("xf.xcmp", *entry) for entry in names])
alters = [f"alter {parameter('xcmp', *entry)}={values[parameter('xf.xcmp', *entry)]:.10e}"
          for entry in names]
alters += [f"alter {parameter('xcmp', instance, cell, RELOAD[1])}={RELOAD[2]}"
           for instance, cell in devices if cell == RELOAD[0]]
low, high = common - SPAN / 2, common + SPAN / 2
lines = [
    decks.supplies(),
    f"vclk sclk 0 pulse(0 {{vdd}} {CLOCK / 2:.4g} 50p 50p {CLOCK / 2 - 50e-12:.4g} {CLOCK:.4g})",
    "rclk sclk clk 200",         # the test clock's last inverter
    "cclk clk 0 10f",             # and its wire
    f"vtp tp 0 pwl(0 {low:.6f} {RAMP:.4g} {high:.6f} {2 * RAMP:.4g} {low:.6f})",
    f"vtn tn 0 pwl(0 {high:.6f} {RAMP:.4g} {low:.6f} {2 * RAMP:.4g} {high:.6f})",
    "xrsp tp inp vss rppd w=1u l=135.4u b=0",
    "xrsn tn inn vss rppd w=1u l=135.4u b=0",
    "xcmp vdd vss inp inn clk cmp comparator",
    ".control",
    "set num_threads=1",
    *alters,
    # At the configuration's reltol of 1e-3 about one ramp in twenty stopped with "timestep
    # too small" as the latch regenerated; none of 46 did at 1e-4.
    "option reltol=1e-4",
    f"tran 100p {2 * RAMP:.4g} 0 500p",
    "wrdata tracking_comparator.dat v(cmp) v(tp)-v(tn)",
    ".endc",
]
spice.run(corner, "tracking_comparator", "\n".join(lines), top=False)
ramp_time, (decision, drive) = read_wrdata(corner.folder / "tracking_comparator.dat", 2)

# Each decision is made on the clock's rising edge and held while it is high.
edges = CLOCK / 2 + CLOCK * np.arange(2 * DECISIONS)
inputs = np.interp(edges, ramp_time, drive)
decided = np.interp(edges + CLOCK / 2 - 0.1e-9, ramp_time, decision) > corner.vdd / 2
up = ramp_threshold(inputs[:DECISIONS], decided[:DECISIONS])
down = ramp_threshold(inputs[DECISIONS:], decided[DECISIONS:])
threshold = (up + down) / 2

balance = decision_balance(amplitude, zero, difference, threshold)
law = math.sqrt(2.0) * decks.VTARGET / RATIO
read = wave + 20 * math.log10(law / balance)
print(f"code = {code}")
print(f"if_amplitude_mv = {amplitude * 1e3:.3f}")
print(f"detector_zero_mv = {zero * 1e3:.3f}")
print(f"detector_difference_mv = {difference * 1e3:.3f}")
print(f"threshold_mv = {threshold * 1e3:.3f}")
print(f"hysteresis_mv = {(up - down) * 1e3:.3f}")
print(f"balance_mv = {balance * 1e3:.3f}")
print(f"cg_wave_db = {wave:.3f}")
print(f"cg_detector_db = {read:.3f}")
print(f"error_db = {abs(read - wave):.3f}")
