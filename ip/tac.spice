* Test-access controller, rtl/tac.sv run through d_cosim

.subckt tac tck tdi trst_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd12 vss

* Input bridges
* The threshold sits at half the lowest vdd12, since a code model can't follow a supply port.
ain [tck tdi trst_n] [dtck dtdi dtrst_n] tac_in
.model tac_in adc_bridge in_low=0.54 in_high=0.54 rise_delay=100p fall_delay=100p

* Controller
* Icarus needs the compiled file's full path with its extension. signoff puts the project's root
* in place of $ROOT, and a vector port maps MSB first onto the node list.
actl [dtck dtdi dtrst_n] [dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0] tac_rtl
.model tac_rtl d_cosim simulation="ivlng" delay=300p sim_args=["$ROOT/build/tac.vvp"]

* Output bridges
* An unknown output is driven to 0 V. Icarus misses a reset that is already low at time zero,
* since it sees no edge, while the silicon's flops are held clear by the level of trst_n.
aout [dsel0 dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7] [asel0 asel1 asel2 asel3 asel4 asel5 asel6 asel7] tac_out
.model tac_out dac_bridge out_low=0 out_high=1.2 out_undef=0 t_rise=200p t_fall=200p

* Output buffers
xbuf0 sel0 asel0 vdd12 vss sg13g2_buf_1
xbuf1 sel1 asel1 vdd12 vss sg13g2_buf_1
xbuf2 sel2 asel2 vdd12 vss sg13g2_buf_1
xbuf3 sel3 asel3 vdd12 vss sg13g2_buf_1
xbuf4 sel4 asel4 vdd12 vss sg13g2_buf_1
xbuf5 sel5 asel5 vdd12 vss sg13g2_buf_1
xbuf6 sel6 asel6 vdd12 vss sg13g2_buf_1
xbuf7 sel7 asel7 vdd12 vss sg13g2_buf_1

.ends tac
