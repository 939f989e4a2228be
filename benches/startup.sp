* FERIX bias start-up on a 10 us supply ramp and on a 100 ns supply step
vdd vdd 0 pwl(0 0 10u {vdd})
xb vdd 0 fold dac lo cmfb det clk vgq vcm bias

* sinks held at vdd - 0.5 V, sources at 0.5 V, as the blocks' diodes hold them
vfold vdd fold 0.5
vdac vdd dac 0.5
vcmfb vdd cmfb 0.5
vdet vdd det 0.5
vlo lo 0 0.5
vclk clk 0 0.5

* second copy on its own supply, stepped
vdd_step vdd_step 0 pwl(0 0 100n {vdd})
xb_step vdd_step 0 fold_step dac_step lo_step cmfb_step det_step clk_step vgq_step vcm_step bias
vfold_step vdd_step fold_step 0.5
vdac_step vdd_step dac_step 0.5
vcmfb_step vdd_step cmfb_step 0.5
vdet_step vdd_step det_step 0.5
vlo_step lo_step 0 0.5
vclk_step clk_step 0 0.5

.control
set num_threads=1
tran 10n 20u
let idet = i(vdet)
meas tran ifin find idet at=19.9u
meas tran ifold find i(vfold) at=19.9u
meas tran vgq_v find v(vgq) at=19.9u
meas tran vcm_ref_v find v(vcm) at=19.9u

* from vdd at 90 % (9 us) until the copy stays within 5 % of its final value
let err = abs(idet/ifin - 1)
meas tran tlast when err=0.05 cross=last
* A core that never starts prints no figure, which fails the row.
if ifin > 2u
  let settle_us = (tlast - 9u)*1e6
  if settle_us < 0
    let settle_us = 0
  end
  let unit_ua = ifin*1e6
  print settle_us unit_ua vgq_v vcm_ref_v
else
  echo "the beta-multiplier did not start"
end

* step, from vdd at 90 % (90 ns)
let idet_step = i(vdet_step)
meas tran ifin_step find idet_step at=19.9u
let err_step = abs(idet_step/ifin_step - 1)
meas tran tlast_step when err_step=0.05 cross=last
if ifin_step > 2u
  let step_settle_us = (tlast_step - 90n)*1e6
  if step_settle_us < 0
    let step_settle_us = 0
  end
  print step_settle_us
else
  echo "the beta-multiplier did not start on the supply step"
end
.endc
.end
