* Dablin channel select: gain and stage currents idle, then with one channel selected
.include dut.spice
.include core_loads.spice

* supplies ramped through 0.2 ohm
Vsup12 psup12 0 pwl(0 0 1u {vdd})
Rsup12 psup12 vdd12 0.2
Vsup33 psup33 0 pwl(0 0 1u {vdd33})
Rsup33 psup33 vdd33 0.2

* tester: a reset pulse, then one word 0111 1 code at 10 MHz, 50 ohm, 1 ns edges
* The script sets code. tdi is the header and enable bits plus each payload bit that is set.
.param code=0
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
Vtrst ptrst 0 pwl(0 0 5u 0 5.001u {vdd})
Rtrst ptrst trst_n 50
Vtck ptck 0 pulse(0 {vdd} 5.25u 1n 1n 49n 100n 8)
Rtck ptck tck 50
Vhead head 0 pwl(0 0 5.3u 0 5.301u 1 5.7u 1 5.701u 0)
Vpay2 pay2 0 pwl(0 0 5.7u 0 5.701u 1 5.8u 1 5.801u 0)
Vpay1 pay1 0 pwl(0 0 5.8u 0 5.801u 1 5.9u 1 5.901u 0)
Vpay0 pay0 0 pwl(0 0 5.9u 0 5.901u 1 6.0u 1 6.001u 0)
Btdi ptdi 0 V = {vdd}*(v(head) + {bit2}*v(pay2) + {bit1}*v(pay1) + {bit0}*v(pay0))
Rtdi ptdi tdi 50
Rtester tp 0 10meg

* -30 dBm at 2.4 GHz, on for 30 ns before and after the word
Vgate gate 0 pwl(0 0 4u 0 4.001u 1 4.031u 1 4.032u 0 10u 0 10.001u 1 10.031u 1 10.032u 0)
Bgen gen 0 V = v(gate)*2*sqrt(2*50*1e-6)*sin(2*3.14159265358979*2.4e9*time)
Rgen gen rfin 50
Rload rfout 0 50

.control
set num_threads=1
option method=gear reltol=1e-4
save v(rfout) v(gate) l.xdut.xl1.l1#branch l.xdut.xl3.l1#branch
tran 20p 10.035u 0 20n
meas tran idrv_idle avg l.xdut.xl1.l1#branch from=3.5u to=3.9u
meas tran iout_idle avg l.xdut.xl3.l1#branch from=3.5u to=3.9u
meas tran idrv_sel avg l.xdut.xl1.l1#branch from=9.5u to=9.9u
meas tran iout_sel avg l.xdut.xl3.l1#branch from=9.5u to=9.9u
let drv_shift_pct = 100*abs(idrv_sel/idrv_idle - 1)
let out_shift_pct = 100*abs(iout_sel/iout_idle - 1)
echo "drv_shift_pct = $&drv_shift_pct"
echo "out_shift_pct = $&out_shift_pct"
write select.raw v(rfout) v(gate)
.endc
.end
