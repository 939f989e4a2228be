* FERIX CMFB first stage: pMOS pair comparing the IF centre tap with vcm_ref
.subckt cmfb vdd vss ct vcm_ref vcmfb ib_cmfb

* tail, 10 uA from the bias sink
xmtd ib_cmfb ib_cmfb vdd vdd sg13_lv_pmos w=4u l=1u
xmt tail ib_cmfb vdd vdd sg13_lv_pmos w=4u l=1u

* pair in weak inversion, source near 0.85 V leaves the tail 0.3 V at 1.14 V
xma da ct tail vdd sg13_lv_pmos w=10u l=0.5u
xmb vcmfb vcm_ref tail vdd sg13_lv_pmos w=10u l=0.5u

* mirror load, output on the vcm_ref side so that a high ct raises the sink gates
xmla da da vss vss sg13_lv_nmos w=2u l=1u
xmlb vcmfb da vss vss sg13_lv_nmos w=2u l=1u

* Miller capacitor around the sinks
xcm ct vcmfb cap_cmim w=14u l=14u     $ 0.3 pF
.ends cmfb
