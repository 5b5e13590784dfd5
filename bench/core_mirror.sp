* dablin_core mirror ratios at trim code 8, the core alone
.include ../ip/core.spice
.param iref1=337u iref2=419u

Xcore g1 d1 g2 d3 vcas mid vg1 vg2 trim_d3_hv trim_d2_hv trim_d1_hv trim_d0_hv trim_d3_n trim_d2_n trim_d1_n trim_d0_n
+ trim_o3_hv trim_o2_hv trim_o1_hv trim_o0_hv trim_o3_n trim_o2_n trim_o1_n trim_o0_n 0 dablin_core

* drains held at their supplies through 0.2 ohm
Vd1 pd1 0 {vdd}
Rd1 pd1 d1 0.2
Vd3 pd3 0 {vdd33}
Rd3 pd3 d3 0.2

* reference currents into the mirror gates, fed on to the RF gates as the chain's rppd do
Iref1 0 vg1 {iref1}
Iref2 0 vg2 {iref2}
Rfeed1 vg1 g1 500
Rfeed2 vg2 g2 2k

* cascode gate 0.46 V under vdd33 through 7.8 kohm
Vcas pcas 0 {vdd33 - 0.46}
Rcas pcas vcas 7.8k

* code 8 on both trims through 50 ohm
* The trim passes take their gates from the cascode rail, here vcas's own source.
Vhigh phigh 0 {vdd}
Rtd3 pcas trim_d3_hv 50
Rtd2 trim_d2_hv 0 50
Rtd1 trim_d1_hv 0 50
Rtd0 trim_d0_hv 0 50
Rtd3n trim_d3_n 0 50
Rtd2n phigh trim_d2_n 50
Rtd1n phigh trim_d1_n 50
Rtd0n phigh trim_d0_n 50
Rto3 pcas trim_o3_hv 50
Rto2 trim_o2_hv 0 50
Rto1 trim_o1_hv 0 50
Rto0 trim_o0_hv 0 50
Rto3n trim_o3_n 0 50
Rto2n phigh trim_o2_n 50
Rto1n phigh trim_o1_n 50
Rto0n phigh trim_o0_n 50

.control
set num_threads=1
op
let drv = -i(vd1)/@iref1[dc]
let out = -i(vd3)/@iref2[dc]
echo "mirror_drv = $&drv"
echo "mirror_out = $&out"
.endc
.end
