# FERIX

FERIX is a 24 GHz receive front end for automotive radar, built as hard IP on IHP SG13G2.
It takes a 24.1 GHz echo from a 100 ohm differential antenna port to a 100 MHz differential
IF, from one 1.14 to 1.26 V supply over -40 to 125 C. Its main figure is the trimmed
conversion gain, 11 to 14 dB into a 2 kohm differential next stage.

The LNA's collector current is folded through cap_cmim couplers straight into a pMOS
switching quad that runs near weak inversion from pMOS folding sources. The mixer has no
transconductor of its own and nothing is stacked on the LNA, which keeps the signal path
inside a 1.14 V supply. The gain is trimmed by the LNA current. In production test a tester
supplies only a CW tone and the LO, and the chip searches its own trim code with a clock
that it takes from the IF tone.

## Block diagram

```
 rfp/rfn -- Cin -- Lb --+-- LNA pair (npn13G2, Le, Lc || rppd, neutralised) -- Cc --+-- fold nodes -- pMOS quad --+-- ifp/ifn --> 2 kohm
                        |                                                          |      (folding sources)     |
            base bias <-- trim DAC <-- code <-- SAR <-- comparator <-- detector <---+-----------------------------+
                        ^                        ^            ^ replica <-- vtarget/N      |
                beta-multiplier         test clock <-- IF limiter <------------------------+   IF load: rppd, centre tap,
 lop/lon -- Cdc -- 100 ohm term -- CML LO buffer (npn13G2, tuned loads) -- Cl --> quad gates    nMOS sinks (CMFB 2nd stage)
```

| Block | File | Contents |
|---|---|---|
| Bias | circuits/bias.sp | Weak-inversion beta-multiplier with start-up, copies for every block, vgq, vcm_ref |
| Trim DAC | circuits/trim_dac.sp | 5-bit steered current DAC, 0.3 to 2 times the code-16 current of 100 uA |
| Core | circuits/core.sp, layout/ferix_core.py | The drawn cell ferix_core: neutralised npn13G2 LNA pair, Cc couplers, pMOS folding sources, pMOS quad, centre-tapped rppd IF load and its nMOS sinks |
| LNA periphery | circuits/lna.sp, circuits/coils.sp | Input DC blocks and pin shunts, collector de-Q, common-mode damping, base bias; lumped coils with Q = 12 |
| CMFB | circuits/cmfb.sp | First stage of the IF common-mode loop, comparing the centre tap with vcm_ref |
| LO buffer | circuits/lobuf.sp | DC blocks, 100 ohm termination, npn13G2 CML pair with tuned loads |
| Sense path | circuits/sense.sp, layout/ferix_sense.py | The drawn cell ferix_sense: squarer detector with a vtarget-driven replica, its input clamp for the logic's hold, preamplifier, ripple filter and StrongARM latch |
| Test clock | circuits/testclk.sp | IF limiter to CMOS, enabled by test_en |
| Trim logic | rtl/trim_sar.sv, circuits/logic.sp | Successive-approximation search, run in ngspice through d_cosim under Icarus |
| Top | circuits/ferix.sp | ferix_analog and ferix |

The core and the sense path are drawn from the kit's PCells, each by its own KLayout
script. In the core the LNA pair is one row ABBA ABBA with its neutralising dummies at the
ends, the quad is mirrored about the cell's axis, and the folding sources and IF sinks are
interleaved on that axis. In the sense path the detector's and the replica's squarers share
one common-centroid array with dummies at its ends, the comparator's preamplifier and latch
pairs are common-centroid, the vtarget divider's p and n segments stand side by side in
one row, mirrored about the cell's axis, and so is every differential path.
`make layout` writes both GDS files, extracts them with `signoff extract` and joins each
transistor's fingers. The GDS and the extraction stay in build/ and are not committed.

![ferix_core layout](doc/ferix_core_layout.png)

![ferix_sense layout](doc/ferix_sense_layout.png)

## Results

The datasheet, doc/datasheet.rst, gives the ports, operating conditions and modes, every
figure at every corner with its source, the model beside the transistors, and the main
curves.

Every figure below comes from CI's whole `signoff run` of the three configurations on a
clean clone of commit cf0fc7b beside the lock (`.ci/run` with an empty HOME), which matched
the lock and ended SIGNOFF PASS for signoff/ferix_core.toml and signoff/ferix_sense.toml
and SIGNOFF OPEN for signoff/ferix.toml, open only on the rows of signoff/pending.
ferix_core (the LNA pair, couplers, folding sources, quad and IF load) and ferix_sense (the
detector, its replica and the comparator) are simulated as extracted from their layouts in
every bench, and the other cells as schematics (transistors). The worst figure over tt,
ss_cold and ff_hot is given with its corner. Rows with mismatch samples are judged on three
fixed-seed samples at tt. After that run only the documents, the plots made from it and one
figure in a reason in signoff/pending changed.

| Row | Limit | Worst figure | Bench, source |
|---|---|---|---|
| conversion_gain | 11 to 14 dB | 12.30 dB (ss_cold); 12.30 to 12.57 | cg, extracted cells |
| s11 | at most -8 dB | -11.0 dB (ss_cold) | sparam, extracted cells |
| lna_noise_figure | at most 5 dB | 3.39 dB (ff_hot) | noise (.noise), extracted cells |
| compression | at most 1 dB | 0.71 dB (ss_cold) | compression, extracted cells |
| lo_rf_isolation | at least 30 dB | 53.03 dB (tt, sample 1) | isolation, extracted cells |
| detector_tracking | at most 1 dB | unmet: 1.26 dB (tt, sample 1); 0.44 to 1.26 | tracking, extracted cells |
| power | at most 20 mW (tt) | 9.19 mW | power, extracted cells |
| dsb_noise_figure (stretch) | at most 8 dB | unmet: 8.84 dB (ff_hot); 6.52 to 8.84 | budget, model (.noise estimate) |
| untrimmed_spread (stretch) | 11.5 to 14.5 dB | unmet: 11.26 dB (ss_cold), 14.97 dB (ff_hot); 13.50 (tt) | receive, extracted cells |
| receive_typical | 11 to 14 dB (tt) | 13.50 dB | receive, extracted cells |
| selftrim | 11 to 14 dB | 12.39 dB (ff_hot); 12.39 to 12.47, done and in_range high | selftrim, extracted cells |
| cmfb_stability | at least 45 deg | 64.9 deg (ss_cold) | cmfb_loop, extracted cells |
| bias_startup | at most 5 us | 0.51 us (ff_hot) | startup, transistors |
| bias_startup_step (own) | at most 5 us | 0.35 us (tt) | startup, transistors |
| model_agreement | at most 1 dB | 0.16 dB (ss_cold) | cg, model against extracted cells |
| logic_bench, logic_reset | 0 | 0, 0 | logic, Icarus |
| flow_setup_slack | at least 0 ns | 3.173 ns (slow and fast Liberty, 5 % derate) | flow, routed trim logic |
| flow_hold_slack | at least 0 ns | 0.067 ns | flow, routed trim logic |
| flow_route | 0 | 0 | flow, routed trim logic |
| lna_common_mode_stability (own) | at least 0 ohm | +1.89 ohm at 9.1 GHz (ff_hot), where the common mode has gain; +0.028 ohm at 400 GHz | cm_stability, extracted cells |
| lna_stability (own) | mu at least 1 | 1.118 at 58.8 GHz (ss_cold), where the pair has gain; 1.016 at 400 GHz | sparam, extracted cells |
| core_balance (own, ferix_core) | at most 2 % | 0.093 % (ff_hot) | core_balance, extracted core |
| sense_offset (own, ferix_sense) | at most 0.5 mV | 0.050 mV (tt) | sense_offset, extracted sense path |

The model tracks the transistors at the trimmed code within 0.16 dB in gain and 0.04 dB in
the gain drop at -25 dBm, and puts the input 1 dB compression point at -23.5 dBm at
ss_cold, -20.1 dBm at tt and -17.2 dBm at ff_hot. Both drawn cells have no DRC violation.
LVS matches the core's 30 devices and 16 ports against circuits/core.sp, and the sense
path's 86 devices and 11 ports against circuits/sense.sp. The core covers 6817 um2 and its
extraction adds 222 fF of wiring; the sense path covers 24,249 um2 and adds 865 fF. The
trim search against the model picked code 9 at tt, 25 at ss_cold and 3 at ff_hot for the
cg bench, and the self-trim run on the transistors found 9, 31 and 3.

The same benches at the crossings of the specification's ranges, and each bench's CPU
time, are in doc/verification.rst. Rows not met, and parts of the specification not built
yet, are listed in signoff/pending.

## Use

Two commands set up and run everything:

    make          # builds the trim logic and the drawn core, runs the receiver at tt and prints its table
    make test     # CI's check: the pytest suite, then the trim logic through the OpenROAD flow, then `signoff run` of signoff/ferix_core.toml, signoff/ferix_sense.toml and signoff/ferix.toml in full

They need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with XSPICE and OSDI, Icarus
Verilog 13, KLayout, Magic and Netgen, OpenROAD and Yosys with OpenROAD-flow-scripts in
`FLOW_HOME`, Python 3 with numpy, scipy, PyYAML and pytest, and `signoff`, the project's
sign-off command.
signoff runs every bench at every corner and holds each figure to the specification; its
last line is the verdict, and only SIGNOFF PASS is signed off. `.ci/run` installs what is
missing and runs `make test`.

The Python package `ferix` holds the model (`ferix.model`: gain against trim code,
compression, the Friis noise budget and LO leakage, each from block runs), the trim
search run against it (`ferix.trim`), and the measurements that the benches use
(`ferix.measure`). The benches are in `benches/`, the Icarus testbench of the trim logic
in `tests/logic/`, the OpenROAD flow of the trim logic in `flow/` (`make flow`), and the
planted faults in `tests/faults/`. `make plots` draws the datasheet's plots from the last
whole run of signoff/ferix.toml and needs matplotlib.

`make crossings` runs the short benches once at the crossings of the specification's
ranges, outside CI. `make tracking-samples` runs the tracking bench on ten mismatch samples
at tt and three at each of ss_cold and ff_hot, and `make selftrim-samples` the self-trim on
CI's three samples at tt, both outside CI. The design review is in doc/design_review.rst, the design failures met
on the way in doc/failures.rst, and the benches, faults, crossings and run times in
doc/verification.rst.
