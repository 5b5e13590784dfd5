* Dablin whole chain: power-up, reset release, a read word, an idle word, then a 2.4 GHz tone
.include dut.spice

* supplies ramped through 0.2 ohm
Vsup12 psup12 0 pwl(0 0 1u {vdd})
Rsup12 psup12 vdd12 0.2
Vsup33 psup33 0 pwl(0 0 1u {vdd33})
Rsup33 psup33 vdd33 0.2

* tester: reset pulses and two words at 10 MHz, 50 ohm, 1 ns edges
* The first word selects vcas (code 4), the second is code 6, which must idle the mux.
.include tester_chain.spice
Rtester tp 0 10meg

* -30 dBm at 2.4 GHz from 9 us, 50 ohm
Vgen gen 0 dc 0 sin(0 {2*sqrt(2*50*1e-6)} 2.4e9 9u)
Rgen gen rfin 50
Rload rfout 0 50

.control
set num_threads=1
* KLU, ngspice's other sparse solver: the bench's figures at tt read the same as with its own
* solver, in about three quarters of the time
option method=gear reltol=1e-4 klu
save v(rfout) v(tp) v(xdut.vcas) v(xdut.sel4) v(xdut.sel6)
tran 20p 9.03u 0 20n
meas tran tp_read_v avg v(tp) from=6.7u to=6.9u
meas tran vcas_v avg v(xdut.vcas) from=6.7u to=6.9u
meas tran tp_idle_v avg v(tp) from=8.5u to=8.9u
meas tran sel4_read_v avg v(xdut.sel4) from=6.7u to=6.9u
meas tran sel6_idle_v max v(xdut.sel6) from=8.1u to=8.9u
let read_error_mv = abs(tp_read_v - vcas_v)*1e3
echo "read_error_mv = $&read_error_mv"
write chain.raw v(rfout)
.endc
.end
