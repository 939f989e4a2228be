* FERIX trim DAC output current into the LNA base bias at codes 0, 16, 24 and 31
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0

vdd vdd 0 {vdd}
vss vss 0 0
vdac0 dac0 0 {vdd*bit0}
vdac1 dac1 0 {vdd*bit1}
vdac2 dac2 0 {vdd*bit2}
vdac3 dac3 0 {vdd*bit3}
vdac4 dac4 0 {vdd*bit4}

* ammeters on the DAC reference and output
xbias vdd vss ib_fold ib_dac ib_lo ib_cmfb vdd vss vgq vcm_ref bias
vref_meter ib_dac_cell ib_dac 0
xdac vdd vss ib_dac_cell dac0 dac1 dac2 dac3 dac4 iout trim_dac
vout_meter iout iref 0
xlna vdd vss rfp rfn xp xn bp bn cp cn ecm ccm iref lna
xcore vdd vss bp bn ep en cp cn gp gn vgq ib_fold ifp ifn ct vcmfb ferix_core
xcoils xp xn bp bn ep en ecm cp cn ccm coils
xcmfb vdd vss ct vcm_ref vcmfb ib_cmfb cmfb
xlobuf vdd vss lop lon gp gn ib_lo lobuf
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 50
rlon lon 0 50
rif ifp ifn 2k

.control
set num_threads=1

* code 0, 27 units of the nine-finger reference
op
let units = 27
let iout_ua_0 = i(vout_meter)*1e6
let error_pct_0 = (i(vout_meter)/(i(vref_meter)*units/9) - 1)*100
let headroom_v_0 = v(vdd) - v(iout)
print iout_ua_0 error_pct_0 headroom_v_0
set code0_ua = $&iout_ua_0

* code 16, 90 units
alterparam bit4=1
reset
op
let units = 90
let iout_ua_16 = i(vout_meter)*1e6
let error_pct_16 = (i(vout_meter)/(i(vref_meter)*units/9) - 1)*100
let headroom_v_16 = v(vdd) - v(iout)
print iout_ua_16 error_pct_16 headroom_v_16
set code16_ua = $&iout_ua_16

* code 24, 138 units
alterparam bit3=1
reset
op
let units = 138
let iout_ua_24 = i(vout_meter)*1e6
let error_pct_24 = (i(vout_meter)/(i(vref_meter)*units/9) - 1)*100
let headroom_v_24 = v(vdd) - v(iout)
print iout_ua_24 error_pct_24 headroom_v_24

* code 31, 180 units
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
reset
op
let units = 180
let iout_ua_31 = i(vout_meter)*1e6
let error_pct_31 = (i(vout_meter)/(i(vref_meter)*units/9) - 1)*100
let headroom_v_31 = v(vdd) - v(iout)
let reference_ua = i(vref_meter)*1e6
print iout_ua_31 error_pct_31 headroom_v_31 reference_ua

* trim span against code 16, 0.3 and 2 ideally
let bottom_ratio = $code0_ua/$code16_ua
let top_ratio = iout_ua_31/$code16_ua
print bottom_ratio top_ratio
.endc
.end
