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
| LNA | circuits/lna.sp, circuits/coils.sp | Neutralised npn13G2 pair, L-match, common-mode damping; lumped coils with Q = 12 |
| Mixer | circuits/mixer.sp | Cc couplers, pMOS folding sources, pMOS quad |
| IF load and CMFB | circuits/ifload.sp, circuits/cmfb.sp | Centre-tapped rppd load, two-stage Miller CMFB |
| LO buffer | circuits/lobuf.sp | DC blocks, 100 ohm termination, npn13G2 CML pair with tuned loads |
| Detector, comparator | circuits/detector.sp, circuits/comparator.sp | Ratiometric squarer with a vtarget-driven replica; preamplifier and StrongARM latch |
| Test clock | circuits/testclk.sp | IF limiter to CMOS, enabled by test_en |
| Trim logic | rtl/trim_sar.sv, circuits/logic.sp | Successive-approximation search, run in ngspice through d_cosim under Icarus |
| Top | circuits/core.sp, circuits/ferix.sp | ferix_core (LNA, mixer, IF load), ferix_analog, ferix |

## Results

Every figure below comes from a simulation of the schematic, transistors with estimated
wire loads, made by the named bench of `signoff/ferix.toml` at the corner given. Nothing
has been drawn or extracted yet, so the rows that the specification judges on the
extracted core are judged on the schematic for now. The worst figure over tt, ss_cold and
ff_hot is given with its corner. The figures come from CI's whole `signoff run` on a clean
clone of this landing's circuits and benches, which ended SIGNOFF OPEN; the commits after
that run changed documents only.

| Row | Figure | Limit | Worst figure | Bench, source |
|---|---|---|---|---|
| conversion_gain | cg.cg_db | 11 to 14 dB | 12.14 dB (tt); 12.14 to 12.48 over the corners | cg, schematic |
| s11 | sparam.s11_max_db | at most -8 dB | -12.1 dB (ss_cold) | sparam, schematic |
| lna_noise_figure | noise.nf_lna_db | at most 5 dB | 2.62 dB (ff_hot) | noise, schematic (.noise) |
| compression | compression.gain_drop_db | at most 1 dB | 0.43 dB (ss_cold) | compression, schematic |
| lo_rf_isolation | isolation.lo_rf_db | at least 30 dB | 55.6 dB (tt, mismatch sample 1) | isolation, schematic |
| detector_tracking | tracking.error_db | at most 1 dB | unmet: 1.13 and 1.19 dB on two samples at tt, the third does not bracket the balance | tracking, schematic |
| power | power.total_mw | at most 20 mW (tt) | 9.04 mW | power, schematic |
| dsb_noise_figure (stretch) | budget.dsb_nf_db | at most 8 dB | not built | budget, model |
| untrimmed_spread (stretch) | receive.cg_db | 11.5 to 14.5 dB | unmet: 11.17 dB (ss_cold); 12.33 (tt), 11.91 (ff_hot) | receive, schematic |
| receive_typical | receive.cg_db | 11 to 14 dB (tt) | 12.33 dB | receive, schematic |
| selftrim | selftrim.cg_db | 11 to 14 dB | 12.23 dB (tt); 12.23 to 12.48 over the corners, done and in_range high | selftrim, schematic |
| cmfb_stability | cmfb_loop.pm_deg | at least 45 deg | 66.7 deg (ss_cold) | cmfb_loop, schematic |
| bias_startup | startup.settle_us | at most 5 us | 0.51 us (ff_hot) | startup, schematic |
| model_agreement | cg.model_error_db | at most 1 dB | 0.31 dB (ss_cold) | cg, model against schematic |
| logic_bench, logic_reset | logic.failures, logic.reset_unknowns | 0 | 0, 0 | logic, Icarus |
| flow rows | flow.* | slack at least 0, no violation | not built | flow |
| lna_common_mode_stability (own) | cm_stability.min_re_zcm_ohm | at least 0 ohm | +0.055 ohm (ss_cold) | cm_stability, schematic |

The trim search against the model picked code 14 at tt, 22 at ss_cold and 24 at ff_hot for
the cg bench, and the self-trim run on the transistors found 15, 24 and 22.

Rows not met, and parts of the specification not built yet, are listed in signoff/pending.

## Use

Two commands set up and run everything:

    make          # builds the trim logic for ngspice, runs the receiver at tt and prints its table
    make test     # CI's check: the pytest suite, then `signoff run signoff/ferix.toml` in full

They need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with XSPICE and OSDI, Icarus
Verilog 13, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command.
signoff runs every bench at every corner and holds each figure to the specification; its
last line is the verdict, and only SIGNOFF PASS is signed off. `.ci/run` installs what is
missing and runs `make test`.

The Python package `ferix` holds the model (`ferix.model`), the trim search run against it
(`ferix.trim`), and the measurements that the benches use (`ferix.measure`). The benches
are in `benches/`, the Icarus testbench of the trim logic in `tests/logic/`, and the
planted faults in `tests/faults/`.

The design review is in doc/design_review.rst, the design failures met on the way in
doc/failures.rst, and the run times in doc/verification.rst.
