* Dablin whole chain: power-up, reset release, a read word, an idle word, then a 2.4 GHz tone
.include dut.spice

* supplies ramped through 0.2 ohm
Vsup12 psup12 0 pwl(0 0 1u {vdd})
Rsup12 psup12 vdd12 0.2
Vsup33 psup33 0 pwl(0 0 1u {vdd33})
Rsup33 psup33 vdd33 0.2

* tester: reset pulses and two words at 10 MHz, 50 ohm, 1 ns edges
* The first word selects vcas (code 4), the second is code 6, which must idle the mux.
Vtrst ptrst 0 pwl(0n 0 5000n 0 5001n {vdd} 5500n {vdd} 5501n 0 5600n 0 5601n {vdd} 7000n {vdd} 7001n 0 7100n 0 7101n {vdd})
Rtrst ptrst trst_n 50
Vtck ptck 0 pwl(0n 0 5750n 0 5751n {vdd} 5800n {vdd} 5801n 0 5850n 0 5851n {vdd} 5900n {vdd} 5901n 0 5950n 0 5951n {vdd} 6000n {vdd} 6001n 0 6050n 0 6051n {vdd} 6100n {vdd} 6101n 0 6150n 0 6151n {vdd} 6200n {vdd} 6201n 0 6250n 0 6251n {vdd} 6300n {vdd} 6301n 0 6350n 0 6351n {vdd} 6400n {vdd} 6401n 0 6450n 0 6451n {vdd} 6500n {vdd} 6501n 0 7250n 0 7251n {vdd} 7300n {vdd} 7301n 0 7350n 0 7351n {vdd} 7400n {vdd} 7401n 0 7450n 0 7451n {vdd} 7500n {vdd} 7501n 0 7550n 0 7551n {vdd} 7600n {vdd} 7601n 0 7650n 0 7651n {vdd} 7700n {vdd} 7701n 0 7750n 0 7751n {vdd} 7800n {vdd} 7801n 0 7850n 0 7851n {vdd} 7900n {vdd} 7901n 0 7950n 0 7951n {vdd} 8000n {vdd} 8001n 0)
Rtck ptck tck 50
Vtdi ptdi 0 pwl(0n 0 5700n 0 5701n 0 5800n 0 5801n {vdd} 5900n {vdd} 5901n {vdd} 6000n {vdd} 6001n {vdd} 6100n {vdd} 6101n {vdd} 6200n {vdd} 6201n {vdd} 6300n {vdd} 6301n 0 6400n 0 6401n 0 6500n 0 6501n 0 7200n 0 7201n 0 7300n 0 7301n {vdd} 7400n {vdd} 7401n {vdd} 7500n {vdd} 7501n {vdd} 7600n {vdd} 7601n {vdd} 7700n {vdd} 7701n {vdd} 7800n {vdd} 7801n {vdd} 7900n {vdd} 7901n 0 8000n 0 8001n 0)
Rtdi ptdi tdi 50
Rtester tp 0 10meg

* -30 dBm at 2.4 GHz from 9 us, 50 ohm
Vgen gen 0 dc 0 sin(0 {2*sqrt(2*50*1e-6)} 2.4e9 9u)
Rgen gen rfin 50
Rload rfout 0 50

.control
set num_threads=1
option method=gear reltol=1e-4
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
