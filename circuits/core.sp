* FERIX core: LNA pair, couplers, folding sources, quad and IF load, drawn as one cell
.subckt ferix_core vdd vss bp bn ep en cp cn gp gn vgq ib_fold ifp ifn ct vcmfb

* LNA pair, four Nx=5 devices a side at 0.5 mA (0.1 mA per emitter stripe, f_T near 95 GHz)
xq1 cp bp ep vss npn13G2 Nx=5
xq2 cp bp ep vss npn13G2 Nx=5
xq3 cp bp ep vss npn13G2 Nx=5
xq4 cp bp ep vss npn13G2 Nx=5
xq5 cn bn en vss npn13G2 Nx=5
xq6 cn bn en vss npn13G2 Nx=5
xq7 cn bn en vss npn13G2 Nx=5
xq8 cn bn en vss npn13G2 Nx=5

* neutralisation, base-collector junctions of 15 emitter stripes against the pair's 20, which
* with the 4.6 fF that the drawn wiring adds from each collector to the far base hold 0.88 of C_BC
* Dummy npn13G2 with the emitter on the base, so they never conduct and their C_BC tracks
* the pair's over the hbt corners and temperature. cap_cmim moves with its own corner,
* which left the pair under-neutralised when slow HBTs met small capacitors.
xdnp1 cp bn bn vss npn13G2 Nx=5
xdnp2 cp bn bn vss npn13G2 Nx=5
xdnp3 cp bn bn vss npn13G2 Nx=5
xdnn1 cn bp bp vss npn13G2 Nx=5
xdnn2 cn bp bp vss npn13G2 Nx=5
xdnn3 cn bp bp vss npn13G2 Nx=5

* couplers, collector current into the fold nodes
xccp cp fp cap_cmim w=6.5u l=6.5u   $ 64 fF against the extracted fold node sets eta, 13.5 dB at code 16
xccn cn fn cap_cmim w=6.5u l=6.5u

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

* quad gate bias from the replica, high enough not to load the LO tank
xrgp vgq gp vss rppd w=0.5u l=9.5u    $ 5 kohm
xrgn vgq gn vss rppd w=0.5u l=9.5u

* IF load, carries no DC
xrlp ifp ct vss rppd w=1u l=7.5u     $ 2 kohm a side, 1.33 kohm differential with the next stage
xrln ifn ct vss rppd w=1u l=7.5u

* IF sinks, 250 uA each, second stage of the CMFB amplifier; long for output resistance and low noise
xmsp ifp vcmfb vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmsn ifn vcmfb vss vss sg13_lv_nmos w=10u l=0.5u ng=2
.ends ferix_core
