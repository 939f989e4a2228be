* FERIX supply power in receive mode at code 16, RF -40 dBm and LO 0 dBm
.include $ROOT/circuits/ferix.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param trim_vvp="$ROOT/build/rtl/trim_sar_sim.vvp"

vdd vdd 0 {vdd}
vss vss 0 0
xferix vdd vss rfp rfn lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 test_en rst_n vtarget
+ code0 code1 code2 code3 code4 done in_range ferix

* pins, code 16
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}
vtest_en test_en 0 0
vrst_n rst_n 0 {vdd}
vvtarget vtarget 0 0.42

* RF, 8.944 mV of differential EMF is -40 dBm available into 100 ohm
vrfp srfp 0 dc 0 sin(0 4.472m 24.1g)
vrfn srfn 0 dc 0 sin(0 -4.472m 24.1g)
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
tran 1p 40n 19.9n 1p
meas tran supply_a avg i(vdd) from=20n to=40n
let total_mw = -1000 * v(vdd)[0] * supply_a
print total_mw
.endc
.end
