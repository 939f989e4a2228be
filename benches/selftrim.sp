* FERIX production test: CW tone and LO only, the trim logic searching in the run
.include $ROOT/circuits/ferix.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param trim_vvp="$ROOT/build/rtl/trim_sar_sim.vvp"

vdd vdd 0 {vdd}
vss vss 0 0
xferix vdd vss rfp rfn lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 test_en rst_n vtarget
+ code0 code1 code2 code3 code4 done in_range ferix

* static pins; the host releases reset after power-up, test_en stays high
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtest_en test_en 0 {vdd}
vrst_n rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
vvtarget vtarget 0 0.42

* test tone, 28.28 mV of differential EMF is -30 dBm available into 100 ohm
vrfp srfp 0 dc 0 sin(0 14.142m 24.1g)
vrfn srfn 0 dc 0 sin(0 -14.142m 24.1g)
rrfp srfp rfp 50
rrfn srfn rfn 50

* LO, 0 dBm available
vlop slop 0 dc 0 sin(0 0.4472 24.0g)
vlon slon 0 dc 0 sin(0 -0.4472 24.0g)
rlop slop lop 50
rlon slon lon 50

* next stage
rif ifp ifn 2k

.control
set num_threads=1
tran 1p 560n 539.9n 1p
wrdata selftrim.dat v(ifp)-v(ifn) v(done) v(in_range) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
.end
