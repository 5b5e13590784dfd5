* Dablin two-tone IMD3, 2.40 and 2.42 GHz, two levels around 2 dBm per output tone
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

* two-tone generator, 50 ohm
* lvl is the available power of each tone in dBm. The bench's script sets base from the
* small-signal gain and the run's timing from its window and settling times; the level steps up
* by dstep at tfirst, and the run ends at tstop.
.param base=-25 dstep=2 f1=2.40e9 f2=2.42e9 tfirst=60n tstop=120.2n
.csparam tstop={tstop}
Vbase lvlbase 0 dc {base}
Vstep lvlstep 0 pwl(0 0 {tfirst} 0 {tfirst+0.2n} {dstep})
Blvl lvl 0 V = v(lvlbase) + v(lvlstep)
Bgen gen 0 V = 2*sqrt(2*50*1e-3*pow(10, v(lvl)/10))*(sin(2*3.14159265358979*{f1}*time) + sin(2*3.14159265358979*{f2}*time))
Vac gen_ac gen dc 0 ac 1
Vgen_i gen_r gen_ac 0
Rgen gen_r rfin 50
Rload rfout 0 50

.control
set num_threads=1
* KLU, ngspice's other sparse solver, gives the same time points on the extracted core with
* v(rfout) within 1 uV of its own solver's (tt, 30 ns of this run) in three quarters of the time
option method=gear reltol=1e-4 klu
save v(lvl) v(rfout)
tran 5p $&tstop 0 5p
write imd3.raw
.endc
.end
