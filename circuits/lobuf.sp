* FERIX LO buffer, npn13G2 CML pair with tuned loads into the quad gates
.subckt lobuf vdd vss lop lon gp gn ib_lo

* DC blocks, the LO source returns to ground through 50 ohm a side
xcblp lop bp cap_cmim w=28u l=28u    $ 1.18 pF
xcbln lon bn cap_cmim w=28u l=28u

* termination, centre tap at the base bias
xrtp bp vb vss rppd w=4u l=0.5u b=0    $ 50 ohm
xrtn bn vb vss rppd w=4u l=0.5u b=0

* bias, 25 uA diode and its copies
xmdiode ib_lo ib_lo vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xmcopy vb ib_lo vss vss sg13_lv_nmos w=4u l=0.5u ng=1

* base bias a fixed drop under vdd
* Set so that the tail keeps about 0.15 V at ss_cold, where V_BE is largest.
xrdrop vdd vb vss rppd w=0.5u l=2u b=0    $ 1.2 kohm, about 40 mV with the base current
xcvb vb vss cap_cmim w=20u l=20u

* tail, 100 fingers of the diode for 2.5 mA
* Wide enough to stay in moderate inversion, so it keeps its current at 0.15 V.
xmtail tail ib_lo vss vss sg13_lv_nmos w=400u l=0.5u ng=100

* pair, two Nx=1 devices a side at about 0.65 mA each
xq1 cp bp tail vss npn13G2 Nx=1
xq2 cp bp tail vss npn13G2 Nx=1
xq3 cn bn tail vss npn13G2 Nx=1
xq4 cn bn tail vss npn13G2 Nx=1

* collector coils, Q = 12 at 24.0 GHz
lcp vdd lcp_r 326p
rcp lcp_r cp 4.10
lcn vdd lcn_r 326p
rcn lcn_r cn 4.10

* de-Q, sets the swing and holds the tank over the corners
xrqp vdd cp vss rppd w=1u l=1.1u b=0    $ 350 ohm
xrqn vdd cn vss rppd w=1u l=1.1u b=0

* gate couplers, more than 5 times the two-gate load of 0.13 pF
xclp cp gp cap_cmim w=22.4u l=22.4u    $ 0.75 pF
xcln cn gn cap_cmim w=22.4u l=22.4u

* wire loads, estimated
cwcp cp vss 5f
cwcn cn vss 5f
.ends lobuf
