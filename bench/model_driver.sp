* Dablin driver and interstage, cut at the output stage's gate strap, for the chain model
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
* A single tone whose available power (dBm) is held for tstep at each of eight levels, each
* read over its last 10 ns (24 periods). The model bench sets the levels and the step.
.param l0=-40 l1=-26 l2=-23 l3=-20 l4=-18 l5=-16 l6=-14 l7=-12 tstep=22n
.csparam tstop={8*tstep}
Vlvl lvl 0 pwl(0 {l0} {tstep} {l0} {tstep+0.2n} {l1} {2*tstep} {l1} {2*tstep+0.2n} {l2}
+ {3*tstep} {l2} {3*tstep+0.2n} {l3} {4*tstep} {l3} {4*tstep+0.2n} {l4} {5*tstep} {l4}
+ {5*tstep+0.2n} {l5} {6*tstep} {l5} {6*tstep+0.2n} {l6} {7*tstep} {l6} {7*tstep+0.2n} {l7})
Bgen gen 0 V = 2*sqrt(2*50*1e-3*pow(10, v(lvl)/10))*sin(2*3.14159265358979*2.4e9*time)
Vac gen_ac gen dc 0 ac 1
Rgen gen_ac rfin 50
Rload rfout 0 50

* output stage's gate held at its bias from the interstage, with no RF on it
Rhold n2 g2cut 1meg
Chold g2cut 0 1u

* the cut's termination behind a DC block, set by the bench
* Shunt R and C beside a series R and C: for the single tone the bench fits them to the output
* stage's input admittance at 2.4, 4.8 and 7.2 GHz, and the AC runs leave the series branch open.
.param rterm=50 cterm=0 rser=1 cser=1a
Cblock g2in term 1u
Vterm term termr dc 0
Rterm termr 0 {rterm}
Cterm termr 0 {cterm}
Rser termr terms {rser}
Cser terms 0 {cser}

.control
set num_threads=1
* KLU, ngspice's other sparse solver (see bench/imd3.sp for what it was checked against)
option method=gear reltol=1e-4 klu
save v(g2in)
tran 5p $&tstop 0 5p
write model_driver.raw
.endc
.end
