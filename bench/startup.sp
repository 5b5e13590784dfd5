Start-up of both bias references over supply ramps and orders

.include dut.spice

* Supplies
* One transient holds every case, since the controller's co-simulation runs once per process.
* Each case starts from 50 us with both supplies at 0 V. Ramps are 1 us (fast) and 50 us
* (slow), and the second supply follows the first by its ramp plus 5 us.
vsup33 s33 0 pwl(0u 0 50u 0 51u {vdd33} 87u {vdd33} 88u 0 144u 0 145u {vdd33} 175u {vdd33} 176u 0 226u 0 227u {vdd33} 263u {vdd33} 264u 0 314u 0 364u {vdd33} 449u {vdd33} 450u 0 555u 0 605u {vdd33} 635u {vdd33} 636u 0 686u 0 736u {vdd33} 821u {vdd33} 822u 0 872u 0 873u {vdd33} 909u {vdd33} 910u 0)
rsup33 s33 vdd33 0.2
vsup12 s12 0 pwl(0u 0 56u 0 57u {vdd} 87u {vdd} 88u 0 138u 0 139u {vdd} 175u {vdd} 176u 0 226u 0 227u {vdd} 263u {vdd} 264u 0 369u 0 419u {vdd} 449u {vdd} 450u 0 500u 0 550u {vdd} 635u {vdd} 636u 0 686u 0 736u {vdd} 821u {vdd} 822u 0 872u 0 873u {vdd} 909u {vdd} 910u 0)
rsup12 s12 vdd12 0.2

* Test access idle, RF ports terminated
rtck tck 0 50
rtdi tdi 0 50
rtrst trst_n 0 50
rtester tp 0 10meg
rsource rfin 0 50
rload rfout 0 50


* Forced start
* The last case sinks 50 uA from each reference's pmos gate line for 2 us once both supplies
* are up, which starts its core whatever the start-up circuit does.
ikick1 xdut.xref1.pgate 0 pwl(0 0 875u 0 875.01u 50u 877u 50u 877.01u 0)
ikick2 xdut.xref2.pgate 0 pwl(0 0 875u 0 875.01u 50u 877u 50u 877.01u 0)

.control
set num_threads=1
* KLU, ngspice's other sparse solver: the bench's figures at tt read the same as with its own
* solver, in about three quarters of the time
option method=gear reltol=1e-4 klu
save v(xdut.xref1.vref) v(xdut.xref2.vref) v(xdut.xref1.drive) v(xdut.xref2.drive)
save v(xdut.vcasin) v(xdut.vg1) v(xdut.vg2) v(tp) v(xdut.xmux.rail)
save v(xdut.xmux.xchannel0.on) v(xdut.xmux.onb0) v(xdut.xmux.xchannel1.on) v(xdut.xmux.onb1) v(xdut.xmux.xchannel2.on) v(xdut.xmux.onb2) v(xdut.xmux.xchannel3.on) v(xdut.xmux.onb3) v(xdut.xmux.xchannel4.on) v(xdut.xmux.onb4) v(xdut.xmux.xchannel5.on) v(xdut.xmux.onb5) v(xdut.xmux.xchannel6.on) v(xdut.xmux.onb6) v(xdut.xmux.xchannel7.on) v(xdut.xmux.onb7)
tran 100n 910u

* each reference's current, as the voltage across its rppd
meas tran forced1 avg v(xdut.xref1.vref) from=904u to=909u
meas tran forced2 avg v(xdut.xref2.vref) from=904u to=909u
meas tran fast_vdd33_first1 avg v(xdut.xref1.vref) from=82u to=87u
meas tran fast_vdd33_first2 avg v(xdut.xref2.vref) from=82u to=87u
meas tran fast_vdd12_first1 avg v(xdut.xref1.vref) from=170u to=175u
meas tran fast_vdd12_first2 avg v(xdut.xref2.vref) from=170u to=175u
meas tran fast_together1 avg v(xdut.xref1.vref) from=258u to=263u
meas tran fast_together2 avg v(xdut.xref2.vref) from=258u to=263u
meas tran slow_vdd33_first1 avg v(xdut.xref1.vref) from=444u to=449u
meas tran slow_vdd33_first2 avg v(xdut.xref2.vref) from=444u to=449u
meas tran slow_vdd12_first1 avg v(xdut.xref1.vref) from=630u to=635u
meas tran slow_vdd12_first2 avg v(xdut.xref2.vref) from=630u to=635u
meas tran slow_together1 avg v(xdut.xref1.vref) from=816u to=821u
meas tran slow_together2 avg v(xdut.xref2.vref) from=816u to=821u

* share of the forced current, worse reference of each case
compose end1 values $&fast_vdd33_first1 $&fast_vdd12_first1 $&fast_together1 $&slow_vdd33_first1 $&slow_vdd12_first1 $&slow_together1
compose end2 values $&fast_vdd33_first2 $&fast_vdd12_first2 $&fast_together2 $&slow_vdd33_first2 $&slow_vdd12_first2 $&slow_together2
let pct1 = 100*end1/forced1
let pct2 = 100*end2/forced2
let pct = pct1*(pct1 le pct2) + pct2*(pct2 lt pct1)
let start_fast_vdd33_first_pct = pct[0]
echo "start_fast_vdd33_first_pct = $&start_fast_vdd33_first_pct"
let start_fast_vdd12_first_pct = pct[1]
echo "start_fast_vdd12_first_pct = $&start_fast_vdd12_first_pct"
let start_fast_together_pct = pct[2]
echo "start_fast_together_pct = $&start_fast_together_pct"
let start_slow_vdd33_first_pct = pct[3]
echo "start_slow_vdd33_first_pct = $&start_slow_vdd33_first_pct"
let start_slow_vdd12_first_pct = pct[4]
echo "start_slow_vdd12_first_pct = $&start_slow_vdd12_first_pct"
let start_slow_together_pct = pct[5]
echo "start_slow_together_pct = $&start_slow_together_pct"
* A forced case that did not start would make every share look large, so it reads as 0.
let started = (forced1 gt 0.5)*(forced2 gt 0.5)
let start_pct = vecmin(pct)*started
echo "start_pct = $&start_pct"

* charge left on each core's drive node before each ramp
meas tran left1 max v(xdut.xref1.drive) from=49u to=50u
meas tran left2 max v(xdut.xref1.drive) from=137u to=138u
meas tran left3 max v(xdut.xref1.drive) from=225u to=226u
meas tran left4 max v(xdut.xref1.drive) from=313u to=314u
meas tran left5 max v(xdut.xref1.drive) from=499u to=500u
meas tran left6 max v(xdut.xref1.drive) from=685u to=686u
meas tran left7 max v(xdut.xref2.drive) from=137u to=138u
meas tran left8 max v(xdut.xref2.drive) from=225u to=226u
meas tran left9 max v(xdut.xref2.drive) from=313u to=314u
meas tran left10 max v(xdut.xref2.drive) from=499u to=500u
meas tran left11 max v(xdut.xref2.drive) from=685u to=686u
meas tran left12 max v(xdut.xref2.drive) from=49u to=50u
compose left values $&left1 $&left2 $&left3 $&left4 $&left5 $&left6 $&left7 $&left8 $&left9 $&left10 $&left11 $&left12
let residual_mv = 1000*vecmax(left)
echo "residual_mv = $&residual_mv"

* the mux with vdd33 up and vdd12 still at 0 V
* Every channel must stay off: each pass nmos's gate near vss and each pass pmos's gate near the
* rail. drive is the larger of the two over all eight channels, at every time point.
let drive = v(xdut.xmux.xchannel0.on)
let pdrive = v(xdut.xmux.rail) - v(xdut.xmux.onb0)
let drive = (drive + pdrive + abs(drive - pdrive))/2
let ndrive = v(xdut.xmux.xchannel1.on)
let drive = (drive + ndrive + abs(drive - ndrive))/2
let pdrive = v(xdut.xmux.rail) - v(xdut.xmux.onb1)
let drive = (drive + pdrive + abs(drive - pdrive))/2
let ndrive = v(xdut.xmux.xchannel2.on)
let drive = (drive + ndrive + abs(drive - ndrive))/2
let pdrive = v(xdut.xmux.rail) - v(xdut.xmux.onb2)
let drive = (drive + pdrive + abs(drive - pdrive))/2
let ndrive = v(xdut.xmux.xchannel3.on)
let drive = (drive + ndrive + abs(drive - ndrive))/2
let pdrive = v(xdut.xmux.rail) - v(xdut.xmux.onb3)
let drive = (drive + pdrive + abs(drive - pdrive))/2
let ndrive = v(xdut.xmux.xchannel4.on)
let drive = (drive + ndrive + abs(drive - ndrive))/2
let pdrive = v(xdut.xmux.rail) - v(xdut.xmux.onb4)
let drive = (drive + pdrive + abs(drive - pdrive))/2
let ndrive = v(xdut.xmux.xchannel5.on)
let drive = (drive + ndrive + abs(drive - ndrive))/2
let pdrive = v(xdut.xmux.rail) - v(xdut.xmux.onb5)
let drive = (drive + pdrive + abs(drive - pdrive))/2
let ndrive = v(xdut.xmux.xchannel6.on)
let drive = (drive + ndrive + abs(drive - ndrive))/2
let pdrive = v(xdut.xmux.rail) - v(xdut.xmux.onb6)
let drive = (drive + pdrive + abs(drive - pdrive))/2
let ndrive = v(xdut.xmux.xchannel7.on)
let drive = (drive + ndrive + abs(drive - ndrive))/2
let pdrive = v(xdut.xmux.rail) - v(xdut.xmux.onb7)
let drive = (drive + pdrive + abs(drive - pdrive))/2
meas tran drive_fast max drive from=55.5u to=56u
meas tran drive_slow max drive from=368.5u to=369u
compose drives values $&drive_fast $&drive_slow
let mux_idle_drive_v = vecmax(drives)
echo "mux_idle_drive_v = $&mux_idle_drive_v"

* vcas and tp in the same windows, against vcas with both supplies up
* The trim buffer turns every trim pass on while vdd12 is absent, so vcas stands apart then.
meas tran early_vcas_fast avg v(xdut.vcasin) from=55.5u to=56u
meas tran early_vcas_slow avg v(xdut.vcasin) from=368.5u to=369u
meas tran late_vcas avg v(xdut.vcasin) from=82u to=87u
compose early_vcas values $&early_vcas_fast $&early_vcas_slow
let vcas_unpowered_shift_mv = 1000*vecmax(abs(early_vcas - late_vcas))
echo "vcas_unpowered_shift_mv = $&vcas_unpowered_shift_mv"
meas tran early_tp_fast avg v(tp) from=55.5u to=56u
meas tran early_tp_slow avg v(tp) from=368.5u to=369u
compose early_tp values $&early_tp_fast $&early_tp_slow
let mux_idle_tp_mv = 1000*vecmax(early_tp)
echo "mux_idle_tp_mv = $&mux_idle_tp_mv"
.endc
.end
