* FERIX whole circuit in its bench: supplies, pins, RF and LO sources and the next stage
* The deck sets code (trim pins), dac_code (the DAC bits the logic drives), test_en (0 or 1)
* and rf_dbm before including this file.

vdd vdd 0 {vdd}
vss vss 0 0
xferix vdd vss rfp rfn lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 test_en rst_n vtarget
+ code0 code1 code2 code3 code4 done in_range ferix

* pins; the host releases reset after power-up
vtrim0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtest_en test_en 0 {vdd*test_en}
vrst_n rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
vvtarget vtarget 0 0.42

* d_cosim holds its outputs low through the operating point, so the DAC bits are given
* dac_code there, as in a part whose pins and logic have stood long before
.ic v(xferix.dac0)={vdd*(floor(dac_code/1)-2*floor(dac_code/2))}
+ v(xferix.dac1)={vdd*(floor(dac_code/2)-2*floor(dac_code/4))}
+ v(xferix.dac2)={vdd*(floor(dac_code/4)-2*floor(dac_code/8))}
+ v(xferix.dac3)={vdd*(floor(dac_code/8)-2*floor(dac_code/16))}
+ v(xferix.dac4)={vdd*(floor(dac_code/16)-2*floor(dac_code/32))}

* starting guesses for the operating point of the bias core and the LNA bases
.nodeset v(xferix.xanalog.xbias.vp)=0.51 v(xferix.xanalog.xbias.vn)=0.24 v(xferix.xanalog.iref)=0.87
+ v(xferix.xanalog.bp)=0.86 v(xferix.xanalog.bn)=0.86 v(xferix.xanalog.xlna.bref)=0.86

* RF from 50 ohm a side; the EMF is twice the available voltage across 100 ohm
.param rf_half = {sqrt(0.2*pow(10, rf_dbm/10))}
vrfp srfp 0 dc 0 sin(0 {rf_half} 24.1g)
vrfn srfn 0 dc 0 sin(0 {-rf_half} 24.1g)
rrfp srfp rfp 50
rrfn srfn rfn 50

* LO, 0 dBm available
vlop slop 0 dc 0 sin(0 0.4472 24.0g)
vlon slon 0 dc 0 sin(0 -0.4472 24.0g)
rlop slop lop 50
rlon slon lon 50

* next stage
rif ifp ifn 2k
