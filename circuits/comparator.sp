* FERIX clocked comparator
.subckt comparator vdd vss inp inn clk q

* clock phases
xmckp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmckn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* preamp, keeps the latch kickback off the detector outputs
* Self-biased from an rppd, so the load and the bias resistor track and the outputs sit near 0.3 V.
xmbias pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xrbias pbias vss vss rppd w=0.5u l=135u b=0    $ 70 kohm, 10 uA
xmptail ptail pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=2
* Input pair 2 x 8 um2 for about 1.1 mV sigma of offset.
xmpinp preinn inp ptail vdd sg13_lv_pmos w=16u l=0.5u ng=8
xmpinn preinp inn ptail vdd sg13_lv_pmos w=16u l=0.5u ng=8
xrlp preinp vss vss rppd w=0.5u l=58u b=0    $ 30 kohm
xrln preinn vss vss rppd w=0.5u l=58u b=0

* second pole of the detector filter, near 25 MHz with the preamp load
* It sits behind the preamp so that the latch kickback lands on 0.1 pF at the preamp's
* gain rather than on the detector outputs.
xrfp preinp latp vss rppd w=0.5u l=13.6u b=0    $ 7 kohm
xrfn preinn latn vss rppd w=0.5u l=13.6u b=0
xcfp latp vss cap_cmim w=8.2u l=8.2u
xcfn latn vss cap_cmim w=8.2u l=8.2u

* StrongARM core, evaluates while clk is high
* Latch pair 8 um2 a device. Its own offset still reaches about 3 mV at the comparator's
* inputs through the preamp gain of 4 (comparator alone, eight seeds at tt).
xmtail tail clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xminp nodep latp tail vdd sg13_lv_pmos w=16u l=0.5u ng=8
xminn noden latn tail vdd sg13_lv_pmos w=16u l=0.5u ng=8
xmlatp outp outn nodep vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmlatn outn outp noden vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmregp outp outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmregn outn outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* reset to vss while clk is low
xmrsp outp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrsn outn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrsnp nodep clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrsnn noden clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* output inverters
* The set-reset latch is driven through inverters so that the latch outputs see the same load whatever the latch holds. Driven directly, the latch state pulled the next decision by more than 0.5 mV.
xmipp outpb outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmipn outpb outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xminp2 outnb outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xminn2 outnb outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* NAND set-reset latch, set by outn (inp above inn)
xmsp1 qi outnb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsp2 qi qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsn1 qi outnb qx vss sg13_lv_nmos w=1u l=0.13u ng=1
xmsn2 qx qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmrp1 qb outpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmrp2 qb qi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmrn1 qb outpb qbx vss sg13_lv_nmos w=1u l=0.13u ng=1
xmrn2 qbx qi vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* output buffer
xmbp q qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmbn q qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends comparator
