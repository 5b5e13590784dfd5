* Trim buffer: each trim pin's complement, and the pin shifted onto a rail under vdd33

* One bit: its complement, and the bit shifted onto the rail
.subckt trim_buffer_shift in out_n out_hv rail hold vdd12 vss
xinv_n out_n in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv_p out_n in vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
* The shifter's nmos must win against its pmos with only 1.08 V of gate drive at ss_cold,
* so its W/L is 35 times the pmos's
xshift_n1 onb in vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift_n2 out_hv out_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xshift_p1 onb out_hv rail rail sg13_hv_pmos w=0.5u l=2u ng=1
xshift_p2 out_hv onb rail rail sg13_hv_pmos w=0.5u l=2u ng=1
* While vdd12 is absent, out_n sits at 0 V, so no finger's pull-down holds its gate. A weak
* pull-down on onb, biased from vg2 like the test mux's, then sets out_hv high, so every pass
* is on and each finger's gate sits on its mirror rather than floating.
xhold onb hold vss vss sg13_hv_nmos w=0.3u l=100u ng=1
.ends trim_buffer_shift

.subckt trim_buffer trim_d3 trim_d2 trim_d1 trim_d0 trim_o3 trim_o2 trim_o1 trim_o0
+ trim_d3_n trim_d2_n trim_d1_n trim_d0_n trim_o3_n trim_o2_n trim_o1_n trim_o0_n
+ trim_d3_hv trim_d2_hv trim_d1_hv trim_d0_hv trim_o3_hv trim_o2_hv trim_o1_hv trim_o0_hv vg2 vdd33 vdd12 vss

* Rail
* The core's trim passes take their gates from a tap like the cascode bias's (cas_bias), with
* 35/30 of its drop under vdd33, as the test mux's rail does. It drives the passes hard at
* ss_cold, stays under 3.3 V at 3.6 V whatever the output code, and carries no RF, which
* vcas itself does. Only the latches' leakage flows once the pins have settled.
xrail_top vdd33 rail vss rppd w=1u l=35u
xrail_tap rail vg2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* Holds the rail while a shifter flips
xrail_cap rail vss cap_cmim w=36u l=36u

* Bits
xd3 trim_d3 trim_d3_n trim_d3_hv rail vg2 vdd12 vss trim_buffer_shift
xd2 trim_d2 trim_d2_n trim_d2_hv rail vg2 vdd12 vss trim_buffer_shift
xd1 trim_d1 trim_d1_n trim_d1_hv rail vg2 vdd12 vss trim_buffer_shift
xd0 trim_d0 trim_d0_n trim_d0_hv rail vg2 vdd12 vss trim_buffer_shift
xo3 trim_o3 trim_o3_n trim_o3_hv rail vg2 vdd12 vss trim_buffer_shift
xo2 trim_o2 trim_o2_n trim_o2_hv rail vg2 vdd12 vss trim_buffer_shift
xo1 trim_o1 trim_o1_n trim_o1_hv rail vg2 vdd12 vss trim_buffer_shift
xo0 trim_o0 trim_o0_n trim_o0_hv rail vg2 vdd12 vss trim_buffer_shift
.ends trim_buffer
