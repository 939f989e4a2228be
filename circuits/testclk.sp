* FERIX test clock, IF limiter to CMOS
.subckt testclk vdd vss ifp ifn test_en ib_clk clk

* enable
xmeninp enb test_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmeninn enb test_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* bias, 10 uA in, gated to the tails
xmdiode ib_clk ib_clk vss vss sg13_lv_nmos w=2u l=1u ng=1
xmpassn ib_clk test_en biasn vss sg13_lv_nmos w=1u l=0.13u ng=1
xmpassp ib_clk enb biasn vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmoff biasn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* IF coupling, gates biased 0.2 V under vdd
* The drop keeps the first pair out of triode at ff_hot, where its V_GS falls to about 0.3 V.
xmgate vgate ib_clk vss vss sg13_lv_nmos w=2u l=1u ng=1
xrgate vdd vgate vss rppd w=0.5u l=38.5u b=0    $ 20 kohm
xccp ifp inp cap_cmim w=18u l=18u
xccn ifn inn cap_cmim w=18u l=18u
xrbp inp vgate vss rppd w=0.5u l=196.7u b=0
xrbn inn vgate vss rppd w=0.5u l=196.7u b=0

* first stage, gain near 3.5
* Its tail runs in both modes because an idle pair has a lower gate capacitance, which would change the IF load with test_en.
* The 5 % wider left device gives 3 to 4 mV of input offset, which holds clk low with no IF.
xmt1 tail1 ib_clk vss vss sg13_lv_nmos w=2u l=1u ng=1
xm1p out1n inp tail1 vss sg13_lv_nmos w=8.4u l=0.5u ng=2
xm1n out1p inn tail1 vss sg13_lv_nmos w=8u l=0.5u ng=2
xrl1p out1p vdd vss rppd w=0.5u l=78.5u b=0
xrl1n out1n vdd vss rppd w=0.5u l=78.5u b=0

* second stage, gain near 3
xmt2 tail2 biasn vss vss sg13_lv_nmos w=2u l=1u ng=1
xm2p out2n out1p tail2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xm2n out2p out1n tail2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xrl2p out2p vdd vss rppd w=0.5u l=78.5u b=0
xrl2n out2n vdd vss rppd w=0.5u l=78.5u b=0

* mirror-loaded stage to single ended
xmt3 tail3 biasn vss vss sg13_lv_nmos w=2u l=1u ng=1
xm3p mirror out2p tail3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xm3n out3 out2n tail3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xmld3 mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmlo3 out3 mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

* rail-to-rail stage, twice the mirror device against one 10 uA sink
xmcs out4 out3 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xmsink out4 biasn vss vss sg13_lv_nmos w=2u l=1u ng=1
xmhold out4 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* gate with test_en and drive
xmnap1 gated out4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmnap2 gated test_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmnan1 gated out4 stack vss sg13_lv_nmos w=1u l=0.13u ng=1
xmnan2 stack test_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmdrp clk gated vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmdrn clk gated vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends testclk
