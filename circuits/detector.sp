* FERIX IF detector with vtarget replica
.subckt detector vdd vss ifp ifn vtarget sel_lo sel_hi ib_det outp outn

* bias mirror, 10 uA in, 80 uA shared tail
xmbias ib_det ib_det vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmtail1 source ib_det vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmtail2 source ib_det vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmtail3 source ib_det vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmtail4 source ib_det vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* vtarget divider, 60 kohm, centre tap at 0.88 vtarget
* The target tap is 0.904 vtarget/10, not 0.1, because the coupling loss and the compression
* of the squarer at 60 mV are seen by the IF cell only. Lengths include 0.27 um for the two heads.
xrtop vtarget phi vss rppd w=1u l=15.18u b=0
xrph phi pmid vss rppd w=1u l=1.716u b=0
xrpm pmid plo vss rppd w=1u l=1.401u b=0
xrpl plo centre vss rppd w=1u l=8.593u b=0
xrnl centre nlo vss rppd w=1u l=8.593u b=0
xrnm nlo nmid vss rppd w=1u l=1.401u b=0
xrnh nmid nhi vss rppd w=1u l=1.716u b=0
xrbot nhi vss vss rppd w=1u l=192.26u b=0

* tap select, both selects low picks the target tap
xmnorp1 norx sel_lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmnorp2 enmid sel_hi norx vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmnorn1 enmid sel_lo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnorn2 enmid sel_hi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmslp plo sel_lo refp vss sg13_lv_nmos w=1u l=0.13u ng=1
xmsln nlo sel_lo refn vss sg13_lv_nmos w=1u l=0.13u ng=1
xmsmp pmid enmid refp vss sg13_lv_nmos w=1u l=0.13u ng=1
xmsmn nmid enmid refn vss sg13_lv_nmos w=1u l=0.13u ng=1
xmshp phi sel_hi refp vss sg13_lv_nmos w=1u l=0.13u ng=1
xmshn nhi sel_hi refn vss sg13_lv_nmos w=1u l=0.13u ng=1

* IF coupling, gates biased at the divider centre
* Rg and Cc are kept small. The gate capacitance rectifies a little of the IF into a common-mode
* step at every change of amplitude, and the cell reads it as signal until Rg (Cc + Cg) has settled.
* Rg sets the IF load (30 kohm differential with the gates).
xccp ifin_p gatep cap_cmim w=25.8u l=25.8u
xccn ifin_n gaten cap_cmim w=25.8u l=25.8u

* input low-pass, pole near 1.6 GHz
* The IF nodes carry about 35 mV of common-mode ripple at twice the LO, which the squarer
* reads as signal and the replica never sees. It costs 0.02 dB at 100 MHz.
xrfp ifp ifin_p vss rppd w=1u l=1.65u b=0    $ 500 ohm
xrfn ifn ifin_n vss rppd w=1u l=1.65u b=0
xcfp ifin_p vss cap_cmim w=11.5u l=11.5u      $ 0.2 pF
xcfn ifin_n vss cap_cmim w=11.5u l=11.5u
xrgp gatep centre vss rppd w=0.5u l=29.5u b=0
xrgn gaten centre vss rppd w=0.5u l=29.5u b=0

* squarer cells on one source node, 10 uA a device near weak inversion
* Short devices (5 um2) keep the gate load small next to Cc, at some cost in matching.
xmdetp sqdet gatep source source sg13_lv_pmos w=20u l=0.25u ng=4
xmdetn sqdet gaten source source sg13_lv_pmos w=20u l=0.25u ng=4
xmrepp sqrep refp source source sg13_lv_pmos w=20u l=0.25u ng=4
xmrepn sqrep refn source source sg13_lv_pmos w=20u l=0.25u ng=4
xmref vss centre source source sg13_lv_pmos w=80u l=0.25u ng=16

* loads, 20 uA into 25 kohm
xrldet sqdet vss vss rppd w=1u l=97u b=0
xrlrep sqrep vss vss rppd w=1u l=97u b=0

* output filter, poles near 18 and 44 MHz with the comparator input
* The load resistor times the comparator input splits the poles, so they can't both sit at 25 MHz.
xc1det sqdet vss cap_cmim w=11.5u l=11.5u
xc1rep sqrep vss cap_cmim w=11.5u l=11.5u
xr2det sqdet outp vss rppd w=0.5u l=300u b=0
xr2rep sqrep outn vss rppd w=0.5u l=300u b=0

* wire estimates
cwoutp outp vss 5f
cwoutn outn vss 5f
.ends detector
