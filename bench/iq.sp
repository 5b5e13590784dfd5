* Dablin quiescent power and stage currents after a supply ramp, no RF
.include dut.spice

* supplies ramped through 0.2 ohm
Vsup12 psup12 0 pwl(0 0 1u {vdd})
Rsup12 psup12 vdd12 0.2
Vsup33 psup33 0 pwl(0 0 1u {vdd33})
Rsup33 psup33 vdd33 0.2

* mission mode: controller in reset, tester on tp
Vtck ptck 0 0
Rtck ptck tck 50
Vtdi ptdi 0 0
Rtdi ptdi tdi 50
Vtrst ptrst 0 0
Rtrst ptrst trst_n 50
Rtester tp 0 10meg

* RF ports terminated
Rsrc rfin 0 50
Rload rfout 0 50

.control
set num_threads=1
* KLU, ngspice's other sparse solver: the bench's figures at tt read the same as with its own
* solver, in about three quarters of the time
option method=gear reltol=1e-4 klu
save v(psup12) v(psup33) i(vsup12) i(vsup33) l.xdut.xl1.l1#branch l.xdut.xl3.l1#branch v(xdut.d3) v(xdut.vg1) v(xdut.vg2) v(xdut.vcas) v(xdut.mid)
tran 10n 8u 0 20n
meas tran v12 avg v(psup12) from=7u to=8u
meas tran v33 avg v(psup33) from=7u to=8u
meas tran i12 avg i(vsup12) from=7u to=8u
meas tran i33 avg i(vsup33) from=7u to=8u
meas tran idrv avg l.xdut.xl1.l1#branch from=7u to=8u
meas tran iout avg l.xdut.xl3.l1#branch from=7u to=8u
meas tran vd3 avg v(xdut.d3) from=7u to=8u
meas tran vmid avg v(xdut.mid) from=7u to=8u
meas tran vg1 avg v(xdut.vg1) from=7u to=8u
meas tran vg2 avg v(xdut.vg2) from=7u to=8u
meas tran vcas avg v(xdut.vcas) from=7u to=8u
let pdc = -(i12*v12 + i33*v33)*1e3
let i12_ma = -i12*1e3
let i33_ma = -i33*1e3
let idrv_ma = idrv*1e3
let iout_ma = iout*1e3
echo "pdc_mw = $&pdc"
echo "i12_ma = $&i12_ma"
echo "i33_ma = $&i33_ma"
echo "driver_ma = $&idrv_ma"
echo "output_ma = $&iout_ma"
echo "m3_drain_v = $&vd3"
echo "m2_drain_v = $&vmid"
.endc
.end
