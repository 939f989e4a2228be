* FERIX LNA periphery: input match, collector de-Q, common-mode damping and base bias
.subckt lna vdd vss rfp rfn xp xn bp bn cp cn ecm ccm iref

* input DC blocks
xcinp rfp xp cap_cmim w=25u l=25u    $ 0.94 pF, 7 ohm at 24 GHz, absorbed into Lb
xcinn rfn xn cap_cmim w=25u l=25u

* input shunt, L-match with Lb
* Neutralised, the pair shows about 30 ohm a side at 24 GHz, so the pin capacitance and Lb
* transform it up to 50 ohm.
xshp rfp vss cap_cmim w=10u l=10u    $ 0.15 pF
xshn rfn vss cap_cmim w=10u l=10u

* collector de-Q, sets the tank near 200 ohm at a loaded Q near 4
xrqp vdd cp vss rppd w=2u l=2.2u     $ 320 ohm
xrqn vdd cn vss rppd w=2u l=2.2u

* common-mode damping in the shared emitter and collector returns
* A differential signal sees virtual grounds at ecm and ccm, so only the common mode is damped.
* Without xrccm the cross-coupled capacitors add to C_BC in common mode, and the port's
* common-mode resistance goes negative from 6 to 20 GHz, where Lc is inductive.
xrcm ecm vss vss rppd w=20u l=1u     $ 16.5 ohm, 66 mV at 4 mA
xrccm vdd ccm vss rppd w=30u l=1u    $ 11 ohm, 44 mV at 4 mA

* base bias: Nx=1 reference at the same current density, its emitter degenerated 40 times R_cm
* The reference base resistor is 20 times a side's, so the base-current drops cancel.
xqref iref bref eref vss npn13G2 Nx=1
xrref eref vss vss rppd w=0.5u l=1.2u   $ 660 ohm
xrbref iref bref vss rppd w=0.5u l=110u $ 56 kohm
xrbp iref bp vss rppd w=0.5u l=5.5u    $ 2.9 kohm, 17x the 50 ohm input, little noise
xrbn iref bn vss rppd w=0.5u l=5.5u
xcref iref vss cap_cmim w=20u l=20u    $ 0.6 pF, keeps DAC steps and noise off the bases

.ends lna
