Dablin tester's DC reading: the zero, the calibration resistor, then every bias and sense channel
.include dut.spice

* KLU, as in sensecal
.option method=gear reltol=1e-4 klu

* Stage current over vs/R_cal for each sense block, as sensecal infers it
.param ratio1={20*1/4} ratio2={50*2/4}
.csparam ratio1={ratio1} ratio2={ratio2}
.csparam code_d={trim_d_code} code_o={trim_o_code}

* Supplies
vsup12 vdd12_src 0 pwl(0 0 2u {vdd})
rsup12 vdd12_src vdd12 0.2
vsup33 vdd33_src 0 pwl(0 0 2u {vdd33})
rsup33 vdd33_src vdd33 0.2

* RF ports idle
vrfin rfin_src 0 0
rrfin rfin_src rfin 50
rrfout rfout 0 50

* Tester
* A word every 4 us from 20 us (idle, 5, 7, 0, 1, 2, 3, 4), each read as tp's mean over 3.0-3.5 us
* into its slot, 1.95 us after its frame ends. In 8 us slots at the five corners and the seven
* crossings tp came within 0.1 mV of its value at the slot's end at most 0.46 us after the frame
* on every channel but vcas, where the 2 kohm low-pass and the cascode bias took 1.24-1.66 us
* (ss_hot slowest) to recharge the tester's 10 pF. The 4 us readings matched the 8 us ones
* within 7 uV at all twelve.
* The current is forced only while code 5 or 7 is selected, as in sensecal.
.param iforce=30u
.csparam iforce={iforce}
rtester tp 0 10meg
ctester tp 0 10p
itester 0 tp pwl(0u 0 25.1u 0 25.2u {iforce} 27.6u {iforce} 27.7u 0 29.1u 0 29.2u {iforce} 31.6u {iforce} 31.7u 0)
.include tester_trimread.spice

.control
set num_threads=1
save v(tp) v(xdut.vg1) v(xdut.vg2) v(xdut.vs1) v(xdut.vs2) v(xdut.vcasdc) v(xdut.vcal) l.xdut.xl1.l1#branch l.xdut.xl3.l1#branch
tran 10n 52u 0 20n

* Readings
meas tran tp_zero avg v(tp) from=23u to=23.5u
meas tran tp_vss avg v(tp) from=27u to=27.5u
meas tran tp_cal avg v(tp) from=31u to=31.5u
meas tran tp_vg1 avg v(tp) from=35u to=35.5u
meas tran tp_vg2 avg v(tp) from=39u to=39.5u
meas tran tp_vs1 avg v(tp) from=43u to=43.5u
meas tran tp_vs2 avg v(tp) from=47u to=47.5u
meas tran tp_vcas avg v(tp) from=51u to=51.5u

* Nodes and drain coils while each is read, for comparison only
meas tran node_vcal avg v(xdut.vcal) from=31u to=31.5u
meas tran node_vg1 avg v(xdut.vg1) from=35u to=35.5u
meas tran node_vg2 avg v(xdut.vg2) from=39u to=39.5u
meas tran node_vs1 avg v(xdut.vs1) from=43u to=43.5u
meas tran node_vs2 avg v(xdut.vs2) from=47u to=47.5u
meas tran node_vcasdc avg v(xdut.vcasdc) from=51u to=51.5u
meas tran idrv avg l.xdut.xl1.l1#branch from=43u to=43.5u
meas tran iout avg l.xdut.xl3.l1#branch from=47u to=47.5u

* Calibration
let cal_r_ohm = (tp_cal - tp_vss)/iforce
let i_drv_inferred_ma = 1000*ratio1*(tp_vs1 - tp_zero)/cal_r_ohm
let i_out_inferred_ma = 1000*ratio2*(tp_vs2 - tp_zero)/cal_r_ohm
let i_drv_actual_ma = 1000*abs(idrv)
let i_out_actual_ma = 1000*abs(iout)
let err_drv_pct = 100*abs(i_drv_inferred_ma/i_drv_actual_ma - 1)
let err_out_pct = 100*abs(i_out_inferred_ma/i_out_actual_ma - 1)
let trim_d_code = code_d
let trim_o_code = code_o
print cal_r_ohm i_drv_inferred_ma i_drv_actual_ma i_out_inferred_ma i_out_actual_ma
print err_drv_pct err_out_pct trim_d_code trim_o_code
.endc
.end
