* FERIX LNA-current trim DAC, 0.3 to 2 times the code-16 current
.subckt trim_dac vdd vss ib_dac b0 b1 b2 b3 b4 iout

* reference diode, 10 uA on 9 fingers
* A finger is 2u/1u at 1.11 uA, moderate inversion, so the copies keep saturation at 0.19 V.
xmref ib_dac ib_dac vdd vdd sg13_lv_pmos w=18u l=1u ng=9
xcref ib_dac vdd cap_cmim w=15u l=15u

* bit inverters
xmi0p b0n b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi0n b0n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi1p b1n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi1n b1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi2p b2n b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi2n b2n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi3p b3n b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi3n b3n b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi4p b4n b4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi4n b4n b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* current cells, 1.11 uA a finger, always on
xcbase iout ib_dac vdd vdd sg13_lv_pmos w=54u l=1u ng=27
xc0 d0 ib_dac vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xc1 d1 ib_dac vdd vdd sg13_lv_pmos w=16u l=1u ng=8
xc2 d2 ib_dac vdd vdd sg13_lv_pmos w=32u l=1u ng=16
xc3 d3 ib_dac vdd vdd sg13_lv_pmos w=64u l=1u ng=32
xc4 d4 ib_dac vdd vdd sg13_lv_pmos w=126u l=1u ng=63
xca0 da0 ib_dac vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xca1 da1 ib_dac vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xca2 da2 ib_dac vdd vdd sg13_lv_pmos w=16u l=1u ng=8
xca3 da3 ib_dac vdd vdd sg13_lv_pmos w=32u l=1u ng=16

* steering switches, 0.5 um a finger, so the drop stays under 5 mV of the 0.19 V headroom
xso0 d0 b0n iout vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsd0 d0 b0 vss vdd sg13_lv_pmos w=2u l=0.13u ng=1
xso1 d1 b1n iout vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsd1 d1 b1 vss vdd sg13_lv_pmos w=4u l=0.13u ng=1
xso2 d2 b2n iout vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsd2 d2 b2 vss vdd sg13_lv_pmos w=8u l=0.13u ng=1
xso3 d3 b3n iout vdd sg13_lv_pmos w=16u l=0.13u ng=1
xsd3 d3 b3 vss vdd sg13_lv_pmos w=16u l=0.13u ng=1
xso4 d4 b4n iout vdd sg13_lv_pmos w=31.5u l=0.13u ng=1
xsd4 d4 b4 vss vdd sg13_lv_pmos w=31.5u l=0.13u ng=1

* AND cells, b4 switch first, then the low bit
xsao0 da0 b4n ea0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsad0 da0 b4 vss vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsbo0 ea0 b0n iout vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsbd0 ea0 b0 vss vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsao1 da1 b4n ea1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsad1 da1 b4 vss vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsbo1 ea1 b1n iout vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsbd1 ea1 b1 vss vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsao2 da2 b4n ea2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsad2 da2 b4 vss vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsbo2 ea2 b2n iout vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsbd2 ea2 b2 vss vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsao3 da3 b4n ea3 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsad3 da3 b4 vss vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsbo3 ea3 b3n iout vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsbd3 ea3 b3 vss vdd sg13_lv_pmos w=8u l=0.13u ng=1

* wire estimates
cwbias ib_dac vss 20f
cwout iout vss 20f
.ends trim_dac
