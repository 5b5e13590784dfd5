* Dablin output stage driven at its gate strap as the interstage drives it, for the chain model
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

* the chain's source impedance on rfin, with no RF
Rgen rfin 0 50
Rload rfout 0 50

* interstage's Thevenin source at the cut
* Eight levels, each held for tstep and read over its last 10 ns, are the chain's source levels
* (dBm available from 50 ohm), and thgain is the interstage's open-circuit voltage per volt of
* the chain's source. Its impedance is a shunt L parallel R beside a series C into a parallel
* tank, the interstage's own shape, which the bench fits at 2.4, 4.8, 7.2 and 9.6 GHz. The source
* returns to a copy of the interstage's bias node and carries DC through its shunt L, so the
* gate's DC follows n2 as it does through L2 in the chain.
.param l0=-40 l1=-26 l2=-23 l3=-20 l4=-18 l5=-16 l6=-14 l7=-12 tstep=22n thgain=1
.param lsh=1n rsh=1k cse=10p ltank=1n ctank=2p rtank=150
.csparam tstop={8*tstep}
Vlvl lvl 0 pwl(0 {l0} {tstep} {l0} {tstep+0.2n} {l1} {2*tstep} {l1} {2*tstep+0.2n} {l2}
+ {3*tstep} {l2} {3*tstep+0.2n} {l3} {4*tstep} {l3} {4*tstep+0.2n} {l4} {5*tstep} {l4}
+ {5*tstep+0.2n} {l5} {6*tstep} {l5} {6*tstep+0.2n} {l6} {7*tstep} {l6} {7*tstep+0.2n} {l7})
Ebias nref 0 n2 0 1
Bgen gen nref V = {thgain}*2*sqrt(2*50*1e-3*pow(10, v(lvl)/10))*sin(2*3.14159265358979*2.4e9*time)
Vac gen_ac gen dc 0 ac 1
* The current sense sits at the generator's end: next to g2cut, KLU stopped the transient at
* its first step with 'timestep too small' there.
Vcut gen_ac th dc 0
Lsh th g2cut {lsh}
Rsh th g2cut {rsh}
Cse th tank {cse}
Ltank tank g2cut {ltank}
Ctank tank g2cut {ctank}
Rtank tank g2cut {rtank}

.control
set num_threads=1
* KLU, ngspice's other sparse solver (see bench/imd3.sp for what it was checked against)
option method=gear reltol=1e-4 klu
save v(xdut.g2) v(rfout)
tran 5p $&tstop 0 5p
write model_output.raw
.endc
.end
