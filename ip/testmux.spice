* Test mux: eight hv transmission gates onto tp

.subckt testmux in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tp vdd12 vdd33 vss

* Gate rail
* The rail sits one pmos diode below vdd33 (2.2-3.0 V over the corners), so no hv gate in the
* mux sees more than 3.3 V when vdd33 is 3.6 V. Every rail-side body is tied to the rail.
* Diode: body on its source, so the drop is a plain Vth with no body effect
xrail_diode vdd33 rail rail vdd33 sg13_hv_pmos w=2u l=1u ng=1
* Sink: long and narrow for well under 1 uA, the mux's whole draw on vdd33
* With vcas selected, tp sits above the rail and the idle channels' pmos drains leak into it.
* The leak can't exceed the sink current, so a weak sink keeps vcas's droop near 2 mV, and the
* rail, lifted a little by it, still stays under 3.3 V (3.25 V at ff_hot).
xrail_sink rail vdd12 vss vss sg13_hv_nmos w=0.5u l=50u ng=1
* Holds the rail while a level shifter flips
xrail_cap rail vss cap_cmim w=10u l=10u

* Channel 0
xinv0_n selb0 sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv0_p selb0 sel0 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
* The shifter's nmos must win against its pmos with only 1.08 V of gate drive at ss_cold,
* so its W/L is 35 times the pmos's
xshift0_n1 onb0 sel0 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift0_n2 on0 selb0 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift0_p1 onb0 on0 rail rail sg13_hv_pmos w=0.5u l=2u ng=1
xshift0_p2 on0 onb0 rail rail sg13_hv_pmos w=0.5u l=2u ng=1
* Gate sizes give 1.4 kohm at most over 0-2.4 V, at ss_cold where the rail is lowest
xgate0_n in0 on0 tp vss sg13_hv_nmos w=20u l=0.45u ng=4
xgate0_p in0 onb0 tp rail sg13_hv_pmos w=40u l=0.45u ng=8

* Channel 1
xinv1_n selb1 sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv1_p selb1 sel1 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
xshift1_n1 onb1 sel1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift1_n2 on1 selb1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift1_p1 onb1 on1 rail rail sg13_hv_pmos w=0.5u l=2u ng=1
xshift1_p2 on1 onb1 rail rail sg13_hv_pmos w=0.5u l=2u ng=1
xgate1_n in1 on1 tp vss sg13_hv_nmos w=20u l=0.45u ng=4
xgate1_p in1 onb1 tp rail sg13_hv_pmos w=40u l=0.45u ng=8

* Channel 2
xinv2_n selb2 sel2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv2_p selb2 sel2 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
xshift2_n1 onb2 sel2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift2_n2 on2 selb2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift2_p1 onb2 on2 rail rail sg13_hv_pmos w=0.5u l=2u ng=1
xshift2_p2 on2 onb2 rail rail sg13_hv_pmos w=0.5u l=2u ng=1
xgate2_n in2 on2 tp vss sg13_hv_nmos w=20u l=0.45u ng=4
xgate2_p in2 onb2 tp rail sg13_hv_pmos w=40u l=0.45u ng=8

* Channel 3
xinv3_n selb3 sel3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv3_p selb3 sel3 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
xshift3_n1 onb3 sel3 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift3_n2 on3 selb3 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift3_p1 onb3 on3 rail rail sg13_hv_pmos w=0.5u l=2u ng=1
xshift3_p2 on3 onb3 rail rail sg13_hv_pmos w=0.5u l=2u ng=1
xgate3_n in3 on3 tp vss sg13_hv_nmos w=20u l=0.45u ng=4
xgate3_p in3 onb3 tp rail sg13_hv_pmos w=40u l=0.45u ng=8

* Channel 4
xinv4_n selb4 sel4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv4_p selb4 sel4 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
xshift4_n1 onb4 sel4 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift4_n2 on4 selb4 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift4_p1 onb4 on4 rail rail sg13_hv_pmos w=0.5u l=2u ng=1
xshift4_p2 on4 onb4 rail rail sg13_hv_pmos w=0.5u l=2u ng=1
xgate4_n in4 on4 tp vss sg13_hv_nmos w=20u l=0.45u ng=4
xgate4_p in4 onb4 tp rail sg13_hv_pmos w=40u l=0.45u ng=8

* Channel 5
xinv5_n selb5 sel5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv5_p selb5 sel5 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
xshift5_n1 onb5 sel5 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift5_n2 on5 selb5 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift5_p1 onb5 on5 rail rail sg13_hv_pmos w=0.5u l=2u ng=1
xshift5_p2 on5 onb5 rail rail sg13_hv_pmos w=0.5u l=2u ng=1
xgate5_n in5 on5 tp vss sg13_hv_nmos w=20u l=0.45u ng=4
xgate5_p in5 onb5 tp rail sg13_hv_pmos w=40u l=0.45u ng=8

* Channel 6
xinv6_n selb6 sel6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv6_p selb6 sel6 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
xshift6_n1 onb6 sel6 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift6_n2 on6 selb6 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift6_p1 onb6 on6 rail rail sg13_hv_pmos w=0.5u l=2u ng=1
xshift6_p2 on6 onb6 rail rail sg13_hv_pmos w=0.5u l=2u ng=1
xgate6_n in6 on6 tp vss sg13_hv_nmos w=20u l=0.45u ng=4
xgate6_p in6 onb6 tp rail sg13_hv_pmos w=40u l=0.45u ng=8

* Channel 7
xinv7_n selb7 sel7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv7_p selb7 sel7 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
xshift7_n1 onb7 sel7 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift7_n2 on7 selb7 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift7_p1 onb7 on7 rail rail sg13_hv_pmos w=0.5u l=2u ng=1
xshift7_p2 on7 onb7 rail rail sg13_hv_pmos w=0.5u l=2u ng=1
xgate7_n in7 on7 tp vss sg13_hv_nmos w=20u l=0.45u ng=4
xgate7_p in7 onb7 tp rail sg13_hv_pmos w=40u l=0.45u ng=8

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
