* FERIX folded mixer: Cc couplers, pMOS folding sources, pMOS switching quad
.subckt mixer vdd vss cp cn gp gn ifp ifn vgq ib_fold

* couplers, collector current into the fold nodes
xccp cp fp cap_cmim w=5u l=5u     $ 38 fF against the fold-node capacitance sets eta, 13 dB at code 16
xccn cn fn cap_cmim w=5u l=5u

* folding sources, 10 times the 25 uA bias sink
* Same finger as the diode, and L = 0.3 um for output resistance at 0.25 V of headroom.
xmfd ib_fold ib_fold vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1
xmfp fp ib_fold vdd vdd sg13_lv_pmos w=20u l=0.3u ng=10
xmfn fn ib_fold vdd vdd sg13_lv_pmos w=20u l=0.3u ng=10
xcfold ib_fold vdd cap_cmim w=15u l=15u   $ 0.34 pF, filters the mirror gate

* quad, 125 uA a device at rest, inversion coefficient near 1 (gm/Id 17.8 /V)
xm1 ifp gp fp vdd sg13_lv_pmos w=60u l=0.13u ng=12
xm2 ifn gn fp vdd sg13_lv_pmos w=60u l=0.13u ng=12
xm3 ifp gn fn vdd sg13_lv_pmos w=60u l=0.13u ng=12
xm4 ifn gp fn vdd sg13_lv_pmos w=60u l=0.13u ng=12

* gate bias from the replica, high enough not to load the LO tank
xrgp vgq gp vss rppd w=0.5u l=9.5u    $ 5 kohm
xrgn vgq gn vss rppd w=0.5u l=9.5u

* wire loads
cwfp fp vss 10f
cwfn fn vss 10f
cwgp gp vss 10f
cwgn gn vss 10f
.ends mixer
