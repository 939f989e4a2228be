FERIX datasheet
===============

FERIX is a 24 GHz receive front end for automotive radar, delivered as hard IP on IHP
SG13G2. It converts a 24.1 GHz echo at a 100 ohm differential antenna port to a 100 MHz
differential IF, with a trimmed conversion gain of 11 to 14 dB into a 2 kohm differential
next stage. It runs from one 1.14 to 1.26 V supply over -40 to 125 C and draws about
9 mW.

The LNA is a neutralised npn13G2 pair with inductive emitter degeneration and collector
tanks. Its collector current is folded through cap_cmim couplers into a pMOS switching
quad that runs near weak inversion from pMOS folding sources, so the mixer needs no
transconductor of its own and nothing is stacked on the LNA. An rppd IF load with a
two-stage Miller common-mode loop sets the IF level. An npn13G2 CML buffer drives the quad
gates from the LO port. The gain is trimmed by the LNA current through a 5-bit DAC in the
bias block. In production test the chip searches its own trim code against a target
voltage, with an IF detector, a clocked comparator and a successive-approximation search,
clocked from the IF tone itself.

Ports
-----

The ports are those of the top cell ``ferix`` in circuits/ferix.sp.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V. vss is the substrate and every ground return.
   * - rfp, rfn
     - input
     - RF input, 100 ohm differential, DC blocked on chip. Both pins sit at 0 V DC.
   * - lop, lon
     - input
     - LO input, 24.0 GHz at 0 dBm available from 100 ohm differential. Terminated on
       chip in 100 ohm and DC blocked.
   * - ifp, ifn
     - output
     - IF output, 100 MHz differential, to a next stage of 2 kohm differential. The common
       mode is held at 3/8 of vdd by the IF loop. No DC may be drawn.
   * - trim0 to trim4
     - input
     - Trim code in receive mode (CMOS levels, trim0 is the LSB). Code 16 is the
       untrimmed default.
   * - test_en
     - input
     - High selects production test. The search starts once test_en and rst_n are both
       high and the IF tone is present.
   * - rst_n
     - input
     - Active-low reset of the trim logic.
   * - vtarget
     - input
     - Analog target of the self-trim in production test, 0.42 V for a gain of 12.47 dB
       at a -30 dBm test tone. It drives the detector's replica divider, about 3.3 kohm
       to vss in every mode (126 uA at 0.42 V), so it needs a source of a few ohms or
       a tester force line.
   * - code0 to code4
     - output
     - The code found by the search (CMOS levels), valid while test_en is high. It clears
       to 0 when test_en falls or rst_n goes low.
   * - done, in_range
     - output
     - done goes high when the search ends. in_range is high when the gain at the code
       found lies within 1.5 dB of the target. On a slow part searched at 125 C and
       1.14 V it stays low at the top code although the gain there is inside the window.
       Both clear to 0 when test_en falls or rst_n goes low.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions of every figure below
   * - Supply
     - 1.2 V (tt), 1.14 V (ss_cold), 1.26 V (ff_hot)
   * - Temperature
     - 27 C (tt), -40 C (ss_cold), 125 C (ff_hot)
   * - Process
     - MOS tt, ss, ff, with rppd, cap_cmim and npn13G2 at typical, worst-case and
       best-case
   * - RF
     - 24.1 GHz from 50 ohm a side, -40 dBm available unless stated
   * - LO
     - 24.0 GHz, 0 dBm available from 50 ohm a side
   * - IF load
     - 2 kohm differential

Modes
-----

In receive mode (test_en low) the trim DAC takes its code straight from trim0 to trim4,
with no clock, and the detector, comparator and test clock are idle. The system sets the
trim code that production test found, read from code0 to code4 before test_en falls.

In production test the tester supplies only a CW tone at -30 dBm and the LO, and holds
vtarget. Production test runs at 27 C and 1.2 V. With test_en and rst_n high, the
limiter on the IF turns the 100 MHz tone into the test clock, and the logic waits 2048
test clocks for the tone and bias to settle.
Through that wait it holds the detector's input: the IF inputs are shorted ahead of the
detector's couplers and the squarer gates are clamped to the divider's centre, so the
common-mode step of the receiver's start never reaches them. It then runs a
successive-approximation search over the five code bits, MSB first, three test clocks for
each of the first two bits and two for each later one, with the comparator deciding on the
falling edge
whether the detected IF amplitude is above the replica's amplitude set by vtarget. Two
strobes of two test clocks against taps 1.5 dB below and above the target then set
in_range, and done rises, 2067 test clocks (20.7 us) after the first. The target gain is

    G_target = 20 log10(sqrt(2) vtarget / (10 V_test))

with V_test the available peak voltage of the test tone (14.1 mV at -30 dBm).

Results
-------

Every figure below comes from CI's run of commit cf0fc7b on a clean clone (``.ci/run``
with an empty HOME), which ran ``signoff run`` on signoff/ferix_core.toml,
signoff/ferix_sense.toml and signoff/ferix.toml whole. ferix_core (the LNA pair, couplers,
folding sources, quad and IF load) and ferix_sense (the detector, its replica and the
comparator) are simulated as extracted from their layouts in every bench, and the other
blocks as schematics. "Extracted" in the source column means such a run, "transistors" a
run of blocks that are all schematics, and "model" the Python model built from block runs
of that same bench at its own corner. Rows with mismatch give the three fixed-seed samples
at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source, bench
   * - Conversion gain, trimmed
     - 11 to 14 dB
     - 12.57 (code 9)
     - 12.30 (code 25)
     - 12.44 (code 3)
     - extracted, cg
   * - S11, 24.0 to 24.25 GHz
     - at most -8 dB
     - -15.90
     - -11.00
     - -14.98
     - extracted, sparam
   * - LNA noise figure (.noise)
     - at most 5 dB
     - 2.74
     - 2.22
     - 3.39
     - extracted, noise
   * - Gain drop at -25 dBm
     - at most 1 dB
     - 0.31
     - 0.71
     - 0.18
     - extracted, compression
   * - LO-to-RF isolation
     - at least 30 dB
     - 53.03, 64.09, 72.52
     -
     -
     - extracted, isolation
   * - Detector tracking
     - at most 1 dB
     - unmet: 1.26, 0.50, 0.44
     -
     -
     - extracted, tracking
   * - Power
     - at most 20 mW
     - 9.19 mW
     -
     -
     - extracted, power
   * - DSB noise figure (stretch)
     - at most 8 dB
     - 7.65
     - 6.52
     - unmet: 8.84
     - model, budget
   * - Untrimmed gain, code 16 (stretch)
     - 11.5 to 14.5 dB
     - 13.50
     - unmet: 11.26
     - unmet: 14.97
     - extracted, receive
   * - Receive at code 16
     - 11 to 14 dB (tt)
     - 13.50
     -
     -
     - extracted, receive
   * - Self-trim, gain at its code
     - 11 to 14 dB
     - 12.47 (code 9)
     - 12.43 (code 31)
     - 12.39 (code 3)
     - extracted, selftrim
   * - CMFB phase margin
     - at least 45 deg
     - 65.6
     - 64.9
     - 70.9
     - extracted, cmfb_loop
   * - Bias start-up, 10 us ramp
     - at most 5 us
     - 0.00
     - 0.02
     - 0.51
     - transistors, startup
   * - Model against transistors (gain)
     - at most 1 dB
     - 0.08
     - 0.16
     - 0.05
     - model and extracted, cg
   * - Trim logic bench, reset test
     - 0 failures, 0 unknowns
     - 0, 0
     -
     -
     - Icarus, logic
   * - Trim logic setup slack, 100 MHz
     - at least 0 ns
     - 3.173 (slow and fast Liberty)
     -
     -
     - routed, flow
   * - Trim logic hold slack
     - at least 0 ns
     - 0.067
     -
     -
     - routed, flow
   * - Trim logic route and DRC violations
     - 0
     - 0
     -
     -
     - routed, flow
   * - Bias start-up, 100 ns step (own)
     - at most 5 us
     - 0.35
     - 0.20
     - 0.26
     - transistors, startup
   * - RF common-mode resistance where the common mode has gain (own)
     - at least 0 ohm
     - 2.10 (8.3 GHz)
     - 2.29 (7.8 GHz)
     - 1.89 (9.1 GHz)
     - extracted, cm_stability
   * - LNA stability factor mu where the pair has gain (own)
     - at least 1
     - 1.135 (57.1 GHz)
     - 1.118 (58.8 GHz)
     - 1.153 (56.4 GHz)
     - extracted, sparam
   * - Core port balance (own)
     - at most 2 %
     - 0.087
     - 0.086
     - 0.093
     - extracted, core_balance
   * - Sense path offset at no IF (own)
     - at most 0.5 mV
     - 0.050
     - 0.016
     - 0.028
     - extracted, sense_offset

The start-up figure at tt is 0.00 us because the beta-multiplier's current is within 5 %
of its operating value by the time the supply reaches 90 % of its ramp. Below the
stability rows' frequencies the pair, or its common mode, stops having gain; at 400 GHz,
the pin capacitances' asymptote, mu is 1.016 to 1.021 and the common-mode resistance
+0.028 ohm.

Detector tracking is unmet. The gain read through the detector is 0.44 to 1.26 dB from
the gain on the IF waveform in CI's three samples, against 1 dB, and 0.075 to 2.46 dB over
the sixteen samples of make tracking-samples, after three more recorded attempts (Design
failures, attempts 4 to 6). Without mismatch it reads within 0.16 dB at every corner, and
the self-trim lands within 0.08 dB of its 12.47 dB target. On CI's three samples the
self-trim ended at 10.72, 13.22 and 12.20 dB (make selftrim-samples, Verification): a part
with sample 1's offsets trims to under 11 dB, and its in_range strobe, which reads through
the same detector, does not see it. The two stretch rows are unmet as given.

Model and transistors
---------------------

The model's figures come from block runs of each bench (Verification, Benches), and stand
beside the transistor figures of the same bench, corner and code.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gain at the trimmed code, model / extracted, dB
     - 12.49 / 12.57
     - 12.46 / 12.30
     - 12.39 / 12.44
   * - Gain drop at -25 dBm, model / extracted, dB
     - 0.34 / 0.31
     - 0.71 / 0.71
     - 0.21 / 0.18
   * - Input 1 dB compression point, model, dBm
     - -20.1
     - -23.5
     - -17.2
   * - LO power at the RF port, model / extracted, dBm
     - -51.2 / -53.0, -71.7 / -64.1, -72.2 / -72.5
     -
     -
   * - LNA noise figure (.noise), dB
     - 2.74
     - 2.22
     - 3.39
   * - Mixer's added noise factor (.noise estimate)
     - 3.94
     - 2.82
     - 5.48
   * - DSB noise figure, model, dB
     - 7.65
     - 6.52
     - 8.84

The quad sets the compression. At -25 dBm the LNA's part is at most 0.05 dB at every corner
(it expands slightly at ss_cold), and the rest is the quad's. The LO leakage model meets
the transistors within 2 dB in samples 1 and 3. In sample 2 its differential and
common-mode paths nearly cancel in the AC run with the quad at rest, and it reads 7.6 dB
low. The noise budget is an estimate from .noise, because ngspice has no periodic noise
analysis. It holds the quad static in each switching state, which keeps the white noise
of the folding sources and sinks but leaves out the switches' noise during the
transitions and the LO buffer's noise at the LO harmonics.

Plots
-----

The plots are made by ``make plots`` (doc/plots.py) from the same run.

.. image:: plots/gain_against_code.png

Conversion gain against trim code. Lines are the model at each corner, and the markers are
the extracted transistors at the code the search picks against the model (cg), at the
default code 16 (receive) and at the code that the self-trim found on the transistors
(selftrim). The shaded band is 11 to 14 dB.

.. image:: plots/s11.png

S11 of the RF port at the trimmed code. The shaded band is the specification's 24.0 to
24.25 GHz.

.. image:: plots/gain_against_power.png

Conversion gain against input power at the trimmed code. Lines are the model, markers the
extracted transistors at -45 and -25 dBm.

.. image:: plots/lo_spectrum.png

Power delivered into the RF source's two 50 ohm halves with the LO at 0 dBm and no RF, at
tt with each mismatch sample. The 24.0 GHz line sets the isolation row, and the largest
line is the LO's second harmonic at 48 GHz, at -38 dBm, outside the receive band.

Layout
------

.. image:: ferix_core_layout.png

ferix_core covers 6817 um2. The LNA pair is one row ABBA ABBA with its neutralising dummies
at the ends, the quad is mirrored about the cell's axis, and the folding sources and IF
sinks are interleaved on that axis. DRC is clean, and LVS matches its 30 devices and 16
ports against circuits/core.sp (signoff/ferix_core.toml). The trim logic is a routed block
of 199 cells on 17,664 um2 from the kit's stock OpenROAD flow.

.. image:: ferix_sense_layout.png

ferix_sense covers 24,249 um2, more than a third of it the two 6 pF input couplers at the
top. The four squarers share one common-centroid array of sixteen units in two rows, in
their own n-well on the common source, and the comparator's preamp and latch input pairs
are smaller arrays of the same kind. Every other pair, from the couplers, input and gate
resistors, clamps and loads to the divider's tap segments and the latch, is mirrored about
the cell's axis. Of its 865 fF of extracted wiring, each p and n net from the IF inputs to
the latch's outputs carries the same capacitance as its partner within 0.13 fF, and the
inverters that drive the set-reset latch within 0.38 fF (make layout, read from the
extraction). DRC is clean, and LVS matches its 86 devices and 11 ports against
circuits/sense.sp (signoff/ferix_sense.toml).
