Dablin test pin: each wired channel through the mux into a 10 Mohm tester
.include dut.spice

* KLU, ngspice's other sparse solver: the bench's figures at tt read the same as with its own
* solver, in about three quarters of the time
.option method=gear reltol=1e-4 klu

* Supplies
vsup12 vdd12_src 0 pwl(0 0 2u {vdd})
rsup12 vdd12_src vdd12 0.2
vsup33 vdd33_src 0 pwl(0 0 2u {vdd33})
rsup33 vdd33_src vdd33 0.2

* RF ports idle
vrfin rfin_src 0 0
rrfin rfin_src rfin 50
rrfout rfout 0 50

* Tester
* Words for codes 0-5 and 7, then three that must idle the mux: code 6, then code 4 with
* the enable bit low and with a bad header, so a wrong selection would read vcas.
rtester tp 0 10meg
ctester tp 0 10p
.include tester_testpin.spice

.control
set num_threads=1
save v(tp) v(xdut.vg1) v(xdut.vg2) v(xdut.vs1) v(xdut.vs2) v(xdut.vcas) v(xdut.vcal) v(xdut.sel6) v(xdut.xmux.rail)
* Every channel's two gate nodes: an hv gate over vss may hold 3.3 V, edges included. With a
* 1 ns step in place of 20 ns the highest of them read the same to 0.1 mV (ff, 85 C, 1.08/3.6 V).
save v(xdut.xmux.xchannel0.on) v(xdut.xmux.onb0) v(xdut.xmux.xchannel1.on) v(xdut.xmux.onb1) v(xdut.xmux.xchannel2.on) v(xdut.xmux.onb2) v(xdut.xmux.xchannel3.on) v(xdut.xmux.onb3) v(xdut.xmux.xchannel4.on) v(xdut.xmux.onb4) v(xdut.xmux.xchannel5.on) v(xdut.xmux.onb5) v(xdut.xmux.xchannel6.on) v(xdut.xmux.onb6) v(xdut.xmux.xchannel7.on) v(xdut.xmux.onb7)
tran 10n 100u 0 20n

* Nodes with the mux idle
meas tran node_vg1 avg v(xdut.vg1) from=1.8e-05 to=1.95e-05
meas tran node_vg2 avg v(xdut.vg2) from=1.8e-05 to=1.95e-05
meas tran node_vs1 avg v(xdut.vs1) from=1.8e-05 to=1.95e-05
meas tran node_vs2 avg v(xdut.vs2) from=1.8e-05 to=1.95e-05
meas tran node_vcas avg v(xdut.vcas) from=1.8e-05 to=1.95e-05
meas tran node_vcal avg v(xdut.vcal) from=1.8e-05 to=1.95e-05

* Test pin, one word each
meas tran tp_vg1 avg v(tp) from=2.65e-05 to=2.75e-05
meas tran tp_vg2 avg v(tp) from=3.45e-05 to=3.55e-05
meas tran tp_vs1 avg v(tp) from=4.25e-05 to=4.35e-05
meas tran tp_vs2 avg v(tp) from=5.05e-05 to=5.15e-05
meas tran tp_vcas avg v(tp) from=5.85e-05 to=5.95e-05
meas tran tp_vss avg v(tp) from=6.65e-05 to=6.75e-05
meas tran tp_vcal avg v(tp) from=7.45e-05 to=7.55e-05
meas tran tp_code6 avg v(tp) from=8.25e-05 to=8.35e-05
meas tran tp_noenable avg v(tp) from=9.05e-05 to=9.15e-05
meas tran tp_header avg v(tp) from=9.85e-05 to=9.95e-05
meas tran sel6_max_v max v(xdut.sel6) from=5u to=100u
meas tran gate_rail_v max v(xdut.xmux.rail) from=5u to=100u
meas tran on0_max max v(xdut.xmux.xchannel0.on) from=5u to=100u
meas tran onb0_max max v(xdut.xmux.onb0) from=5u to=100u
meas tran on1_max max v(xdut.xmux.xchannel1.on) from=5u to=100u
meas tran onb1_max max v(xdut.xmux.onb1) from=5u to=100u
meas tran on2_max max v(xdut.xmux.xchannel2.on) from=5u to=100u
meas tran onb2_max max v(xdut.xmux.onb2) from=5u to=100u
meas tran on3_max max v(xdut.xmux.xchannel3.on) from=5u to=100u
meas tran onb3_max max v(xdut.xmux.onb3) from=5u to=100u
meas tran on4_max max v(xdut.xmux.xchannel4.on) from=5u to=100u
meas tran onb4_max max v(xdut.xmux.onb4) from=5u to=100u
meas tran on5_max max v(xdut.xmux.xchannel5.on) from=5u to=100u
meas tran onb5_max max v(xdut.xmux.onb5) from=5u to=100u
meas tran on6_max max v(xdut.xmux.xchannel6.on) from=5u to=100u
meas tran onb6_max max v(xdut.xmux.onb6) from=5u to=100u
meas tran on7_max max v(xdut.xmux.xchannel7.on) from=5u to=100u
meas tran onb7_max max v(xdut.xmux.onb7) from=5u to=100u

* Errors
let err_vg1_mv = 1000*abs(tp_vg1 - node_vg1)
let err_vg2_mv = 1000*abs(tp_vg2 - node_vg2)
let err_vs1_mv = 1000*abs(tp_vs1 - node_vs1)
let err_vs2_mv = 1000*abs(tp_vs2 - node_vs2)
let err_vcas_mv = 1000*abs(tp_vcas - node_vcas)
let err_vss_mv = 1000*abs(tp_vss)
let err_vcal_mv = 1000*abs(tp_vcal - node_vcal)
let error_mv = err_vg1_mv
let error_mv = (error_mv + err_vg2_mv + abs(error_mv - err_vg2_mv))/2
let error_mv = (error_mv + err_vs1_mv + abs(error_mv - err_vs1_mv))/2
let error_mv = (error_mv + err_vs2_mv + abs(error_mv - err_vs2_mv))/2
let error_mv = (error_mv + err_vcas_mv + abs(error_mv - err_vcas_mv))/2
let error_mv = (error_mv + err_vss_mv + abs(error_mv - err_vss_mv))/2
let error_mv = (error_mv + err_vcal_mv + abs(error_mv - err_vcal_mv))/2
let idle_code6_mv = 1000*abs(tp_code6)
let idle_noenable_mv = 1000*abs(tp_noenable)
let idle_header_mv = 1000*abs(tp_header)
print err_vg1_mv err_vg2_mv err_vs1_mv err_vs2_mv err_vcas_mv err_vss_mv err_vcal_mv error_mv
* Highest gate of any channel's transmission gate, edges included
let mux_gate_max_v = on0_max
let mux_gate_max_v = (mux_gate_max_v + onb0_max + abs(mux_gate_max_v - onb0_max))/2
let mux_gate_max_v = (mux_gate_max_v + on1_max + abs(mux_gate_max_v - on1_max))/2
let mux_gate_max_v = (mux_gate_max_v + onb1_max + abs(mux_gate_max_v - onb1_max))/2
let mux_gate_max_v = (mux_gate_max_v + on2_max + abs(mux_gate_max_v - on2_max))/2
let mux_gate_max_v = (mux_gate_max_v + onb2_max + abs(mux_gate_max_v - onb2_max))/2
let mux_gate_max_v = (mux_gate_max_v + on3_max + abs(mux_gate_max_v - on3_max))/2
let mux_gate_max_v = (mux_gate_max_v + onb3_max + abs(mux_gate_max_v - onb3_max))/2
let mux_gate_max_v = (mux_gate_max_v + on4_max + abs(mux_gate_max_v - on4_max))/2
let mux_gate_max_v = (mux_gate_max_v + onb4_max + abs(mux_gate_max_v - onb4_max))/2
let mux_gate_max_v = (mux_gate_max_v + on5_max + abs(mux_gate_max_v - on5_max))/2
let mux_gate_max_v = (mux_gate_max_v + onb5_max + abs(mux_gate_max_v - onb5_max))/2
let mux_gate_max_v = (mux_gate_max_v + on6_max + abs(mux_gate_max_v - on6_max))/2
let mux_gate_max_v = (mux_gate_max_v + onb6_max + abs(mux_gate_max_v - onb6_max))/2
let mux_gate_max_v = (mux_gate_max_v + on7_max + abs(mux_gate_max_v - on7_max))/2
let mux_gate_max_v = (mux_gate_max_v + onb7_max + abs(mux_gate_max_v - onb7_max))/2
print idle_code6_mv idle_noenable_mv idle_header_mv sel6_max_v gate_rail_v mux_gate_max_v
.endc
.end
