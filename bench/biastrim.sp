Dablin bias trim: stage currents over all 16 codes of each trim
.include ../ip/dablin.spice

* supplies ramped through 0.2 ohm
vsup12 psup12 0 pwl(0 0 1u {vdd})
rsup12 psup12 vdd12 0.2
vsup33 psup33 0 pwl(0 0 1u {vdd33})
rsup33 psup33 vdd33 0.2

* both trims counted up together, 2 us a code from 10 us, 1 ns edges through 50 ohm
* Each trim moves only its own stage, so one count serves both.
vb0 pb0 0 pwl(0 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0 16u 0 16.001u {vdd} 18u {vdd} 18.001u 0 20u 0 20.001u {vdd} 22u {vdd} 22.001u 0 24u 0 24.001u {vdd} 26u {vdd} 26.001u 0 28u 0 28.001u {vdd} 30u {vdd} 30.001u 0 32u 0 32.001u {vdd} 34u {vdd} 34.001u 0 36u 0 36.001u {vdd} 38u {vdd} 38.001u 0 40u 0 40.001u {vdd})
vb1 pb1 0 pwl(0 0 14u 0 14.001u {vdd} 18u {vdd} 18.001u 0 22u 0 22.001u {vdd} 26u {vdd} 26.001u 0 30u 0 30.001u {vdd} 34u {vdd} 34.001u 0 38u 0 38.001u {vdd})
vb2 pb2 0 pwl(0 0 18u 0 18.001u {vdd} 26u {vdd} 26.001u 0 34u 0 34.001u {vdd})
vb3 pb3 0 pwl(0 0 26u 0 26.001u {vdd})
rtd0 pb0 trim_d0 50
rtd1 pb1 trim_d1 50
rtd2 pb2 trim_d2 50
rtd3 pb3 trim_d3 50
rto0 pb0 trim_o0 50
rto1 pb1 trim_o1 50
rto2 pb2 trim_o2 50
rto3 pb3 trim_o3 50

* pin and wiring capacitance
* Without it each trim gate is a femtofarad behind 50 ohm, and the edges stall the solver.
cpd0 trim_d0 0 1p
cpd1 trim_d1 0 1p
cpd2 trim_d2 0 1p
cpd3 trim_d3 0 1p
cpo0 trim_o0 0 1p
cpo1 trim_o1 0 1p
cpo2 trim_o2 0 1p
cpo3 trim_o3 0 1p

* mission mode, RF ports terminated
rtck tck 0 50
rtdi tdi 0 50
rtrst trst_n 0 50
rtester tp 0 10meg
rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout vdd12 vdd33 0 trim_d3 trim_d2 trim_d1 trim_d0 trim_o3 trim_o2 trim_o1 trim_o0 tck tdi trst_n tp dablin

.control
set num_threads=1
* KLU, ngspice's other sparse solver: the bench's figures at tt read the same as with its own
* solver, in about three quarters of the time
option method=gear reltol=1e-4 klu
save l.xdut.xl1.l1#branch l.xdut.xl3.l1#branch
tran 10n 42u 0 20n

* current at the end of each code's slot
let idrv = vector(16)
let iout = vector(16)
let code = 0
while code < 16
  let t1 = 10u + 2u*code + 1.5u
  let t2 = t1 + 0.45u
  meas tran id avg l.xdut.xl1.l1#branch from=$&t1 to=$&t2
  meas tran io avg l.xdut.xl3.l1#branch from=$&t1 to=$&t2
  let idrv[code] = id*1e3
  let iout[code] = io*1e3
  let code = code + 1
end
print idrv iout

* steps in LSBs of each trim's full range; a higher code takes current away
let lsb_drv = (idrv[0] - idrv[15])/15
let lsb_out = (iout[0] - iout[15])/15
let step_drv = (idrv[0,14] - idrv[1,15])/lsb_drv
let step_out = (iout[0,14] - iout[1,15])/lsb_out
let drv_step_min_lsb = vecmin(step_drv)
let drv_step_max_lsb = vecmax(step_drv)
let out_step_min_lsb = vecmin(step_out)
let out_step_max_lsb = vecmax(step_out)
let drv_range_pct = 100*(idrv[0] - idrv[15])/idrv[8]
let out_range_pct = 100*(iout[0] - iout[15])/iout[8]
let drv_lsb_pct = 100*lsb_drv/idrv[8]
let out_lsb_pct = 100*lsb_out/iout[8]
echo "drv_step_min_lsb = $&drv_step_min_lsb"
echo "drv_step_max_lsb = $&drv_step_max_lsb"
echo "out_step_min_lsb = $&out_step_min_lsb"
echo "out_step_max_lsb = $&out_step_max_lsb"
echo "drv_range_pct = $&drv_range_pct"
echo "out_range_pct = $&out_range_pct"
echo "drv_lsb_pct = $&drv_lsb_pct"
echo "out_lsb_pct = $&out_lsb_pct"
.endc
.end
