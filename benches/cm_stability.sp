* FERIX LNA common-mode port impedance, 0.1 to 100 GHz, at code 16
* Its real part stays positive, so no passive common-mode termination of the port,
* from a short to an open, can make the pair oscillate.
.include $ROOT/circuits/ferix.sp

vdd vdd 0 {vdd}
vss vss 0 0
vdac0 dac0 0 0
vdac1 dac1 0 0
vdac2 dac2 0 0
vdac3 dac3 0 0
vdac4 dac4 0 {vdd}
vvtarget vtarget 0 0.42
vtest_en test_en 0 0
vsel_lo sel_lo 0 0
vsel_hi sel_hi 0 0
xf vdd vss rfp rfn lop lon ifp ifn vtarget test_en dac0 dac1 dac2 dac3 dac4 sel_lo sel_hi cmp clk
+ ferix_analog
rlop lop 0 50
rlon lon 0 50
rif ifp ifn 2k

* one ampere of common-mode current into the joined pins; the pins are DC-blocked on
* chip, so 1 Mohm gives them a DC level without touching their impedance
icmp 0 rfp dc 0 ac 0.5
icmn 0 rfn dc 0 ac 0.5
rdcp rfp 0 1meg
rdcn rfn 0 1meg

.control
set num_threads=1
ac dec 100 0.1g 100g
let rcm = real(v(rfp))
meas ac min_re_zcm_ohm min rcm
print min_re_zcm_ohm
.endc
.end
