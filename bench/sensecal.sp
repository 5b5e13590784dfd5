Dablin calibration read: sense resistor from a forced current, then both stage currents
.include dut.spice

.option method=gear reltol=1e-4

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
rtck tck_src tck 50
rtdi tdi_src tdi 50
rtrst trst_src trst_n 50
vtrst trst_src 0 pwl(0n 0 19000n 0 19001n {vdd} 20000n {vdd} 20001n 0 20200n 0 20201n {vdd} 28000n {vdd} 28001n 0
+ 28200n 0 28201n {vdd} 36000n {vdd} 36001n 0 36200n 0 36201n {vdd} 44000n {vdd} 44001n 0 44200n 0
+ 44201n {vdd})
vtck tck_src 0 pwl(0n 0 20300n 0 20301n {vdd} 20350n {vdd} 20351n 0 20400n 0 20401n {vdd} 20450n {vdd} 20451n 0
+ 20500n 0 20501n {vdd} 20550n {vdd} 20551n 0 20600n 0 20601n {vdd} 20650n {vdd} 20651n 0 20700n 0
+ 20701n {vdd} 20750n {vdd} 20751n 0 20800n 0 20801n {vdd} 20850n {vdd} 20851n 0 20900n 0 20901n
+ {vdd} 20950n {vdd} 20951n 0 21000n 0 21001n {vdd} 21050n {vdd} 21051n 0 28300n 0 28301n {vdd}
+ 28350n {vdd} 28351n 0 28400n 0 28401n {vdd} 28450n {vdd} 28451n 0 28500n 0 28501n {vdd} 28550n
+ {vdd} 28551n 0 28600n 0 28601n {vdd} 28650n {vdd} 28651n 0 28700n 0 28701n {vdd} 28750n {vdd}
+ 28751n 0 28800n 0 28801n {vdd} 28850n {vdd} 28851n 0 28900n 0 28901n {vdd} 28950n {vdd} 28951n 0
+ 29000n 0 29001n {vdd} 29050n {vdd} 29051n 0 36300n 0 36301n {vdd} 36350n {vdd} 36351n 0 36400n 0
+ 36401n {vdd} 36450n {vdd} 36451n 0 36500n 0 36501n {vdd} 36550n {vdd} 36551n 0 36600n 0 36601n
+ {vdd} 36650n {vdd} 36651n 0 36700n 0 36701n {vdd} 36750n {vdd} 36751n 0 36800n 0 36801n {vdd}
+ 36850n {vdd} 36851n 0 36900n 0 36901n {vdd} 36950n {vdd} 36951n 0 37000n 0 37001n {vdd} 37050n
+ {vdd} 37051n 0 44300n 0 44301n {vdd} 44350n {vdd} 44351n 0 44400n 0 44401n {vdd} 44450n {vdd}
+ 44451n 0 44500n 0 44501n {vdd} 44550n {vdd} 44551n 0 44600n 0 44601n {vdd} 44650n {vdd} 44651n 0
+ 44700n 0 44701n {vdd} 44750n {vdd} 44751n 0 44800n 0 44801n {vdd} 44850n {vdd} 44851n 0 44900n 0
+ 44901n {vdd} 44950n {vdd} 44951n 0 45000n 0 45001n {vdd} 45050n {vdd} 45051n 0)
vtdi tdi_src 0 pwl(0n 0 20350n 0 20351n {vdd} 20850n {vdd} 20851n 0 20950n 0 20951n {vdd} 28250n {vdd} 28251n 0
+ 28350n 0 28351n {vdd} 36250n {vdd} 36251n 0 36350n 0 36351n {vdd} 36750n {vdd} 36751n 0 36850n 0
+ 36851n {vdd} 36950n {vdd} 36951n 0 44350n 0 44351n {vdd} 44750n {vdd} 44751n 0 44850n 0 44851n
+ {vdd})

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
