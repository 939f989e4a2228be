* FERIX IF load: centre-tapped rppd load and the nMOS sinks (second stage of the CMFB amplifier)
.subckt ifload vdd vss ifp ifn ct vcmfb

* load, carries no DC
xrlp ifp ct vss rppd w=1u l=7.5u     $ 2 kohm a side, 1.33 kohm differential with the next stage
xrln ifn ct vss rppd w=1u l=7.5u

* sinks, 250 uA each, long for output resistance and low noise
xmsp ifp vcmfb vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmsn ifn vcmfb vss vss sg13_lv_nmos w=10u l=0.5u ng=2

* wire loads
cwip ifp vss 10f
cwin ifn vss 10f
.ends ifload
