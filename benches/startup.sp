* FERIX bias start-up on a 10 us supply ramp
vdd vdd 0 pwl(0 0 10u {vdd})
xb vdd 0 fold dac lo cmfb det clk vgq vcm bias

* sinks held at vdd - 0.5 V, sources at 0.5 V, as the blocks' diodes hold them
vfold vdd fold 0.5
vdac vdd dac 0.5
vcmfb vdd cmfb 0.5
vdet vdd det 0.5
vlo lo 0 0.5
vclk clk 0 0.5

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
.endc
.end
