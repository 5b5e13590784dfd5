* Dablin output compression point, one transient with a stepped input level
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

* stepped 2.4 GHz generator, 50 ohm
* lvl is the available power in dBm, so the post script finds the steps from it.
* Thirteen steps reach -2 dBm: with trim code 14 and rppd at wcs (tt) the chain expands before
* it compresses, and P1dB + 3 dB of input lay at -3.9 dBm, past twelve steps' -4 dBm.
.param pstart=-26 pstep=2 tstep=15n nsteps=13
Blvl lvl 0 V = pstart + pstep*min(floor(time/tstep), nsteps-1)
Bgen gen 0 V = 2*sqrt(2*50*1e-3*pow(10, v(lvl)/10))*sin(2*3.14159265358979*2.4e9*time)
Vgen_i gen_r gen 0
Rgen gen_r rfin 50
Rload rfout 0 50

* M2's saturation voltage
* One finger of M2 copied outside the IP, with its terminals following M2's through ideal
* buffers, so it reads the instantaneous Vdsat the same way on the schematic and on the
* extracted core, whose fingers are separate devices.
Eprobe_d probe_d 0 xdut.mid 0 1
Eprobe_g probe_g 0 xdut.g2 0 1
XMprobe probe_d probe_g 0 0 sg13_hv_nmos w=4u l=0.45u ng=1

.control
set num_threads=1
* KLU, ngspice's other sparse solver (see bench/imd3.sp for what it was checked against)
option method=gear klu
save v(lvl) v(rfin) v(rfout) i(vgen_i) i(vsup12) i(vsup33) v(xdut.d1) v(xdut.g1) v(xdut.g2) v(xdut.d3) v(xdut.vcas) v(xdut.mid) @n.xmprobe.nsg13_hv_nmos[vdss]
* every node of the test mux's devices
save v(xdut.vg1) v(xdut.vg2) v(xdut.vs1) v(xdut.vs2) v(xdut.vcasdc) v(xdut.vcal) v(tp) v(vdd12) v(xdut.xmux.rail)
foreach k 0 1 2 3 4 5 6 7
  save v(xdut.sel{$k}) v(xdut.xmux.onb{$k}) v(xdut.xmux.xchannel{$k}.on) v(xdut.xmux.xchannel{$k}.selb)
end
foreach k 1 2 3 4 5 6 7
  save v(xdut.xmux.idle{$k})
end
tran 10p 195n 0 10p
write p1db.raw
.endc
.end
