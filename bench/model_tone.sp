* Dablin single tone at 2.4 GHz in six steps, the model's gain-compression run
.include dut.spice

* supplies through 0.2 ohm
Vsup12 psup12 0 {vdd}
Rsup12 psup12 vdd12 0.2
Vsup33 psup33 0 {vdd33}
Rsup33 psup33 vdd33 0.2

* logic held in reset, tester on tp
Vtck ptck 0 0
Rtck ptck tck 50
Vtdi ptdi 0 0
Rtdi ptdi tdi 50
Vtrst ptrst 0 0
Rtrst ptrst trst_n 50
Rtester tp 0 10meg

* generator, 50 ohm
* lvl is the available power in dBm, held tstep a step: 12 ns to settle, then a 10 ns window
* (24 periods). The model bench sets the levels and the step.
.param l0=-40 l1=-24 l2=-20 l3=-16 l4=-13 l5=-10 tstep=22n
.csparam tstop={6*tstep}
Vlvl lvl 0 pwl(0 {l0} {tstep} {l0} {tstep+0.2n} {l1} {2*tstep} {l1} {2*tstep+0.2n} {l2}
+ {3*tstep} {l2} {3*tstep+0.2n} {l3} {4*tstep} {l3} {4*tstep+0.2n} {l4} {5*tstep} {l4}
+ {5*tstep+0.2n} {l5})
Bgen gen 0 V = 2*sqrt(2*50*1e-3*pow(10, v(lvl)/10))*sin(2*3.14159265358979*2.4e9*time)
Rgen gen rfin 50
Rload rfout 0 50

.control
set num_threads=1
* KLU, ngspice's other sparse solver (see bench/imd3.sp for what it was checked against)
option method=gear reltol=1e-4 klu
save v(xdut.g1) v(xdut.g2) v(rfout)
tran 5p $&tstop 0 5p
write model_tone.raw
.endc
.end
