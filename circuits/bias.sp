* FERIX bias: weak-inversion beta-multiplier and its copies
.subckt bias vdd vss ib_fold ib_dac ib_lo ib_cmfb ib_det ib_clk vgq vcm_ref

* beta-multiplier core, K = 8
* The nMOS pair is 4 um long because at 1 um DIBL in weak inversion moves the current by half.
xmp1 vp vp vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xmp2 vn vp vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xmn1 vp vn sr vss sg13_lv_nmos w=320u l=4u ng=32
xmn2 vn vn vss vss sg13_lv_nmos w=40u l=4u ng=4
xr sr vss vss rppd w=2u l=63u b=0     $ 8.3 kohm, 10 uA at tt

* start-up, off once the loop runs
* Needed at ss_cold, where the off state is stable (10 pA after 20 us without it).
xms1 st vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1   $ weak pull-up, well under 1 uA
xms2 st vn vss vss sg13_lv_nmos w=10u l=1u ng=1       $ outruns xms1 once vn is up
xms3 vp st vn vss sg13_lv_nmos w=1u l=0.5u ng=1

* sink mirror in strong inversion, 8 um long to keep the copies flat with drain voltage
xmp3 nb vp vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xmnb nb nb vss vss sg13_lv_nmos w=2u l=8u ng=1

* sinks, 10 uA a 2 um device, 25 uA as 2 + 2 + 1 um
xfold1 ib_fold nb vss vss sg13_lv_nmos w=2u l=8u ng=1
xfold2 ib_fold nb vss vss sg13_lv_nmos w=2u l=8u ng=1
xfold3 ib_fold nb vss vss sg13_lv_nmos w=1u l=8u ng=1
xdac ib_dac nb vss vss sg13_lv_nmos w=2u l=8u ng=1
xcmfb ib_cmfb nb vss vss sg13_lv_nmos w=2u l=8u ng=1
xdet ib_det nb vss vss sg13_lv_nmos w=2u l=8u ng=1

* sources, 5 uA a 4 um finger
xlo ib_lo vp vdd vdd sg13_lv_pmos w=20u l=4u ng=5
xclk ib_clk vp vdd vdd sg13_lv_pmos w=8u l=4u ng=2

* quad gate replica, one finger of the quad fed by a folding-source replica
xrh vdd qs vss rppd w=1u l=97u b=0
xquad vgq vgq qs vdd sg13_lv_pmos w=5u l=0.13u ng=1
xqsink vgq nb vss vss sg13_lv_nmos w=2u l=8u ng=1

* IF common-mode reference, 3/8 of vdd from 204 kohm
xcm1 vdd c1 vss rppd w=0.5u l=50u b=0
xcm2 c1 c2 vss rppd w=0.5u l=50u b=0
xcm3 c2 c3 vss rppd w=0.5u l=50u b=0
xcm4 c3 c4 vss rppd w=0.5u l=50u b=0
xcm5 c4 vcm_ref vss rppd w=0.5u l=50u b=0
xcm6 vcm_ref c6 vss rppd w=0.5u l=50u b=0
xcm7 c6 c7 vss rppd w=0.5u l=50u b=0
xcm8 c7 vss vss rppd w=0.5u l=50u b=0

* wire estimates
cwfold ib_fold vss 10f
cwdac ib_dac vss 10f
cwlo ib_lo vss 10f
cwcmfb ib_cmfb vss 10f
cwdet ib_det vss 10f
cwclk ib_clk vss 10f
cwvgq vgq vss 10f
cwcm vcm_ref vss 10f
.ends bias
