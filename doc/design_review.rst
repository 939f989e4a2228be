Design review
=============

The plan was reviewed before any circuit was drawn, in reviews that were given only the
specification and the plan and tried to break it with concrete cases. A second reading
of the plan added three cases on mode changes and stability. The table keeps each case
that held, what we changed, and the run that covers it. Runs named here are benches of
``signoff/ferix.toml`` unless they are marked as scratch runs, which were made once
while designing and are not part of CI.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - C_BC of about 40 fF a side with a stage gain near 12 pulls the input resistance
       to a few ohms, so S11 and the gain collapse.
     - fatal
     - Cross-coupled cap_cmim of 32 fF, about 0.9 of C_BC, from each collector to the
       opposite base. Neutralised, the pair still shows only about 30 ohm a side, so a
       0.15 pF shunt at each pin and a 500 pH Lb form an L-match.
     - sparam at every corner (S11 over 24.0 to 24.25 GHz at the trimmed code), and
       lna_stability (D5).
   * - R2
     - A 0.5 to 1.5 times LNA current trim reaches only about -3 and +1.3 dB.
     - serious
     - The DAC spans 0.3 to 2 times the code-16 current. Code 16 sits near 13 dB at tt so
       that most trims go down. The model takes the LNA's own gain at every code from AC
       runs, not from f_T.
     - cg (model against transistors at the trimmed code), selftrim at every corner.
   * - R3
     - A 110 pH collector tank detunes by several dB at the capacitor corners.
     - fatal
     - Lc of 330 pH with 320 ohm of rppd across it, so the tank's loaded Q is near 4.
       The tank peaks at 24.1 GHz with the 38 fF couplers, and the gain moves by 0.3 dB
       for Lc from 280 to 340 pH (scratch run). The drawn core needed 290 pH and 64 fF
       (E4).
     - receive at every corner (untrimmed_spread, stretch).
   * - R4
     - A junction or weak-inversion detector read through one law is 1 to 2.5 dB off at
       the corners, and the comparator offset budget is under 1 mV.
     - serious
     - A replica squarer driven from vtarget through an rppd divider shares the
       detector's bias, and the comparator decides between the two. A preamplifier
       ahead of the StrongARM latch takes the detector's ripple off the latch, and a
       low-pass at the detector input keeps the quad's ripple at twice the LO out of the
       squarer. Not yet enough: squarer mismatch and the comparator's offset still move
       the reading by more than 1 dB (three attempts in Design failures).
     - tracking, three mismatch samples at tt (unmet, pending); selftrim at every corner
       without mismatch.
   * - R5
     - The tester supplies no clock.
     - serious
     - The test clock is the IF tone through a limiter, divided by 2 in the logic. The
       limiter's input load is the same with test_en high or low.
     - selftrim (no clock source in the bench); the Icarus case with no clock edges.
   * - R6
     - A stuck or unknown comparator ends with done and a rail code.
     - serious
     - Two window strobes at the final code give in_range. Every decision is a flop with
       a reset value, and an unknown comparator reads as 0.
     - logic bench cases stuck at 0, stuck at 1 and unknown; selftrim prints its gain only
       with done and in_range high.
   * - R7
     - The self-trim run was shorter than its search, and detector ripple could hide
       0.4 dB.
     - serious
     - Three state clocks a bit; selftrim runs 480 ns and measures only after done.
       The detector's filter has poles near 18 and 44 MHz; its ripple at balance is
       about 0.08 dB (scratch run), and it settles to 1% in 56 ns at tt, so 1.5 state
       clocks. What is left after the 40 ns decision delay is under 0.07 dB. That
       detector was replaced after the second landing; the search now takes three
       100 MHz test clocks for each of its first two bits and two for each later bit and
       strobe, and the run ends 2.2 ns after done (G1, and Verification).
     - selftrim at every corner.
   * - R8
     - The LO termination's centre tap had a DC path to a grounded source.
     - serious
     - cap_cmim DC blocks of 1 pF or more at lop and lon.
     - Every RF bench drives the LO from 50 ohm a side to ground; power at tt.
   * - R9
     - A strong-inversion beta-multiplier moves the folding current by twice the rppd
       spread.
     - serious
     - The beta-multiplier runs in weak inversion with 4 um long devices, so its current
       goes as n U_T ln K / R and the quad's g_m follows 1/R like the IF load.
     - receive at every corner (untrimmed_spread); the crossed passives in make
       crossings (see Verification).
   * - R10
     - The CI time did not close.
     - serious
     - Timed, see Verification. Runs are cut to the settling they need plus two IF
       periods, and the simulator runs at reltol 1e-3.
     - CI's duration, recorded in Verification.
   * - T1
     - Dropping test_en stops the test clock, so a synchroniser clocked by it keeps its 1,
       the chip keeps the searched code in receive mode, and a second search never
       starts.
     - serious
     - test_en low clears the synchroniser, the search state, done and in_range
       asynchronously, and they are released by two test clocks. The DAC takes trim[4:0]
       straight from test_en, with no clock.
     - logic bench: two searches with the second one missing its tone, and test_en
       dropped during a strobe.
   * - T2
     - The cross-coupled capacitors add to C_BC in common mode. With the port's common
       mode shorted, as by a balun with a grounded centre tap, the pair can oscillate;
       the benches' 50 ohm a side hides it.
     - serious
     - Measured first: the port's common-mode resistance was negative, down to -2.2 ohm,
       from 6 to 20 GHz. The collector coils now return to vdd through a shared 11 ohm
       rppd, which a differential signal does not see, and the emitters through 16.5 ohm.
     - lna_common_mode_stability at every corner: the least real part of the common-mode
       port impedance, swept from 0.1 to 400 GHz and taken where the common mode has gain
       (G4), must stay positive, so no passive termination from a short to an open can
       make the pair oscillate.
   * - T3
     - With test_en static, a search that starts as soon as the test clock runs works on a
       tone that is still rising, picks code 31 and rejects a good part.
     - serious
     - The search starts only after SETTLE_CLOCKS test clocks (2048 in the product, 20 us
       at 100 MHz). ngspice runs set 1, because their tone is there from the start.
     - logic bench: a tone that rises over 10 us, searched with 2048 and with 8 clocks of
       settling.

Review of the first landing
---------------------------

The landed design was read block by block and run at the corners and the crossings of
the specification's ranges. Cases D1 to D7 come from the landed circuits and benches,
E1 to E6 from the plan's sections on the drawn core and run time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Without the compiled logic, d_cosim runs with every output low, and the receive
       bench printed 6.87 dB (code 0) for code 16 with no error.
     - serious
     - The receive, power and self-trim posts read the trim pins and the DAC bits over the
       measured window and refuse a figure when the bits don't carry the code applied, or
       sit between the logic levels.
     - receive, power and selftrim at every corner they run; tests/test_levels.py refuses
       a DAC that reads 0 where 16 was applied.
   * - D2
     - Gain figures moved by up to 0.24 dB between windows, so 20 ns of settling was not
       shown to be enough.
     - serious
     - The slow pole was the operating point, not the circuit: d_cosim holds its outputs
       low there, so the DAC started at code 0 and the LNA current and the HBTs'
       temperature settled with time constants of 5 to 20 ns after the code arrived. The
       whole-circuit decks now give the DAC bits their code as initial conditions of the
       operating point. The receive gain then held within 0.002 dB at tt and 0.007 dB at
       ss_cold between the 10 to 30 ns window and one 40 ns later, so the gain runs settle
       for 10 ns.
     - Scratch runs at tt and ss_cold with 40 ns more settling, recorded in Design
       failures; receive at every corner.
   * - D3
     - The tracking figure balanced the detector outputs, so the comparator's offset was
       not in it.
     - serious
     - The balance is now taken at the comparator's decision. The latch's own offset is
       not negligible: eight samples of the comparator alone at tt put it at -2.95 to
       +0.56 mV referred to the input (scratch runs). So the bench finds each sample's
       threshold by ramping the comparator alone, with that sample's device values read
       from the whole-circuit run, and balances the detector's square law against it.
       The detector's own changes are in the detector_tracking entries of Design
       failures.
     - tracking with its three samples at tt (unmet, pending), and a scratch run with
       three samples at each corner.
   * - D4
     - The DAC's headroom at the top codes was not shown.
     - serious
     - Shown, no change. dac_current runs the bias and the DAC into the LNA's reference
       at codes 0, 16, 24 and 31. At ss_cold code 31 is 6.6 % under its unit weights with
       0.167 V across the output cells, and 7.4 % with 0.156 V at ss with the passives at
       bcs, because the copies run at a lower source-drain voltage than their diode. The
       codes stay monotonic (least step 3.1 %) and code 31 stays 1.95 times code 16, so
       the trim keeps its reach.
     - dac_current at every corner and crossing (make crossings).
   * - D5
     - The LNA's stability factor was not printed.
     - minor
     - sparam prints the Edwards-Sinsky factor mu of the LNA as a differential two-port,
       port 2 at the collectors with every load in place, swept from 0.1 to 400 GHz and
       taken where the pair has gain (G4).
     - lna_stability at every corner (at least 1).
   * - D6
     - The power deck repeated the receive deck line for line.
     - minor
     - benches/whole.inc holds the pins, sources, initial conditions and next stage that
       the receive, power and self-trim decks share.
     - receive, power, selftrim.
   * - D7
     - Start-up was shown for one 10 us supply ramp only.
     - serious
     - The start-up deck also steps a second bias block's supply in 100 ns. Both start
       at every corner and crossing; scratch runs with 1 ns and 10 ns steps and a 1 ms
       ramp also started.
     - bias_startup and bias_startup_step at every corner.
   * - E1
     - The run-time budget could not close as planned.
     - fatal
     - ngspice's cut of trtol to 1 in the presence of XSPICE instances undone (70 % more
       timepoints); standard cells only on the DAC bits and taps; one test clock of
       settling in ngspice and a 480 ns self-trim run; gain runs of 30 ns instead of 40;
       the model's switching run one IF period after 10 ns; the extracted core simulated
       with each transistor's fingers joined, as the kit's own extraction writes it. The
       step limit and the trim logic's event delays are exact binary fractions, because
       an event due a few ulp after a timepoint stopped the self-trim run. After the
       second landing the self-trim run was cut to 198.5 ns and solved with KLU.
     - CI's own run, each bench's CPU time in Verification.
   * - E2
     - The plan's gain numbers did not add up.
     - minor
     - No change to the design; the plan gives the built share eta.
     - The model is built from block runs, model_agreement.
   * - E3
     - The model's block runs could not see the extraction.
     - serious
     - The model is a Norton equivalent at the collectors from AC runs of the signal path
       with ferix_core as signoff hands it over, and the switching admittance and the IF
       conversion from one short transient of the same path.
     - model_agreement at every corner on the extracted core.
   * - E4
     - Raising the code-16 current to recover the extraction's loss eats the trim reach.
     - serious
     - On the extracted core, with the junction neutralisation of X1, the model put the
       code-16 gain at tt at 10.9 dB, against 12.6 dB on the earlier schematic. Retuning
       the collector coils from 330 to 290 pH and the couplers from 38 to 64 fF brought it
       to 13.5 dB, with the code-16 current unchanged.
     - cg, sparam and selftrim at every corner on the extracted core.
   * - E5
     - The plan's isolation deck could not bias the core.
     - minor
     - None needed; the isolation bench runs the whole analog top cell.
     - isolation with its three samples.
   * - E6
     - The layout's planted fault must be a slip of this cell.
     - minor
     - The layout fault draws one coupler cap_cmim with its plates reversed, top plate on
       the fold node. The neutralising capacitors it was first aimed at are now dummy
       HBT junctions.
     - The fault of signoff/ferix_core.toml, caught by lvs:ferix_core.
   * - X1
     - At ss, 1.14 V and -40 C with rppd and cap_cmim at bcs, the trimmed gain was
       9.95 dB at code 31: cap_cmim neutralising capacitors at their small corner against
       slow HBTs left the pair under-neutralised.
     - serious
     - The neutralising capacitors are base-collector junctions of dummy npn13G2 with the
       emitter on the base, which track the pair's C_BC over the HBT corners.
     - cg at that crossing (make crossings); cg, sparam and lna_stability at every corner.

Review of the second landing
----------------------------

The second landing was read again and run outside CI: CI's three samples at tt through the
self-trim, thirty samples through the isolation bench, and the stability sweeps past
100 GHz. Cases G1 to G7 come from those runs, and G8 from a later scratch self-trim run
and a reading of the trim logic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The landed detector's balance lay 0.95 to 2.84 dB from the IF amplitude on CI's
       three samples at tt, and the self-trim put sample 3 at code 31 and 14.60 dB, outside
       11 to 14 dB, with in_range high.
     - serious
     - Attempt 4, drawn as ferix_sense: the logic holds the detector's input while it
       settles (inputs shorted ahead of the couplers, gates clamped to a stiff centre tap),
       80 um2 squarers in one common-centroid array, a larger comparator pair and a
       three-pole ripple filter. It reads within 0.16 dB without mismatch at every corner,
       but 0.075 to 2.46 dB over mismatch (1.26 dB on CI's samples). Offset storage in the comparator (attempts 5
       and 6, scratch) is the way on. Still open.
     - tracking, three samples at tt (unmet, pending); make tracking-samples (ten at tt,
       three at ss_cold and ff_hot); make selftrim-samples.
   * - G2
     - Without mismatch the self-trim ended 0.2 to 0.55 dB under the 12.47 dB that
       vtarget sets.
     - medium
     - The tap string's lengths leave out the rppd heads, which had put the short segments'
       taps far from their design, and the target tap sits 0.107 dB above vtarget/10 for
       the squarer law and the couplers, from tracking without mismatch at every corner.
       The self-trim now ends at 12.468, 12.425 and 12.394 dB at tt, ss_cold and ff_hot (CI).
     - selftrim at every corner.
   * - G3
     - The trim range is nearly used up at the corners.
     - medium
     - Recorded, for the I/Q mode's budget: the code that the search picks at every corner
       and crossing and its distance from 0 and 31 (Verification, Crossings). At ss_cold
       the self-trim on the transistors uses code 31, where the gain hardly rises with the
       code, 0.045 dB under its target.
     - make crossings, cg and selftrim at every corner.
   * - G4
     - lna_stability and lna_common_mode_stability took their least value at 100 GHz, the
       sweep's last point, the pin capacitances' asymptote.
     - minor
     - Both sweeps run to 400 GHz and the rows take the least value where the pair (or
       its common mode) has gain, printed with its frequency beside the asymptote. No
       limit changed.
     - sparam and cm_stability at every corner and crossing.
   * - G5
     - Small twins in the Python.
     - minor
     - Folded: one printed-value reader (spice.printed), one finiteness check
       (measure.finite), one LO-port termination (decks.lo_termination), the dBm
       conversion in decks, and the benches run as modules of one package. CI's figures
       did not change.
     - pytest, and CI's whole run.
   * - G6
     - The model's Norton deck stopped at one isolation sample with a singular matrix at
       an internal node of an rppd.
     - serious
     - Cause: at that sample and code ngspice's plain Newton iteration met a pivot under
       its tolerance before it tried gmin or source stepping. The model's block runs now
       go straight to the stepping methods (``.option noopiter``), and the refusal of any
       singular-matrix warning stays.
     - A recorded run of the noise bench, which trims against the model, on 30 samples at
       tt (Verification).
   * - G7
     - The self-trim run stopped at an event on one of CI's samples at tt.
     - serious
     - Cause: 1 ps steps summed with round-off put the event 58 ulp after an accepted
       timepoint, under ngspice's breakpoint tolerance. The step limit and the logic's
       delays are multiples of 2^-70 s, so every sum is exact.
     - selftrim at every corner, make selftrim-samples, tests/test_event_grid.py.
   * - G8
     - A slow part at 125 C and 1.14 V searches to code 31, in_range low; code pins
       clear when test_en falls.
     - minor
     - Datasheet: test at 27 C, 1.2 V; pins valid while test_en is high.
     - Scratch self-trim run; rtl/trim_sar.sv.
