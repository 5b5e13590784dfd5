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
* both pass devices on. A pull-down of about 60 nA on on, biased like the output mirror, sets the
* off state. It is long and weak because the selected channel's pmos feeds it from vcas
* through the rail, and 1 uA there moved vcas by 5 mV (the test-pin error, tt).
xhold on hold vss vss sg13_hv_nmos w=0.3u l=100u ng=1
* Gate sizes give 1.4 kohm at most over 0-2.4 V, at ss_cold where the rail is lowest
xgate_n in on tp vss sg13_hv_nmos w=20u l=0.45u ng=4
xgate_p in onb tp rail sg13_hv_pmos w=40u l=0.45u ng=8
.ends testmux_channel

.subckt testmux in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tp vcas vdd12 vss

* Gate rail
* The rail is the cascode gate bias, the highest voltage that the mux passes. Its drop below
* vdd33 comes from the bias reference through an rppd and does not move with vdd12, so the rail
* is about 3.13 V at 3.6 V. With vcas on tp, no idle channel's pmos then has its drain above its
* gate or its body. Every rail-side body is tied to the rail.
* Leakage alone flows in the feed, a few nA, so 5 kohm drops a few tens of uV
xrail_feed vcas rail vss rppd w=1u l=20u
* Holds the rail while a level shifter flips
xrail_cap rail vss cap_cmim w=10u l=10u

* Channels
* Each off-state pull-down takes its gate from vg2 (in1), which stands whenever vdd33 does.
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
