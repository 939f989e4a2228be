* FERIX LNA coils, lumped with series loss for Q = 12 at 24.1 GHz (R = 2 pi f L / 12)
.subckt coils xp xn bp bn ep en ecm cp cn ccm
* base coils, resonate the input with the pin shunt
lbp xp lbp_r 500p
rbp lbp_r bp 6.31
lbn xn lbn_r 500p
rbn lbn_r bn 6.31

* emitter coils, degeneration for the real input part
lep ep lep_r 80p
rep lep_r ecm 1.01
len en len_r 80p
ren len_r ecm 1.01

* collector coils, tuned with Cc for the extracted collector and fold-node capacitance
* Their centre tap returns to vdd through the LNA's common-mode damping resistor.
lcp ccm lcp_r 290p
rcp lcp_r cp 3.66
lcn ccm lcn_r 290p
rcn lcn_r cn 3.66
.ends coils
