* Dablin instance with its static trim
.include ../ip/dablin.spice
.include ../ip/trim.spice

* trim pins through 50 ohm
Vtd3 ptd3 0 {vdd*floor(trim_d_code/8)}
Vtd2 ptd2 0 {vdd*(floor(trim_d_code/4)-2*floor(trim_d_code/8))}
Vtd1 ptd1 0 {vdd*(floor(trim_d_code/2)-2*floor(trim_d_code/4))}
Vtd0 ptd0 0 {vdd*(trim_d_code-2*floor(trim_d_code/2))}
Vto3 pto3 0 {vdd*floor(trim_o_code/8)}
Vto2 pto2 0 {vdd*(floor(trim_o_code/4)-2*floor(trim_o_code/8))}
Vto1 pto1 0 {vdd*(floor(trim_o_code/2)-2*floor(trim_o_code/4))}
Vto0 pto0 0 {vdd*(trim_o_code-2*floor(trim_o_code/2))}
Rtd3 ptd3 trim_d3 50
Rtd2 ptd2 trim_d2 50
Rtd1 ptd1 trim_d1 50
Rtd0 ptd0 trim_d0 50
Rto3 pto3 trim_o3 50
Rto2 pto2 trim_o2 50
Rto1 pto1 trim_o1 50
Rto0 pto0 trim_o0 50

* pin and wiring capacitance
* Without it each trim gate is a femtofarad behind 50 ohm, a node stiff enough to stall the
* solver during supply ramps. 1 pF still stalled startup at ff_cold with wcs passives.
Ctd3 trim_d3 0 10p
Ctd2 trim_d2 0 10p
Ctd1 trim_d1 0 10p
Ctd0 trim_d0 0 10p
Cto3 trim_o3 0 10p
Cto2 trim_o2 0 10p
Cto1 trim_o1 0 10p
Cto0 trim_o0 0 10p

Xdut rfin rfout vdd12 vdd33 0 trim_d3 trim_d2 trim_d1 trim_d0 trim_o3 trim_o2 trim_o1 trim_o0 tck tdi trst_n tp dablin
