* Test mux: eight hv transmission gates onto tp

* One channel: inverter, level shifter onto the rail, transmission gate
.subckt testmux_channel in tp sel onb rail vdd12 vss
xinv_n selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv_p selb sel vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
* The shifter's nmos must win against its pmos with only 1.08 V of gate drive at ss_cold,
* so its W/L is 35 times the pmos's
xshift_n1 onb sel vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift_n2 on selb vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift_p1 onb on rail rail sg13_hv_pmos w=0.5u l=2u ng=1
xshift_p2 on onb rail rail sg13_hv_pmos w=0.5u l=2u ng=1
* Gate sizes give 1.4 kohm at most over 0-2.4 V, at ss_cold where the rail is lowest
xgate_n in on tp vss sg13_hv_nmos w=20u l=0.45u ng=4
xgate_p in onb tp rail sg13_hv_pmos w=40u l=0.45u ng=8
.ends testmux_channel

.subckt testmux in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tp vdd12 vdd33 vss

* Gate rail
* The rail sits one pmos diode below vdd33 (2.2-3.0 V over the corners), so no hv gate in the
* mux sees more than 3.3 V when vdd33 is 3.6 V. Every rail-side body is tied to the rail.
* Diode: body on its source, so the drop is a plain Vth with no body effect
xrail_diode vdd33 rail rail vdd33 sg13_hv_pmos w=2u l=1u ng=1
* Sink: long and narrow for well under 1 uA, the mux's whole draw on vdd33
* With vcas selected, tp sits above the rail and the idle channels' pmos drains leak into it.
* The leak can't exceed the sink current, so a weak sink keeps vcas's droop near 2 mV, and the
* rail, lifted a little by it, still stays under 3.3 V (3.27 V at ff_hot).
xrail_sink rail vdd12 vss vss sg13_hv_nmos w=0.5u l=50u ng=1
* Holds the rail while a level shifter flips
xrail_cap rail vss cap_cmim w=10u l=10u

* Channels
xchannel0 in0 tp sel0 onb0 rail vdd12 vss testmux_channel
xchannel1 in1 tp sel1 onb1 rail vdd12 vss testmux_channel
xchannel2 in2 tp sel2 onb2 rail vdd12 vss testmux_channel
xchannel3 in3 tp sel3 onb3 rail vdd12 vss testmux_channel
xchannel4 in4 tp sel4 onb4 rail vdd12 vss testmux_channel
xchannel5 in5 tp sel5 onb5 rail vdd12 vss testmux_channel
xchannel6 in6 tp sel6 onb6 rail vdd12 vss testmux_channel
xchannel7 in7 tp sel7 onb7 rail vdd12 vss testmux_channel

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
