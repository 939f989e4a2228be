Design failures
===============

Each failure met while designing, with its cause and the fix. Scratch runs are single
runs made while designing, outside CI. Figures are from the schematic unless an entry says
that they are from the extracted core.

LNA input match too low
-----------------------
Neutralised at 0.9 of C_BC, the pair's differential input resistance stayed between
50 and 60 ohm whatever Le was (160 to 300 pH, scratch runs at tt), so S11 sat near
-6 dB. Cause: the input resistance is not only omega_T Le; the base coil's loss and
the residual feedback through C_BC pull it down, and raising Le costs gain. Fix: an
L-match, a 0.15 pF cap_cmim from each pin to vss with Lb raised to 500 pH. S11 is now
-21 dB at the trimmed code at tt (sparam).

Conversion gain 3.6 dB over its target
--------------------------------------
With the planned 80 fF couplers the gain at code 16 was 16.6 dB at tt with an ideal
LO of 0.35 V peak (scratch run), against 13 dB. Cause: the fold node takes a larger
share of the collector current than the plan's eta of 0.13, because the Lc tank
resonates with the couplers rather than loading them. Fix: 38 fF couplers (5 um
square), which put the gain at 13.1 dB in the same scratch run. The IF load was kept,
so that its rppd still cancels the rppd in the folding current (R9).

LNA negative common-mode resistance
-----------------------------------
The port's common-mode resistance was negative, down to -2.2 ohm at 16 GHz, from 6 to
20 GHz (scratch AC run at tt). Cause: the neutralising capacitors add to C_BC in common
mode, and below its resonance the collector tank is inductive. Fix: the collector coils
return to vdd through a shared 11 ohm rppd, which carries no differential signal and
costs 44 mV of headroom. Where the common mode has gain the least common-mode resistance
is now +1.88 ohm, at 9.1 GHz at ff_hot (cm_stability); it falls towards +0.03 ohm only far
above that band, where the pin capacitors dominate.

Beta-multiplier copies off by half
----------------------------------
With the core nMOS 1 um long, DIBL in weak inversion moved the copies by +50%.
Fix: 4 um core devices, and the sinks taken from a separate 8 um long mirror.

Trim DAC glitch on the 15 to 16 carry
-------------------------------------
Switching the gates of the DAC's current cells made the 15 to 16 step glitch by 96 uA
and settle in 143 ns, because the large gates share charge with the bias line.
Fix: the cells are always on and pMOS switches steer their current to the output or
to vss. The carry now settles to 0.2% in at most 58 ns.

Detector slow tail
------------------
The first detector had 3 pF couplers and 102 kohm gate resistors. The gate capacitance
rectified a little of the IF into a common-mode shift that the cell read as signal,
with a 300 ns time constant, so 1% settling took 135 ns. Fix: 1 pF couplers, 15 kohm
gate bias, smaller squarers (20 um by 0.25 um) on an 80 uA tail with 25 kohm loads.
It now settles to 1% in 45 to 67 ns over the corners.

Test clock input load changed with test_en
------------------------------------------
Gating the first stage's tail changed the IF input load from 68 to 123 kohm with
test_en. The tail now runs in both modes. Its input gates moved from vdd to vdd - 0.2 V,
because at ff_hot the input pair was in triode (V_DS 0.08 V).

Comparator errors through the detector's impedance
--------------------------------------------------
The SR latch driven straight from the StrongARM outputs pulled the next decision, so
at ff the output toggled every clock within 0.5 mV. Through the detector's 50 kohm
output the latch's kickback moved the inputs by 0.5 V peak to peak, and 20 of 39
decisions were wrong. Fix: the SR latch is driven through inverters, and a self-biased
preamplifier sits ahead of the latch.

Whole-circuit runs too slow for CI
----------------------------------
At reltol 1e-4 the whole analog circuit took 8 ms of CPU for each timepoint, with the
timestep at 0.5 ps (9822 points for 5 ns), four times the plan's estimate. Fix: reltol
1e-3, which keeps the 1 ps step limit and halves the time, and gain runs cut to 20 ns of
settling and two IF periods.

Whole-circuit runs with the logic twice as slow
-----------------------------------------------
With the trim logic in the deck, a 1 ns run of the whole circuit at tt took 1714
timepoints with 403 rejected, against 1008 and none without it (scratch runs). A single
adc_bridge on a static node, or even an XSPICE gain block, did the same. Cause: ngspice
cuts the truncation tolerance trtol from 7 to 1 for the whole circuit when it holds any
XSPICE instance ("Reducing trtol to 1 for xspice 'A' devices"). The bridges and d_cosim
integrate nothing, so nothing needs the tighter tolerance. Fix: ``set xtrtol=7`` in the
configuration's ngspice start-up lines, which keeps the default. The same run then took
1011 timepoints and none rejected, and the receive figure at tt moved by 0.04 dB.

Receive gain still settling after 20 ns
---------------------------------------
Windows of 20 ns taken later and later in one 80 ns receive run at tt rose from 12.41 dB
(10 to 30 ns) to 12.55 dB (20 to 40 ns, the figure then) and 12.61 dB (60 to 80 ns), with
a time constant near 16 ns (scratch run). The analog top with its DAC bits from sources
settled to 0.002 dB within 10 ns. Cause: d_cosim holds its outputs low through the
operating point, so the operating point had the DAC at code 0, and the code on the trim
pins arrived 100 ps after the start. The LNA current then rose with the DAC's bias line
and the HBTs' self-heating (about 1 K, time constants of 5 to 20 ns). Fix: the
whole-circuit decks give the DAC bits their code as initial conditions of the operating
point, as in a part whose pins have stood long before. The figure at tt then held within
0.002 dB from the 10 to 30 ns window to the 40 to 60 ns window, and at ss_cold within
0.007 dB, so the gain runs now settle for 10 ns and record the two IF periods after it.

Detector reads the IF 1.3 dB high in the whole circuit
------------------------------------------------------
Alone, driven by a clean sine, the detector balanced within 0.1 dB of sqrt(2) vtarget / 10
at every corner. In the whole circuit at tt with no mismatch it balanced at 51.1 mV
instead of 59.4 mV, 1.3 dB high (scratch run). Cause: the IF nodes carry about 34 mV of
common-mode ripple at 48 GHz from the quad, and the squarer reads any common-mode swing
at its gates as signal, which the replica never sees. Fix: a 500 ohm and 0.2 pF low-pass
at each detector input, pole near 1.6 GHz. The same run then balanced at 57.5 mV, 0.28 dB
from the law.

Detector tracking with mismatch (attempt 1, unmet)
--------------------------------------------------
With three mismatch samples a corner, the tracking bench read the gain 0.74 to 2.09 dB
high where its two levels 2 dB either side of the test level bracketed the balance, and
four of nine samples did not bracket it at all (tracking, schematic, vtarget static,
input low-pass in place). Cause: the squarer devices are 20 um by 0.25 um, 5 um2, chosen
for a small gate load against the 1 pF couplers. A millivolt of threshold mismatch
between the detector and replica pairs moves the cells' current as much as a 1 dB change
of IF power near the 60 mV test level. The bench now steps 4 dB either side. At tt it
then read 1.13 and 1.19 dB high on two samples, and the third still did not bracket the
balance. The bench now takes the balance at the comparator's decision (see the design
review, D3). On the extracted core this detector's balance lies 0.95 to 2.84 dB above the
IF amplitude on the three samples at tt, so it reads the gain that much low (tracking, CI), and 0.83 to 3.77 dB over three samples at each corner,
worst at ff_hot (tracking, scratch run).

Detector tracking with larger squarers (attempt 2, unmet)
---------------------------------------------------------
Squarers of 160 um by 0.5 um (80 um2) with their bodies on vdd, cascodes on their drains,
4 pF couplers and a 25 uA tail. The first build read 0.18 to 0.52 dB at tt, and its
files were lost with a scratch folder before it ran at the other corners. Rebuilt, it read
0.17 and 0.38 dB on two samples at tt, the third sample's model run failed at the
operating point, and its squarers kept only 0.08 V across them at ff_hot. Built again with the squarers in four units and 100 kohm gate resistors
(the 15 kohm ones had taken 0.24 dB of receive gain), it read 0.16 to 0.54 dB at tt and
0.07 to 0.27 dB at ss_cold, but 1.19 to 2.43 dB at ff_hot (tracking, scratch runs). Cause:
at ff_hot the detector's bias is 1.5 times larger, the outputs sat at 0.56 V and the
squarers and cascodes left saturation. With loads set for outputs near 0.3 V ff_hot still
read 0.56 to 1.16 dB. Larger squarers again (320 um, 8 pF couplers) cost 0.55 dB of
receive gain and were not carried further.

Detector tracking read before the gates settle (attempt 3, not adopted)
-----------------------------------------------------------------------
The last build of attempt 2 with a cascode bias from its own tap, the divider's centre
raised for headroom and the target tap at 0.863 of vtarget/10 read 0.02 to 0.25 dB at tt,
0.03 to 0.37 dB at ss_cold and 0.42 to 0.97 dB at ff_hot, inside the 1 dB limit, for
0.07 dB of receive gain at tt (tracking and receive, scratch runs). It is not adopted.
The IF common mode moves by 0.2 to 0.5 mV between the operating point and the running
receiver, the couplers carry that step onto the squarer gates, and it decays with
Rg (Cc + Cg), about 0.4 us, so the 50 ns reading still holds it. Without mismatch that
put the reading 0.30 dB low at ss_cold and 0.21 dB high at ff_hot, and the target tap was
set between them. Settled, as after the 20 us that the product waits, the figures would
move by about as much, and ff_hot was 0.03 dB from the limit. This is the slow tail that
the detector's first couplers had. Smaller couplers or gate resistors settle it but cost
0.11 to 0.33 dB of receive gain. The row stays unmet with the landed detector. A detector
that meets it needs the replica's gates to see the same common-mode step as the squarer's,
or the gates' common mode held actively, and the bench must read it settled.

Detector tracking with its input held while the logic settles (attempt 4, drawn, unmet)
---------------------------------------------------------------------------------------
The detector that the product now carries (circuits/sense.sp, drawn as ferix_sense). The
trim logic raises hold for its settle phase. While hold is high the IF inputs are shorted
ahead of the 6 pF couplers and the squarer gates are clamped to a stiff centre tap, so the
common-mode step of the receiver's start never reaches the gates. The short opens two
inverters after the clamp, so the couplers carry no IF charge when the gates float. Four
squarers of 160 um by 0.5 um (80 um2) share one common-centroid array with dummies, on an
80 uA tail into 7 kohm loads. The comparator's preamplifier pair is 32 um by 1 um a side,
its latch pair 16 um by 0.5 um, and a 7 kohm filter ahead of the latch makes the third of
three poles that take the ripple at twice the IF down. The target tap sits 0.107 dB above
vtarget/10 for the squarer law and the couplers. It costs no receive gain: at code 10 the
IF amplitude is 61.8 mV, against 60.5 mV with the landed detector (scratch runs at tt).

Without mismatch it reads 0.043 dB (tt), 0.099 dB (ss_cold) and 0.152 dB (ff_hot) from
the IF waveform (scratch runs of tracking), and the self-trim ends at 12.468 dB (tt,
code 9), 12.425 dB (ss_cold, code 31) and 12.394 dB (ff_hot, code 3), within 0.08 dB of
the 12.47 dB target (selftrim, CI), with ferix_core and ferix_sense extracted. Over mismatch it misses. Ten samples at tt read 0.075 to 1.263 dB,
two of them over 1 dB; three at ss_cold 0.231 to 0.877 dB; three at ff_hot 0.850 to
2.459 dB, two over 1 dB (make tracking-samples). CI's three samples at tt read 0.439 to
1.263 dB. Cause: the two parts of the error are as large as each other. The detector's
output difference at no IF moves by up to 4.7 mV from its nominal -26.2 mV over the ten
samples at tt (2.7 mV sigma), and the square law gives only about 5.5 mV of that
difference for 1 dB of IF at the test level, and less at ff_hot, so the squarers' and
loads' mismatch alone moves the balance by up to about 1 dB. The comparator's threshold
lies from -4.1 to +2.6 mV (1.9 mV sigma), four times the 0.5 mV sigma that its input pair
was sized for, because its preamplifier gains only about 3 and its latch pair's offset,
divided by that gain, dominates. At the test level the squarers see about 27 mV at their gates, so their
relative current change, (a / 2 n U_T)^2, is only about 15 %, and a 1 % current mismatch
is a quarter of a dB. Larger squarers load the IF (attempt 2); neither larger devices nor
a slower preamplifier can bring both parts down fourfold inside the receive budget and the
test clock's 25 ns.

Offset storage stored before its filter settled (attempt 5, scratch, unmet)
---------------------------------------------------------------------------
Attempt 4's schematic with offset storage in the comparator: while hold is high the
replica's gates are also tied to the centre tap, so both squarer pairs see no input, and
the latch inputs are held at the centre tap behind 0.6 pF series capacitors from the
ripple filter, so those capacitors store the detector's and the preamplifier's offsets
together. Self-trim at tt read 13.467 dB without mismatch (code 16) and 13.915 and
14.048 dB on samples 1 and 2 (scratch runs of the selftrim bench on the schematic sense
path with the extracted core; sample 3 was stopped). Cause: while the latch inputs are
held, the 0.6 pF capacitors load the filter node, and the preamplifier's 10 kohm loads and
the filter's 7 kohm make a pole of about 13 ns. The replica's step from its tap to the
centre at the start of hold had not settled when hold fell 30 ns later: the filter's
output still moved from -20.4 to -13.2 mV over its last 11 ns, where -2 mV was its settled
value (scratch run with the filter and latch nodes saved), and the capacitors stored that
error, about 1 dB of IF. In the product the settle phase lasts 2048 test clocks, 20 us,
so this error belongs to the ngspice runs, whose settle phase of one test clock holds for
30 ns.

Offset storage given time to settle (attempt 6, scratch, not adopted)
---------------------------------------------------------------------
Attempt 5 run with four test clocks of settling in ngspice instead of one, so that the
storage capacitors are charged over a 60 ns hold, as they are over the product's 20 us. Without
mismatch the self-trim ended at 12.540 dB (code 9, +0.07 dB from the 12.47 dB target),
and on CI's three samples at tt at 12.791, 13.103 and 12.857 dB (codes 12, 14 and 10,
+0.32, +0.63 and +0.39 dB), where attempt 4's self-trim ended at 11.075, 13.208 and
12.201 dB (-1.40, +0.74 and -0.27 dB) (scratch runs of the selftrim bench, schematic sense
path, extracted core, three test clocks a bit; a sample's draw depends on the circuit, so
the two attempts' samples are not known to be the same parts). What is left is the latch's
offset, divided by the preamplifier's gain of about 3 and by the capacitors' share of the
latch's input capacitance, and the squarers' gain mismatch, which storage does not take
out. The tracking bench cannot judge this comparator as it stands, because its comparator
ramp has no hold phase to store in. It is not adopted in this landing: it needs storage
that settles within the 30 ns of hold that the ngspice runs give (or 30 ns more in every
self-trim run), a larger latch pair or more preamplifier gain for the offset that
is left, a tracking bench that stores before it ramps, and the cell drawn again.

Detector gates stepped by the receiver's start
----------------------------------------------
With the input clamp of attempt 4 holding only the squarer gates at the centre tap, through
a weak 20 kohm divider, the IF common mode still stepped by about 4 mV as the receiver
left its operating point, the couplers carried it onto the gates, and the divider's centre
took 100 to 150 uV of it back onto the gates at release (scratch runs at tt). With the gates
alone clamped, the couplers kept the IF's own charge and the gates jumped by as much as
5.5 mV at release. Fix: a stiff centre (4 kohm beside the tap string, 225 ohm at the node),
6 um clamps, and an input short ahead of the couplers that opens two inverters after the
clamp, so the couplers hold no IF charge when the gates float.

Squarers out of saturation at ff_hot
------------------------------------
With 15 kohm loads the 80 uA tail put the detector's outputs near 0.6 V at ff_hot, and the
squarers left saturation (scratch run). Fix: 7 kohm loads, outputs near 0.28 V.

Divider taps read 2 dB off
--------------------------
The first tap string of attempt 4 set each segment's length from its resistance alone.
The rppd's two heads add about 35 ohm at 2 um width, which is most of a short segment, so
the -1.5 and +1.5 dB taps lay about 2 dB from where they were meant (scratch operating
point). Fix: each length leaves out the heads' resistance.

Coupling ratio moved with the corners
-------------------------------------
With 4 pF couplers against the squarers' gate capacitance, the share of the IF that reaches
the gates moved by 2.4 % at ff_hot, and the nominal tracking error spread over 0.49 dB across
the corners, because the replica sees its taps directly (scratch runs). With 8 pF it spread
over 0.19 dB, and 6 pF was kept as the compromise with the couplers' settling.

Slow comparator preamplifier took the first bit wrong
-----------------------------------------------------
A preamplifier with 30 kohm loads had a pole near 13 ns. After the clamp opened, the first
trial bit was decided on a detector output that had not settled, the search kept code 16
where it should have dropped it, and in_range fell low (self-trim scratch run at tt). Fix:
10 kohm loads, the detector's outputs, the preamplifier and a 7 kohm filter each holding a
pole near 60 MHz, and the latch fired on the test clock's falling edge, 25 ns after each
change of code. A ramp test of the comparator then showed the ripple at twice the IF that
reaches the latch moving its decision by about 0.5 mV, 0.1 dB.

Two test clocks a bit put the trim two codes low
------------------------------------------------
To bring the three self-trim runs under 45 CPU minutes the search took three test clocks
for its first bit and two for every later bit and strobe, which gives the detector 15 ns
after each change of code. Without mismatch at tt it then ended at code 7 and 12.041 dB,
0.43 dB under its target, where three clocks a bit ended at code 9 and 12.466 dB (scratch
runs of selftrim). Cause: after the code's step from 16 to 8, about 1.5 dB of gain, the
detector's three poles near 60 MHz had not settled when the latch fired, and the reading
still lay about 0.2 dB high, enough to clear the bit of a code that lay just under the
target. Fix: the first two bits, after the hold and after the steps of 16 and 8, take three
test clocks, and the bits after them, whose steps are 4, 2 and 1 codes, and the strobes
take two. Without mismatch the self-trim then ends at code 9 and 12.468 dB at tt.

Extraction's small capacitors slowed the runs
---------------------------------------------
The first extraction of ferix_sense added 620 small capacitors, and a 20 ns whole-circuit
run took 76.8 s against 70 s with the schematic cell (scratch runs). Fix: the wiring
capacitors to vss are summed into one a net, and couplings under 0.1 fF are grounded at
both ends (layout/merge_fingers.py), 62.7 s for the same run.

Under-neutralised where slow HBTs met small capacitors
------------------------------------------------------
With cap_cmim neutralising capacitors, the trimmed gain at ss, 1.14 V and -40 C with rppd
and cap_cmim at their best-case corner was 9.95 dB at code 31, under the 11 dB limit (cg,
make crossings, schematic). Cause: the capacitors fell with their corner while C_BC of the
slow HBTs did not, so the pair was left under-neutralised and its reverse feedback took
the gain. Fix: the neutralising capacitors are base-collector junctions of dummy npn13G2
with the emitter on the base, which follow C_BC over the HBT corners. The same crossing
then trimmed to 12.16 dB (scratch run of cg, schematic).

Operating point lost at the top codes
-------------------------------------
The model's AC runs at the top trim codes stopped at the operating point with NaN from the
HBTs' self-heating, and one failed operating point left the next code's run starting from
its wreck. Fix: each AC run of the model starts from a reset circuit, and every deck gives
Newton starting levels (.nodeset) for the bias core, the DAC output and the LNA bases.

Extracted core short of its gain
--------------------------------
The first drawn core ran the LNA's emitter and base buses 0.5 um from the collector buses,
which put 40.6 fF of wiring on each collector; spaced 2 um apart they put 17.4 fF. Even so
the model put the code-16 gain at tt at 10.9 dB on the extracted core, against 12.6 dB on
the schematic, because the wiring and the junction neutralisation detuned the collector
tank and took a larger share of the current from the couplers. Raising the code-16 current
would have cost S11 and the trim's reach. Fix: the collector coils go from 330 to 290 pH
and the couplers from 38 to 64 fF (6.5 um square), with the code-16 current unchanged,
which put the code-16 gain at 13.5 dB at tt (model, extracted core).

Self-trim run lost at an event on the step grid
-----------------------------------------------
At ff_hot the self-trim run stopped at 275.17 ns with "timestep too small" at an HBT of the
LO buffer (CI's run on the extracted core). The same run with that buffer's self-heating
off, with a tighter gmin, with more iterations allowed, with trtol 3 or with slower bridge
edges stopped at the same instant (scratch runs). Cause: that instant lies 120 ps after a
test-clock edge, the adc_bridge's 20 ps and d_cosim's 100 ps. With the truncation
tolerance at 7 the run steps on a 1 ps grid, so an event due at a whole picosecond can
fall within round-off of a timepoint that is already accepted, and ngspice cannot step
back to it. Fix: the bridge delay is 20.5 ps and d_cosim's 100.5 ps, half a step off the
grid. The run then finished at every corner with done and in_range high: code 7
and 12.02 dB at tt, 28 and 12.24 dB at ss_cold, 2 and 11.92 dB at ff_hot (selftrim,
extracted core, 79 CPU minutes for the three corners).

Comparator ramp stopped at a decision
-------------------------------------
The tracking bench's ramp of the comparator alone stopped with "timestep too small" 0.25 to
0.36 ns after a clock edge, where the latch regenerates, in one sample of a tracking run
and in 2 of 40 scratch runs at tt with random threshold offsets. A 200 ps step limit
instead of 500 ps (4 of 40 stopped), a larger clock-wire capacitance (4 of 40) and
trapezoidal integration (3 of the 6 that had stopped) did not cure it. Fix: the ramp runs
at reltol 1e-4. None of 46 runs stopped then, the 6 that had stopped among them, at about
20 s of CPU a ramp.

Double-sideband noise figure over the stretch limit at ff_hot
-------------------------------------------------------------
The model's Friis budget gives 8.84 dB at ff_hot against the stretch row's 8 dB, and 7.65
and 6.52 dB at tt and ss_cold (budget, model on the extracted cells, CI). The LNA adds a
noise factor of 1.18 there (3.39 dB), and the mixer and IF load add 5.48 referred to the
antenna port, so the mixer sets the miss. At tt about 55 % of the mixer's IF density is
the folding sources, 33 % the IF sinks and 12 % the rppd IF load (scratch contribution
run). At ff_hot the trim picks code 3, the lowest LNA current, so the collector gain that
divides the mixer's noise is lowest where the devices are hottest. The folding sources
and IF sinks are drawn for about 0.25 V of headroom in the 1.14 V stack, so they run at a
high transconductance per ampere and carry the current noise that goes with it. This is
from the design, not from a run that changed them. No design attempt is recorded yet. The row is a stretch row and gates nothing. It stays in signoff/pending.

Self-trim run lost again at an event, on a mismatch sample
----------------------------------------------------------
On three mismatch samples at tt the self-trim run stopped on sample 2 at 276.36 ns with
"timestep too small" at an HBT of the LO buffer. Cause: the half-picosecond delays above
add up to 121 ps, so the logic's outputs are again due a whole number of steps after the
timepoint at which the bridge saw the test-clock edge. With trtol at 7 every one of those
steps is the 1 ps limit (all 4363 steps from 272 ns on), and past 238 ns each 1 ps step
adds 0.48 ulp too little, so the timepoint fell 58 ulp (3.07e-21 s) before the event.
ngspice's breakpoint tolerance is 1e-10 of the step limit, and minbreak does not change it
here, so it tried a 3.07e-21 s step. The Newton iteration failed first at the LO buffer
pair, whose charge moves fastest, and the step was cut below the spacing of doubles. A
rerun of the earlier ff_hot stop (20 and 100 ps) shows the same 58 ulp gap after 120
steps. Fix: the step limit is 1 ps rounded to a multiple of 2^-70 s (1.000000000239362 ps)
and the delays are 20 and 100 such steps, so time sums carry no round-off and the event
lands exactly on a timepoint. Both failing decks then ran through the event, and the
self-trim run finished with done and in_range high on the three samples (codes 15, 28 and
31, 13.02, 14.15 and 14.60 dB, the last two over 14 dB from the detector's tracking
error), at tt (7, 12.02 dB), ss_cold (28, 12.24 dB) and ff_hot (2, 11.92 dB). These are
scratch runs of the schematic detector with the extracted core, 29 to 37 CPU minutes each
on a shared machine.
