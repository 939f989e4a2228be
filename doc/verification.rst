Verification
============

Every row of the specification is judged by ``signoff run signoff/ferix.toml``. It runs
the benches below at tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, rppd, cap_cmim and
npn13G2 at their worst-case corners) and ff_hot (ff, 1.26 V, 125 C, best-case corners),
with three fixed-seed mismatch samples at tt where the row asks for them. ferix_core, the LNA
pair, couplers, folding sources, quad and IF load, and ferix_sense, the detector with its
replica and the comparator, are drawn by ``make layout``, and every bench simulates them as
extracted from that layout. The other cells are schematics.
``signoff run signoff/ferix_core.toml`` checks the drawn core alone: DRC, LVS against
circuits/core.sp and the balance of its differential ports. ``signoff run
signoff/ferix_sense.toml`` does the same for the sense path against circuits/sense.sp, with
the detector's offset at no IF as its row.

Benches
-------

All RF benches drive RF at 24.1 GHz and the LO at 24.0 GHz (0 dBm available) from sources
with 50 ohm a side to ground, and load the IF with 2 kohm differential. Gains are per volt
available at the antenna port, half the source's EMF, and are taken over two IF periods
(20 ns) after 10 ns of settling. The whole-circuit decks share benches/whole.inc, which
also gives the DAC bits their code as initial conditions of the operating point.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Bench
     - Kind
     - What it runs
   * - receive
     - deck
     - The top cell ``ferix`` with the trim logic in d_cosim, receive mode, trim pins at
       code 16, RF at -40 dBm, 30 ns. The post refuses a figure when the trim pins or the
       DAC bits do not carry code 16.
   * - power
     - deck
     - The same run, supply current averaged over its last 20 ns.
   * - selftrim
     - deck
     - ``ferix`` in production test: test_en high from the start, reset released at 2 ns,
       vtarget 0.42 V, a -30 dBm tone and the LO, no clock source, 198.5 ns, solved with
       KLU. The logic holds the detector's input for three test clocks, searches each of
       the first two bits in three test clocks and each later bit in two, checks the
       final code against the -1.5 and +1.5 dB taps for two more each, and raises done
       near 196.3 ns. The gain is taken over the last two IF periods, 22 ns after the final
       code, and printed only when done and in_range are high and the DAC bits carry the
       code found.
   * - cg
     - command
     - The model's block runs, the trim search against the model, then a 30 ns transient
       of ``ferix_analog`` at the code found (RF -40 dBm). Prints the gain and its
       difference from the model.
   * - sparam
     - command
     - AC of ``ferix_analog`` at the trimmed code: S11 from 24.0 to 24.25 GHz, and the
       LNA's Edwards-Sinsky factor mu as a differential two-port from 0.1 to 400 GHz,
       port 2 at the collectors with every load in place. The row takes the least mu
       where the pair has gain (its maximum available gain above 1), which ends at 55 to
       60 GHz, and prints it with its frequency beside mu at 400 GHz, the asymptote of the
       pin capacitances.
   * - noise
     - command
     - .noise at 24.1 GHz to the LNA collectors in their mixer load, at the trimmed code.
       The source halves are noiseless and their noise at 290 K is added.
   * - compression
     - command
     - Two 30 ns transients at -45 and -25 dBm at the trimmed code, and the model's
       compression runs (below), which give its input 1 dB point and its gain drop at
       -25 dBm.
   * - isolation
     - command
     - A 30 ns transient with the LO only, the 24.0 GHz power in the RF source's two
       50 ohm halves, three mismatch samples. The model's leakage runs (below) at the same
       sample give its LO power at the RF port. The bench compares the LO buffer's
       mismatched parameters printed by both runs and stops if they differ, so the two
       are known to carry the same sample.
   * - budget
     - command
     - The model's Friis budget at the trimmed code: the LNA's .noise to the collectors,
       and the mixer's .noise estimate (below), combined into the double-sideband noise
       figure of the stretch row.
   * - tracking
     - command
     - Three mismatch samples. A 100 ns whole-circuit run at -30 dBm and the trimmed code,
       with the detector's input held for its first 40 ns as the trim logic holds it,
       gives the detector's output difference over the last IF period, and its operating
       point the difference at no IF. The run prints every comparator device's mismatched
       parameters, and a short deck of the comparator alone, cut from ferix_sense as
       simulated (``ferix.sense``) and altered to those values, ramps its input from -8 to
       +8 mV differential and back, 0.1 mV a decision on the falling edge of the 100 MHz
       clock, through the detector's 7 kohm loads, at reltol 1e-4. The balance is the IF
       amplitude at which the detector's square law reaches that threshold, so the
       comparator's preamplifier and latch offsets are in the figure. The gain read through
       the balance is compared with the gain on the IF waveform.
   * - cmfb_loop
     - deck
     - AC loop gain broken between the CMFB output and the IF sinks, with a replica of the
       sink gates as the amplifier's load.
   * - startup
     - deck
     - The bias block on a 10 us supply ramp, and a second copy on a 100 ns supply step,
       20 us.
   * - cm_stability
     - command
     - AC common-mode impedance of the RF port at code 16 from 0.1 to 400 GHz (project's
       own row). The row takes the least real part where the common-mode two-port from
       the joined pins to the joined collectors has gain, which ends at 24 to 34 GHz, and
       prints it with its frequency beside the value at 400 GHz.
   * - logic
     - command
     - The Icarus testbench tests/logic/tb_trim_sar.sv, no corners.
   * - flow
     - command
     - Reads the reports of ``make flow`` (below): the worst setup and hold slack of the
       routed trim logic over the slow and fast Liberty corners, and the violations left
       by the detailed router and the final DRC. No corners.
   * - core_balance
     - deck
     - ferix_core alone (signoff/ferix_core.toml) at its operating point, AC: the
       capacitance of each port of the LNA collectors and quad gates at 24 GHz and of the
       IF pins at 1 GHz, one port driven at a time.
   * - sense_offset
     - deck
     - ferix_sense alone (signoff/ferix_sense.toml), 400 ns with the comparator clocked at
       100 MHz: ifp and ifn at the 0.45 V IF common mode through 665 ohm each, vtarget,
       hold and both selects at 0 V, 10 uA sunk from ib_det. The offset is the difference
       of detp and detn averaged over the last ten clock periods.

The model (``ferix.model``) takes its parameters from block runs that each bench makes
at its own corner and sample. Each run takes ferix_core as signoff hands it over,
extracted, and nothing is carried from one bench to another.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Part
     - Block runs
     - Printed by
   * - Gain against code
     - Two AC runs a code of the signal path at each of the 32 codes (the Norton current
       and impedance at the LNA collectors), and one transient at code 16, one IF period
       after 10 ns, for the quad's switching admittance and its conversion to the IF.
     - cg (model_cg_db, model_error_db), and every bench that trims against the model
   * - Compression
     - A transient of the signal path with the LO silent and the RF stepped through -50,
       -30, -25, -20 and -15 dBm, 1 ns to settle and 12 RF periods read at each, for the
       LNA's large-signal collector voltage. A transient with the LO at 0 dBm and
       antiphase currents driven into the collectors at the levels that -56, -25, -20 and
       -15 dBm give, one IF period read at each, for the quad's IF per collector volt.
       Each ratio is interpolated (PCHIP over amplitude squared) and the 1 dB point found
       by root search.
     - compression (model_p1db_dbm, model_gain_drop_db)
   * - Noise budget
     - .noise of the LNA at 24.1 GHz to the collectors, and two .noise runs at 100 MHz of
       the signal path with the quad gates held static at vgq plus and minus half the LO's
       gate amplitude, for the mixer's IF density. ngspice has no periodic noise analysis,
       so this is an estimate. It leaves out the switches' noise during the transitions
       and the LO buffer's noise at the LO harmonics. The 2 kohm IF load stands for the
       next stage and is noiseless.
     - budget (dsb_nf_db, nf_lna_db, mixer_added_factor)
   * - LO leakage
     - A transient of the LO buffer driving the quad gates, for the 24.0 GHz phasors at
       each gate, and two AC runs at 24.0 GHz with the quad at rest, one gate driven at a
       time, for the transfer from the gates to the RF source's halves.
     - isolation (model_lo_leak_dbm)

Trim logic through the flow
---------------------------

``make flow`` runs flow/run.sh, which takes rtl/trim_sar.sv with its product
SETTLE_CLOCKS of 2048 through the kit's stock OpenROAD flow scripts ($FLOW_HOME) for the
ihp-sg13g2 platform, into build/flow. The test clock is 100 MHz with a 5 % derate, early
0.95 and late 1.05, on cells and wires alike. The settings in flow/config.mk follow the
platform's known traps:

.. list-table::
   :header-rows: 1

   * - Setting
     - Why
   * - CORNERS = slow fast, HOLD_SLACK_MARGIN = 0.05
     - The flow repairs setup and hold at both Liberty corners, hold with 50 ps to spare.
   * - CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100
     - The Liberty's fanout limit of 8 binds the clock tree too.
   * - MAKE_TRACKS, FASTROUTE_TCL
     - Tracks at 0.48 um by 0.42 um on Metal1 to Metal5, on the cells' grid, and a layer
       adjustment of 0.3.
   * - FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
     - Fill without the platform's decap cells.
   * - CORE_UTILIZATION = 35, PLACE_DENSITY = 0.60
     - Floorplan of a 199-cell block.

After the flow, run.sh runs the flow's DRC deck on the final GDS and then one timing
session a corner on the final database, each with only that corner's Liberty loaded,
which writes 6_timing_slow.rpt and 6_timing_fast.rpt. Two things are left out and one is
worked round:

- The global density rules are off in the final DRC. With them on, the deck reports 15
  density errors (Metal1 to TopMetal2, Activ, GatPoly), because the block gets its fill
  with the chip around it, and the flow's fill covers only the metals.
- Both corners use the flow's one nominal set of wire parasitics. The kit's flow has no
  corner extraction rules.
- The flow's SPEF escapes the brackets in the clock buffers' names, and OpenSTA then
  leaves ten drivers partly unannotated. The timing sessions read a copy without the
  escapes, and stop if any driven net is still unannotated.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - tests/faults/coils_skip_cm_damping.patch
     - The LNA coils' centre tap is wired to vdd, bypassing the common-mode damping
       resistor.
     - lna_common_mode_stability
   * - tests/faults/couplers_at_first_estimate.patch
     - The core's couplers are drawn at 80 fF instead of 64 fF, and the layout is built
       again (``make layout``). The gain rises at every code, and so does the model's.
     - receive_typical
   * - tests/faults/sync_cleared_by_reset_only.patch
     - Only rst_n clears the start synchroniser.
     - logic_bench
   * - tests/faults/coupler_plates_reversed.patch
     - One coupler cap_cmim is drawn with its plates reversed, top plate on the fold
       node (``make gds``).
     - lvs:ferix_core
   * - tests/faults/squarer_unit_on_wrong_gate.patch
     - One squarer unit of the upper row is drawn on gatep instead of gaten, so the
       detector pair has five units and three (``make gds``).
     - lvs:ferix_sense

signoff applies each patch to a copy of the project, runs the build that the table names,
and requires the row named to fail. The core's fault is run by signoff/ferix_core.toml,
the sense path's by signoff/ferix_sense.toml, the others by signoff/ferix.toml.

Crossings
---------

``make crossings`` runs each block's short benches once, outside CI, with ferix_core and
ferix_sense extracted, at the crossings that the specification's ranges allow: ss at 1.14 V and -40 C (ss_cold), ff at 1.14 V and
125 C (ff_hot_low), and the passives crossed against the transistors, ss with rppd and
cap_cmim at bcs (ss_cold_rc_bcs) and ff with them at wcs (ff_hot_low_rc_wcs). The figures
below are from its run on the cells as committed.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_cold_rc_bcs
     - ff_hot_low_rc_wcs
   * - Trimmed code (model search)
     - 25
     - 7
     - 26
     - 4
   * - Distance from code 0 and code 31
     - 25, 6
     - 7, 24
     - 26, 5
     - 4, 27
   * - Conversion gain, dB
     - 12.30
     - 12.49
     - 12.37
     - 12.61
   * - Model error, dB
     - 0.16
     - 0.04
     - 0.11
     - 0.24
   * - S11 worst, dB
     - -11.0
     - -17.3
     - -14.9
     - -19.3
   * - LNA mu, least where the pair has gain
     - 1.118 (58.8 GHz)
     - 1.135 (59.4 GHz)
     - 1.125 (60.5 GHz)
     - 1.146 (53.9 GHz)
   * - LNA mu at 400 GHz (asymptote)
     - 1.021
     - 1.017
     - 1.022
     - 1.016
   * - LNA noise figure, dB
     - 2.22
     - 3.17
     - 2.02
     - 3.65
   * - CMFB phase margin, deg
     - 64.9
     - 72.8
     - 67.9
     - 68.1
   * - Start-up on the ramp, us
     - 0.02
     - 0.65
     - 0.06
     - 0.48
   * - Start-up on the step, us
     - 0.20
     - 0.25
     - 0.24
     - 0.28
   * - Common-mode resistance, least where the common mode has gain, ohm
     - 2.29 (7.8 GHz)
     - 1.93 (9.1 GHz)
     - 2.34 (8.3 GHz)
     - 1.90 (8.3 GHz)
   * - Common-mode resistance at 400 GHz (asymptote), ohm
     - 0.028
     - 0.028
     - 0.028
     - 0.028
   * - DAC code 24 against its units, %
     - -5.5
     - -1.4
     - -6.1
     - -1.1
   * - DAC code 31 against its units, %
     - -6.6
     - -2.7
     - -7.4
     - -2.3
   * - DAC headroom at code 31, V
     - 0.167
     - 0.229
     - 0.156
     - 0.230
   * - DAC code 31 over code 16
     - 1.96
     - 1.95
     - 1.95
     - 1.96

Every row holds at every crossing. The trimmed gain stays inside 11 to 14 dB, 12.30 to
12.61 dB, and the search's code stays at least 4 from either end of the range. At ss_cold with the passives at bcs the DAC's code 31 is 7.4 % under its unit
weights with 0.156 V across its output cells, because the copies run at a lower
source-drain voltage than their diode, but the codes stay monotonic and code 31 stays
1.95 times code 16, so the trim keeps its reach (D4 in the design review).

Detector tracking over more samples
-----------------------------------

``make tracking-samples`` runs the tracking bench, outside CI, on ten fixed-seed mismatch
samples at tt and three at each of ss_cold and ff_hot, with ferix_core and ferix_sense
extracted as committed (the target's two commands, run on commit cf0fc7b). Samples 1 to
3 at tt are CI's and give CI's figures. The error is the gain read through the detector less the gain on the IF
waveform; the row holds its size to at most 1 dB. Without mismatch the same bench reads
+0.043 dB at tt (code 9), +0.099 dB at ss_cold (code 25) and +0.152 dB at ff_hot
(code 3), with the detector's difference at no IF at -26.2, -34.5 and -17.9 mV and the
comparator's threshold at -0.25, -0.2 and -0.4 mV.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Code
     - Difference at no IF, mV
     - Threshold, mV
     - Gain on the IF, dB
     - Gain through the detector, dB
     - Error, dB
   * - tt, 1
     - 10
     - -21.9
     - -2.35
     - 12.44
     - 13.70
     - +1.26
   * - tt, 2
     - 9
     - -30.1
     - -0.30
     - 12.30
     - 11.80
     - -0.50
   * - tt, 3
     - 8
     - -25.2
     - -1.45
     - 12.41
     - 12.85
     - +0.44
   * - tt, 4
     - 8
     - -21.5
     - +2.60
     - 12.33
     - 12.76
     - +0.43
   * - tt, 5
     - 8
     - -27.6
     - -1.15
     - 12.46
     - 12.58
     - +0.13
   * - tt, 6
     - 8
     - -26.0
     - -0.50
     - 12.29
     - 12.48
     - +0.18
   * - tt, 7
     - 11
     - -25.0
     - -4.10
     - 12.34
     - 13.39
     - +1.04
   * - tt, 8
     - 7
     - -26.0
     - -0.70
     - 12.43
     - 12.63
     - +0.20
   * - tt, 9
     - 7
     - -21.8
     - -0.75
     - 12.34
     - 13.32
     - +0.98
   * - tt, 10
     - 5
     - -24.1
     - +1.50
     - 12.45
     - 12.53
     - +0.07
   * - ss_cold, 1
     - 30
     - -30.0
     - -1.45
     - 12.09
     - 12.96
     - +0.88
   * - ss_cold, 2
     - 28
     - -37.9
     - -0.45
     - 12.06
     - 11.80
     - -0.26
   * - ss_cold, 3
     - 23
     - -34.4
     - -1.00
     - 12.10
     - 12.33
     - +0.23
   * - ff_hot, 1
     - 3
     - -14.1
     - -3.70
     - 12.26
     - 14.72
     - +2.46
   * - ff_hot, 2
     - 3
     - -22.3
     - +0.00
     - 12.28
     - 11.43
     - -0.85
   * - ff_hot, 3
     - 2
     - -15.9
     - -2.00
     - 12.06
     - 13.23
     - +1.18

Four of the sixteen lie over 1 dB: tt samples 1 (+1.26 dB) and 7 (+1.05 dB), and ff_hot
samples 1 (+2.46 dB) and 3 (+1.18 dB). The difference at no IF spreads with 2.7 mV sigma at
tt and the threshold with 1.9 mV sigma, and the square law gives about 5.5 mV of difference for 1 dB of IF at
the test level (Design failures, attempt 4).

Trim codes at the corners and crossings (G3)
--------------------------------------------

The code that the trim search picks against the model (cg) and the code that the self-trim
finds on the transistors (selftrim), with each code's distance from 0 and from 31. The
corners are from CI's run, the crossings from make crossings (above); the self-trim runs
only at the corners.

.. list-table::
   :header-rows: 1

   * - Case
     - Model search: code, from 0, from 31
     - Self-trim: code, from 0, from 31
   * - tt
     - 9, 9, 22
     - 9, 9, 22
   * - ss_cold
     - 25, 25, 6
     - 31, 31, 0
   * - ff_hot
     - 3, 3, 28
     - 3, 3, 28
   * - ff_hot_low
     - 7, 7, 24
     -
   * - ss_cold_rc_bcs
     - 26, 26, 5
     -
   * - ff_hot_low_rc_wcs
     - 4, 4, 27
     -

At ss_cold the self-trim ends at code 31, the top of the range, with 12.425 dB, 0.045 dB
under its target: the transistors' gain rises only from 12.30 dB at code 25 to 12.43 dB
at code 31 there, where the model puts code 25 at its target. The range is used up at
ss_cold and has 3 codes to spare at ff_hot, so the I/Q mode's extra spread needs room in
the receive budget.

Self-trim over mismatch samples
-------------------------------

``make selftrim-samples`` runs the self-trim bench, outside CI, on CI's three fixed-seed
mismatch samples at tt, with ferix_core and ferix_sense extracted. Its run on commit
cf0fc7b (``signoff sim signoff/ferix.toml selftrim --corner tt --samples 3 -j 3``) ended
every sample with done and in_range high:

.. list-table::
   :header-rows: 1

   * - Sample
     - Code
     - Gain, dB
     - From the 12.47 dB target, dB
   * - none (tt)
     - 9
     - 12.468
     - 0.00
   * - 1
     - 3
     - 10.718
     - -1.75
   * - 2
     - 16
     - 13.217
     - +0.75
   * - 3
     - 7
     - 12.199
     - -0.27

Sample 1 ends under 11 dB, a miss that follows from detector_tracking (pending). With three
test clocks for every bit the same samples ended at codes 4, 16 and 7, 11.075, 13.208 and
12.201 dB (scratch run of the search before its later bits were cut to two clocks). No
sample stopped: the event grid of G7 holds on all three. A sample's mismatch is drawn over
the devices of the circuit that the bench runs, so the self-trim's sample 1 and the
tracking bench's sample 1 are not known to be the same part.

The self-trim without mismatch ends at code 9 and 12.468 dB at tt, code 31 and 12.425 dB
at ss_cold and code 3 and 12.394 dB at ff_hot (scratch runs of the committed bench, and
CI's run below), within 0.08 dB of its target at every corner (G2).

The model's runs at every sample (G6)
-------------------------------------

``signoff sim signoff/ferix.toml noise --corner tt --samples 30 -j 2``, whose bench trims
against the model, ran all 30 samples after ``.option noopiter`` went into the model's
block runs: noise figure 2.505 to 3.104 dB at codes 4 to 16 (run made when the fix went
in, before the sense path was redrawn). Sample 30 is the one whose Norton deck had stopped
the isolation bench with a singular matrix.

Settling
--------

The receive gain at tt held within 0.002 dB between the 10 to 30 ns window and one 40 ns
later, and at ss_cold within 0.007 dB (scratch runs of the whole circuit, schematic, see
Design failures), so the gain runs settle for 10 ns.

The tracking bench reads the detector settled: its criterion is that reading one slowest
time constant later moves the balance by at most 0.05 dB. The slowest time constant left
in the detector is that of the couplers and gate resistors, Rg (Cc + Cg), 100 kohm by
about 6.5 pF, 0.65 us. The bench holds the detector's input for 40 ns, as the trim logic
does, and reads it over the IF period that ends at 100 ns. A scratch run of the bench at tt
without mismatch, extended to 750 ns and read at both times, put the balance at 59.105 mV
at 100 ns and 59.113 mV at 750 ns, 0.0013 dB apart, and the tracking error at 0.043 and
0.042 dB.

Run time
--------

The CPU time of each bench comes from CI's whole run on a clean clone of commit 251af21
(``.ci/run`` with an empty HOME, 8 cores, the machine otherwise idle until its last three
minutes). Every process was read once a second while it ran and counted to the bench whose
run folder it worked in, which undercounts by a few per cent, because a process's last
second falls between readings.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - selftrim
     - 3 corners
     - 45.4
   * - compression
     - 3 corners, with the model's compression runs
     - 31.6
   * - tracking
     - 3 samples at tt
     - 26.3
   * - cg
     - 3 corners
     - 14.0
   * - isolation
     - 3 samples at tt, with the model's leakage runs
     - 13.6
   * - receive
     - 3 corners
     - 7.7
   * - budget
     - 3 corners
     - 6.5
   * - sparam
     - 3 corners
     - 6.3
   * - noise
     - 3 corners
     - 6.3
   * - power
     - tt
     - 2.1
   * - planted faults of signoff/ferix.toml
     - with the couplers fault's layout build
     - 2.2
   * - sense_offset (signoff/ferix_sense.toml)
     - 3 corners
     - 1.9
   * - builds: pytest, make layout, make flow, extraction
     -
     - 2.9
   * - cmfb_loop, startup, cm_stability, core_balance, logic, flow
     -
     - 0.2 together

The whole ``.ci/run``, the pytest suite, the builds, the flow and the three
configurations, took 169.6 CPU minutes (10074 s user and 100 s system) and 35 minutes on
8 cores, inside the 200 minute limit and 20 minutes over the 150 minute aim. Two cores
would take about 85 minutes. An earlier run of the same design on commit 8fbc27a, which
shared the machine with two scratch runs, read the three self-trim runs at 49.9 CPU minutes
and the whole at 162.5, so these figures move by several per cent from run to run.

The three self-trim runs take 45.4 CPU minutes, 0.4 over the 45 minutes that the I/Q
mode's budget leaves them, against 79.8 before: each is 198.5 ns of the whole circuit with the
trim logic at 1 ps steps, 14 to 16 CPU minutes a corner. Three things cut it: the search
takes three 100 MHz test clocks for each of its first two bits and two for each later bit
and strobe, where it took three 50 MHz state clocks a bit; the run ends 2.2 ns after done
and reads the gain 22 ns after the final code; and KLU solves it, a sixth faster a
timepoint than ngspice's default sparse solver (scratch runs of 10 ns). The drawn sense
path made each timepoint dearer: in scratch runs of 10 ns ferix_sense took about 30 % of a
timepoint, and the trim logic's XSPICE bridges and d_cosim about 14 % and its eight
output buffers 6 %, which is where the next cut would come from. Every bench that trims
against the model makes the model's gain runs again at its own corner, about 1 CPU minute
each time, because no figure is carried between benches.

The levers that brought it there are in the design review under E1. The largest was
ngspice's cut of the truncation tolerance to 1 for the whole circuit when any XSPICE
instance is present (70 % more timepoints), undone by ``set xtrtol=7``. With that
tolerance every step of the run is the step limit, so the step limit and the trim logic's
event delays are exact binary fractions, which puts each event on a timepoint (Design
failures).
