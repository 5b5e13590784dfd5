* Dablin channel select: gain and stage currents idle, then with one channel selected
.include dut.spice

* supplies ramped through 0.2 ohm
Vsup12 psup12 0 pwl(0 0 1u {vdd})
Rsup12 psup12 vdd12 0.2
Vsup33 psup33 0 pwl(0 0 1u {vdd33})
Rsup33 psup33 vdd33 0.2

* tester: the script adds trst_n, low through power-up, and one word 0111 1 code at 10 MHz,
* 50 ohm, 1 ns edges
Rtester tp 0 10meg

* -30 dBm at 2.4 GHz, on for 6 ns before and after the word: 3 ns to settle, then a 2.5 ns window
* of 6 periods. Nearly all of the run's time points fall inside the tones, so they are kept short.
* Both windows settle alike, so the shift moves under 0.0005 dB against 7 ns of settling and 5 ns
* windows (tt and ss_cold), though the gain itself still reads up to 0.04 dB high.
Vgate gate 0 pwl(0 0 3u 0 3.001u 1 3.007u 1 3.008u 0 7u 0 7.001u 1)
Bgen gen 0 V = v(gate)*2*sqrt(2*50*1e-6)*sin(2*3.14159265358979*2.4e9*time)
Rgen gen rfin 50
Rload rfout 0 50

.control
set num_threads=1
* KLU, ngspice's other sparse solver (see bench/imd3.sp for what it was checked against)
option method=gear reltol=1e-4 klu
save v(rfout) v(gate) l.xdut.xl1.l1#branch l.xdut.xl3.l1#branch
tran 20p 7.007u 0 20n
meas tran idrv_idle avg l.xdut.xl1.l1#branch from=2.5u to=2.9u
meas tran iout_idle avg l.xdut.xl3.l1#branch from=2.5u to=2.9u
meas tran idrv_sel avg l.xdut.xl1.l1#branch from=6.5u to=6.9u
meas tran iout_sel avg l.xdut.xl3.l1#branch from=6.5u to=6.9u
let drv_shift_pct = 100*abs(idrv_sel/idrv_idle - 1)
let out_shift_pct = 100*abs(iout_sel/iout_idle - 1)
echo "drv_shift_pct = $&drv_shift_pct"
echo "out_shift_pct = $&out_shift_pct"
write select.raw v(rfout) v(gate)
.endc
.end
