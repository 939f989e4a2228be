* FERIX core: LNA, folded mixer and IF load, the cell that is drawn
.subckt ferix_core vdd vss rfp rfn xp xn bp bn cp cn ep en ecm ccm gp gn ifp ifn ct vcmfb vgq ib_fold iref
xlna vdd vss rfp rfn xp xn bp bn cp cn ep en ecm ccm iref lna
xmixer vdd vss cp cn gp gn ifp ifn vgq ib_fold mixer
xifload vdd vss ifp ifn ct vcmfb ifload
.ends ferix_core
