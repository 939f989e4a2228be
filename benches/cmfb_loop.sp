* FERIX IF common-mode loop gain, broken between the CMFB output and the IF sinks, at code 16
.include $ROOT/circuits/ferix.sp

vdd vdd 0 {vdd}
vss vss 0 0
vdac0 dac0 0 0
vdac1 dac1 0 0
vdac2 dac2 0 0
vdac3 dac3 0 0
vdac4 dac4 0 {vdd}

xbias vdd vss ib_fold ib_dac ib_lo ib_cmfb vdd vss vgq vcm_ref bias
xdac vdd vss ib_dac dac0 dac1 dac2 dac3 dac4 iref trim_dac
xlna vdd vss rfp rfn xp xn bp bn cp cn ecm ccm iref lna
xcore vdd vss bp bn ep en cp cn gp gn vgq ib_fold ifp ifn ct sinks ferix_core
xcoils xp xn bp bn ep en ecm cp cn ccm coils
xcmfb vdd vss ct vcm_ref amp ib_cmfb cmfb
xlobuf vdd vss lop lon gp gn ib_lo lobuf
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 50
rlon lon 0 50
rif ifp ifn 2k

* the amplifier output keeps its real load, a replica of the two sink gates
xloadp ifp_replica amp vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xloadn ifp_replica amp vss vss sg13_lv_nmos w=10u l=0.5u ng=2
vreplica ifp_replica 0 0.45

* loop closed at DC, opened at AC
lbreak amp sinks 1g
cinject inject sinks 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
ac dec 50 1k 100g
let loop = -v(amp)/v(sinks)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac crossover_hz when gain_db=0 fall=1
meas ac phase_at_crossover find phase_deg at=crossover_hz
meas ac dc_gain_db find gain_db at=1k
let pm_deg = 180 + phase_at_crossover
print dc_gain_db crossover_hz pm_deg
.endc
.end
