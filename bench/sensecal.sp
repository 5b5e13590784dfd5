Dablin calibration read: sense resistor from a forced current, then both stage currents
.include dut.spice

* KLU, ngspice's other sparse solver: the bench's figures at tt read the same as with its own
* solver, in about three quarters of the time
.option method=gear reltol=1e-4 klu

* Stage current over vs/R_cal for each sense block, from its device and unit counts: the
* replica ratio times the pmos mirror ratio over the four rsense units.
.param ratio1={20*1/4} ratio2={50*2/4}
.csparam ratio1={ratio1} ratio2={ratio2}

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
* The current is forced only while code 5 or 7 is selected, since the idle pull-down is weak.
* It is kept small so vcal stays within about 40 mV of vss, where channel 7's on-resistance
* matches channel 5's. At 100 uA their difference adds 0.6% to R_cal at ss_hot, at 300 uA 2.8%.
.param iforce=30u
.csparam iforce={iforce}
rtester tp 0 10meg
ctester tp 0 10p
itester 0 tp pwl(0u 0 24u 0 24.1u {iforce} 27.6u {iforce} 27.7u 0 29.5u 0 29.6u {iforce} 35.6u {iforce} 35.7u 0)
.include tester_sensecal.spice

.control
set num_threads=1
save v(tp) l.xdut.xl1.l1#branch l.xdut.xl3.l1#branch
tran 10n 52u 0 20n

* Readings
meas tran tp_zero avg v(tp) from=23u to=24u
meas tran tp_vss avg v(tp) from=26.5u to=27.5u
meas tran tp_cal avg v(tp) from=34.5u to=35.5u
meas tran tp_vs1 avg v(tp) from=42.5u to=43.5u
meas tran tp_vs2 avg v(tp) from=50.5u to=51.5u
* Stage currents from the coils that feed the drains, their only DC path
meas tran idrv avg l.xdut.xl1.l1#branch from=42.5u to=43.5u
meas tran iout avg l.xdut.xl3.l1#branch from=50.5u to=51.5u

* Calibration
let cal_r_ohm = (tp_cal - tp_vss)/iforce
let i_drv_inferred_ma = 1000*ratio1*(tp_vs1 - tp_zero)/cal_r_ohm
let i_out_inferred_ma = 1000*ratio2*(tp_vs2 - tp_zero)/cal_r_ohm
let i_drv_actual_ma = 1000*abs(idrv)
let i_out_actual_ma = 1000*abs(iout)
let err_drv_pct = 100*abs(i_drv_inferred_ma/i_drv_actual_ma - 1)
let err_out_pct = 100*abs(i_out_inferred_ma/i_out_actual_ma - 1)
let cal_err_pct = (err_drv_pct + err_out_pct + abs(err_drv_pct - err_out_pct))/2
print cal_r_ohm i_drv_inferred_ma i_drv_actual_ma i_out_inferred_ma i_out_actual_ma
print err_drv_pct err_out_pct cal_err_pct
.endc
.end
