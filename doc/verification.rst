Verification
============

Every row of the specification is judged by ``signoff run signoff/ferix.toml``, which runs
the benches below at tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, rppd, cap_cmim and
npn13G2 at their worst-case corners) and ff_hot (ff, 1.26 V, 125 C, best-case corners),
with three fixed-seed mismatch samples where the row asks for them. Until ferix_core is
drawn, every bench simulates the schematic with estimated wire loads.

Benches
-------

All RF benches drive RF at 24.1 GHz and the LO at 24.0 GHz (0 dBm available) from sources
with 50 ohm a side to ground, load the IF with 2 kohm differential, and take every figure
over the last two IF periods (20 ns). Gains are per volt available at the antenna port,
half the source's EMF.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Bench
     - Kind
     - What it runs
   * - receive
     - deck
     - The top cell ``ferix`` with the trim logic in d_cosim, receive mode, trim pins at
       code 16, RF at -40 dBm, 40 ns.
   * - power
     - deck
     - The same run, supply current averaged over the last 20 ns.
   * - selftrim
     - deck
     - ``ferix`` in production test: test_en high from the start, reset released at 2 ns,
       vtarget 0.42 V, a -30 dBm tone and the LO, no clock source, 560 ns. The gain is
       printed only when done and in_range are high at the end.
   * - cg
     - command
     - Model block runs, the trim search against the model, then a 40 ns transient of
       ``ferix_analog`` at the code found (RF -40 dBm).
   * - sparam
     - command
     - AC of ``ferix_analog`` at the trimmed code, S11 from 24.0 to 24.25 GHz.
   * - noise
     - command
     - .noise at 24.1 GHz to the LNA collectors in their mixer load, at the trimmed code.
       The source halves are noiseless and their noise at 290 K is added.
   * - compression
     - command
     - Two 40 ns transients at -45 and -25 dBm at the trimmed code.
   * - isolation
     - command
     - A 40 ns transient with the LO only; the 24.0 GHz power in the RF source's two 50 ohm
       halves.
   * - tracking
     - command
     - Two 90 ns transients at -34 and -26 dBm at the trimmed code, vtarget static. The IF
       amplitude that balances the detector against its replica is interpolated in
       amplitude squared and compared with the law's sqrt(2) vtarget / 10.
   * - cmfb_loop
     - deck
     - AC loop gain broken between the CMFB output and the IF sinks, with a replica of the
       sink gates as the amplifier's load.
   * - startup
     - deck
     - The bias block on a 10 us supply ramp, 20 us.
   * - cm_stability
     - deck
     - AC common-mode impedance of the RF port from 0.1 to 100 GHz (project's own row).
   * - logic
     - command
     - The Icarus testbench tests/logic/tb_trim_sar.sv, no corners.

The model's block runs are an AC run of the LNA with its coils, bias and DAC at each of the
32 codes (Thevenin voltage and impedance at the collectors), and a 30 ns transient of the
mixer with its IF load, CMFB, LO buffer, detector and test clock, driven by a 20 uA RF
current at the couplers.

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
     - lna_common_mode_stability (-2.17 ohm at tt in a patched copy)
   * - tests/faults/couplers_at_first_estimate.patch
     - The mixer's couplers are drawn at 80 fF, the first estimate, instead of 38 fF. The
       gain rises at every code, and so does the model's.
     - receive_typical
   * - tests/faults/sync_cleared_by_reset_only.patch
     - Only rst_n clears the start synchroniser.
     - logic_bench (many cases fail in a patched copy)

Run time
--------

A 10 ns run of the whole circuit at tt, receive mode, took 17 241 timepoints and 68 to
93 s of CPU (two runs, with other jobs sharing the machine), about 4 to 5 ms a
timepoint. The same run without the trim logic took 10 008 timepoints and 30 s: the
event-driven bridges and the standard-cell buffers force about 70% more timepoints even
when the logic is idle. A maximum step of 2 ps instead of 1 ps gave no fewer timepoints.

At reltol 1e-4 the analog circuit alone took 8 ms a timepoint at 0.5 ps steps, so the
configuration runs at reltol 1e-3 with Gear integration, which holds the 1 ps step limit.
At reltol 1e-3 and 40 ns the gain at code 11 and tt moved from 12.05 dB (reltol 1e-4,
60 ns) to 11.75 dB, part of which is the shorter settling (scratch runs, earlier model).

Elapsed time of each bench at one corner, from single runs made with 8 to 12 jobs sharing
the 8 cores, so CPU time is at most this:

.. list-table::
   :header-rows: 1

   * - Bench
     - Elapsed at one corner
   * - receive, power
     - 6 to 8 min
   * - selftrim
     - 60 to 75 min, 50 to 60 CPU minutes a corner (an earlier run at tt, sharing
       the machine with 12 jobs, was stopped by its 60 minute limit; the limit is now
       150 minutes)
   * - cg
     - 4 min
   * - compression
     - 7 min
   * - isolation
     - 4.5 min a sample, three samples
   * - tracking
     - 12 to 13 min a sample, three samples (with the earlier three-step vtarget run)
   * - sparam, noise, cm_stability, cmfb_loop, startup
     - under 1 min each
   * - logic
     - 2 s

CI does not stay under 30 minutes on 8 cores. The self-trim run is the longest job: 560 ns
of the whole circuit at about 1.7 timepoints a picosecond took 50 to 60 CPU minutes a
corner, and the three corners run side by side with the other benches. The whole CI run
on a clean clone took 87 minutes on 8 cores and 268 CPU minutes, with the three self-trim
runs as the last jobs to finish and the planted faults after them.
