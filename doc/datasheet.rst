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
     - Analog target of the self-trim in production test, 0.42 V for a gain of 12.5 dB
       at a -30 dBm test tone.
   * - code0 to code4
     - output
     - The code found by the last search (CMOS levels).
   * - done, in_range
     - output
     - done goes high when the search ends. in_range is high when the gain at the code
       found lies within 1.5 dB of the target.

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
trim code that production test found.

In production test the tester supplies only a CW tone at -30 dBm and the LO, and holds
vtarget. With test_en and rst_n high, the limiter on the IF turns the 100 MHz tone into
the test clock, and the logic waits 2048 test clocks for the tone and bias to settle. It
then runs a successive-approximation search over the five code bits, MSB first, three
50 MHz state clocks a bit, with the comparator deciding whether the detected IF amplitude
is above the replica's amplitude set by vtarget. Two strobes against taps 1.5 dB below
and above the target then set in_range, and done rises. The search takes 21 state clocks
after the settling time, 20.9 us in all. The target gain is

    G_target = 20 log10(sqrt(2) vtarget / (10 V_test))

with V_test the available peak voltage of the test tone (14.1 mV at -30 dBm).
