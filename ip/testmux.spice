* Test mux: eight hv transmission gates onto tp

* One channel: inverter, level shifter onto the rail, transmission gate
.subckt testmux_channel in tp sel onb rail hold vdd12 vss
xinv_n selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv_p selb sel vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
* The shifter's nmos must win against its pmos with only 1.08 V of gate drive at ss_cold,
* so its W/L is 35 times the pmos's
xshift_n1 onb sel vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift_n2 on selb vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift_p1 onb on rail rail sg13_hv_pmos w=0.5u l=2u ng=1
xshift_p2 on onb rail rail sg13_hv_pmos w=0.5u l=2u ng=1
* Without vdd12, sel and selb both sit at 0 V and the latch would settle anywhere, often with
* both pass devices on. A pull-down on on, biased like the output mirror, sets the off state.
* It is long and weak, about 60 nA, because the selected channel's pmos feeds it from the rail.
xhold on hold vss vss sg13_hv_nmos w=0.3u l=100u ng=1
* Gate sizes give 1.4 kohm at most over 0-2.4 V, at ss_cold where the rail is lowest
xgate_n in on tp vss sg13_hv_nmos w=20u l=0.45u ng=4
xgate_p in onb tp rail sg13_hv_pmos w=40u l=0.45u ng=8
.ends testmux_channel

.subckt testmux in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tp vdd33 vdd12 vss

* Gate rail
* The rail is an own tap of the cascode bias (cas_bias), 35/30 of its drop under vdd33, so it sits
* about 0.08 V under vcas and carries none of vcas's RF. vcas's drop follows the output trim: at
* code 15 and 3.6 V vcas reaches 3.28 V, which as the rail left no margin to the hv gate rating.
* With vcas on tp, the idle channels' pmos see their drain at most that 0.08 V over their gate and
* body, far from turning on. Every rail-side body is tied to the rail.
xrail_top vdd33 rail vss rppd w=1u l=35u
xrail_tap rail in1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* 10 pF holds the rail while a level shifter flips and while tp steps. A channel that turns on
* charges the tester's 10 pF, and the idle channels' pmos couple that step into their n-wells on
* the rail: with 2 pF the rail and the selected gate rose 0.17 V over the rail's rest (3.30 V at
* ff_hot, output code 15, vg2 selected).
xrail_cap rail vss cap_cmim w=82u l=82u

* Channels
* Each off-state pull-down takes its gate from vg2 (in1), as the rail's tap does, since vg2
* stands whenever vdd33 does.
xchannel0 in0 tp sel0 onb0 rail in1 vdd12 vss testmux_channel
xchannel1 in1 tp sel1 onb1 rail in1 vdd12 vss testmux_channel
xchannel2 in2 tp sel2 onb2 rail in1 vdd12 vss testmux_channel
xchannel3 in3 tp sel3 onb3 rail in1 vdd12 vss testmux_channel
xchannel4 in4 tp sel4 onb4 rail in1 vdd12 vss testmux_channel
xchannel5 in5 tp sel5 onb5 rail in1 vdd12 vss testmux_channel
xchannel6 in6 tp sel6 onb6 rail in1 vdd12 vss testmux_channel
xchannel7 in7 tp sel7 onb7 rail in1 vdd12 vss testmux_channel

* Idle pull-down
* The stack conducts only while every onb is high, that is while no channel is on. It holds tp
* against leakage alone, so minimum devices do.
xidle0 tp onb0 idle1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xidle1 idle1 onb1 idle2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xidle2 idle2 onb2 idle3 vss sg13_hv_nmos w=1u l=0.45u ng=1
xidle3 idle3 onb3 idle4 vss sg13_hv_nmos w=1u l=0.45u ng=1
xidle4 idle4 onb4 idle5 vss sg13_hv_nmos w=1u l=0.45u ng=1
xidle5 idle5 onb5 idle6 vss sg13_hv_nmos w=1u l=0.45u ng=1
xidle6 idle6 onb6 idle7 vss sg13_hv_nmos w=1u l=0.45u ng=1
xidle7 idle7 onb7 vss vss sg13_hv_nmos w=1u l=0.45u ng=1

.ends testmux
