Bias references into their mirror loads, and both replica senses in the whole IP

.include dut.spice

* Supplies
vsup33 s33 0 pwl(0 0 10u {vdd33})
rsup33 s33 vdd33 0.2
vsup12 s12 0 pwl(0 0 10u {vdd})
rsup12 s12 vdd12 0.2

* References alone, each into a mirror diode like the core's
xref1 out1 vdd33 0 bias_ref n=4
xref2 out2 vdd33 0 bias_ref n=5
vmeter1 out1 load1 0
vmeter2 out2 load2 0
xdiode1 load1 load1 0 0 sg13_lv_nmos w=22u l=0.13u ng=8
xdiode2 load2 load2 0 0 sg13_hv_nmos w=4u l=0.45u ng=1
xdecap1 load1 0 cap_cmim w=115u l=115u
xdecap2 load2 0 cap_cmim w=115u l=115u

* Whole IP at its trim, test access idle, RF ports terminated
rtck tck 0 50
rtdi tdi 0 50
rtrst trst_n 0 50
rtester tp 0 10meg
rsource rfin 0 50
rload rfout 0 50

* Calibration resistor, as the tester reads it through code 7
ical 0 xdut.vcal 100u

* Coil copies
* Each stage's current is read from the drop across its coil, whose DC resistance is
* measured on a copy at the same corner.
itest1 0 coil1 10m
xcoil1 coil1 0 coil l=0.8n
itest3 0 coil3 10m
xcoil3 coil3 0 coil l=4.5n

.control
set num_threads=1
* KLU, ngspice's other sparse solver: the bench's figures at tt read the same as with its own
* solver, in about three quarters of the time
option method=gear reltol=1e-4 klu
save i(vmeter1) i(vmeter2) v(xdut.vs1) v(xdut.vs2) v(xdut.vcal) v(vdd12) v(xdut.vdd12d) v(vdd33) v(xdut.d1) v(xdut.d3) v(xdut.xsense1.rdrain) v(xdut.xsense2.mid) v(xdut.mid) v(coil1) v(coil3)
tran 100n 100u

meas tran iref1 avg i(vmeter1) from=90u to=100u
meas tran iref2 avg i(vmeter2) from=90u to=100u
meas tran vs1_v avg v(xdut.vs1) from=90u to=100u
meas tran vs2_v avg v(xdut.vs2) from=90u to=100u
meas tran vcal avg v(xdut.vcal) from=90u to=100u
let coildrop1 = v(xdut.vdd12d) - v(xdut.d1)
let coildrop3 = v(vdd33) - v(xdut.d3)
let drainstep1 = v(xdut.d1) - v(xdut.xsense1.rdrain)
let drainstep2 = v(xdut.mid) - v(xdut.xsense2.mid)
meas tran drop1 avg coildrop1 from=90u to=100u
meas tran drop3 avg coildrop3 from=90u to=100u
meas tran offset1 avg drainstep1 from=90u to=100u
meas tran offset2 avg drainstep2 from=90u to=100u
meas tran rcoil1 avg v(coil1) from=90u to=100u
meas tran rcoil3 avg v(coil3) from=90u to=100u

let iref1_ua = 1e6*iref1
let iref2_ua = 1e6*iref2
let rcal_ohm = vcal/100u
let idrv_ma = 1e3*drop1/(rcoil1/10m)
let iout_ma = 1e3*drop3/(rcoil3/10m)
let sense1_gain = vs1_v/(1e-3*idrv_ma*rcal_ohm)
let sense2_gain = vs2_v/(1e-3*iout_ma*rcal_ohm)
let offset1_mv = 1e3*abs(offset1)
let offset2_mv = 1e3*abs(offset2)
echo "iref1_ua = $&iref1_ua"
echo "iref2_ua = $&iref2_ua"
echo "vs1_v = $&vs1_v"
echo "vs2_v = $&vs2_v"
echo "idrv_ma = $&idrv_ma"
echo "iout_ma = $&iout_ma"
echo "rcal_ohm = $&rcal_ohm"
echo "sense1_gain = $&sense1_gain"
echo "sense2_gain = $&sense2_gain"
echo "offset1_mv = $&offset1_mv"
echo "offset2_mv = $&offset2_mv"
let offset_max_mv = offset1_mv
if offset2_mv > offset1_mv
  let offset_max_mv = offset2_mv
end
echo "offset_max_mv = $&offset_max_mv"
.endc
.end
