* Dablin top level
.include coil.spice
.include core.spice
.include trim_buffer.spice
.include bias_ref.spice
.include sense.spice
.include cas_bias.spice
.include testmux.spice
.include tac.spice

.subckt dablin rfin rfout vdd12 vdd33 vss trim_d3 trim_d2 trim_d1 trim_d0 trim_o3 trim_o2 trim_o1 trim_o0 tck tdi trst_n tp

* input match
* Series L with the gate's shunt C steps 50 ohm up to the gate, Q near 3. The driver's own
* Cgs is all the shunt C that the match needs, so there is no gate capacitor.
Xcin rfin nin cap_cmim w=75u l=75u
Xlin nin g1in coil l=9.8n
* Rfeed1 of about 0.5 kohm damps the gate. On the extracted core, whose fingers are simulated
* one by one with less gate resistance, 1.6 kohm left K at -52 near 1.5 GHz.
Xrfeed1 g1in vg1 vss rppd w=1u l=1.5u

* core
Xcore g1 d1 g2 d3 vcas mid vg1 vg2 trim_d3_hv trim_d2_hv trim_d1_hv trim_d0_hv trim_d3_n trim_d2_n trim_d1_n trim_d0_n
+ trim_o3_hv trim_o2_hv trim_o1_hv trim_o0_hv trim_o3_n trim_o2_n trim_o1_n trim_o0_n vss dablin_core

* trim pins' complements, and the pins on a rail under vdd33 for the core's trim passes
Xtrim trim_d3 trim_d2 trim_d1 trim_d0 trim_o3 trim_o2 trim_o1 trim_o0
+ trim_d3_n trim_d2_n trim_d1_n trim_d0_n trim_o3_n trim_o2_n trim_o1_n trim_o0_n
+ trim_d3_hv trim_d2_hv trim_d1_hv trim_d0_hv trim_o3_hv trim_o2_hv trim_o1_hv trim_o0_hv vg2 vdd33 vdd12 vss trim_buffer

* gate straps of the drawn core
* Each RF row's gates hang on a Metal1 bar 0.7 um wide, fed at its left end, with one poly
* contact a finger (layout/core.py). The C-only extraction holds no wire resistance, so the bars
* are written here, outside the core, for the schematic and the extraction alike. A bar loaded
* evenly along its length acts as a third of its resistance: 0.11 ohm/sq over 41.1, 83.3 and
* 166.3 um gives 6.5, 13.1 and 26.1 ohm, so 2.15, 4.36 and 8.71 ohm.
Xstrap1 g1in g1 Rparasitic r=2.15
Xstrap2 g2in g2 Rparasitic r=4.36
Xstrap3 vcasin vcas Rparasitic r=8.71

* interstage
* A high-pass L-section (Cs, L2) steps the drain's swing up to M2's gate, 2.4 at tt and 2.5 at
* the fast corners, which holds d1 within 1.8 V at P1dB + 3 dB. Rd2 with M2's gate and L2's own
* loss sets the interstage gain G1.
* L1 and Cd1 resonate at the drain with a low L/C ratio. A larger L1 leaves the drain load
* inductive just below the band, where the driver's Cgd turns it into a negative gate
* conductance, and it lets the second harmonic through Cs to M2's gate.
* driver drain feed
* The thin-oxide driver's gate-drain peak is the drain's DC over the gate's plus the drain's
* upswing and the gate's downswing, which meet in the same half cycle. With 10 ohm here it read
* 1.74 V at P1dB + 3 dB (ff, -40 C, wcs passives, 1.32/3.6 V), over the kit's 1.65 V. Rdd1 of
* about 18 ohm drops about 80 mV at the driver's 4.2 mA at rest but several times that at the
* 20-30 mA that the driver averages 3 dB past compression. It is rppd like the bias references'
* resistors, so its quiescent drop, their Vgs/R times R, holds its size over rppd's spread.
Xrdd1 vdd12 vdd12d vss rppd w=20u l=1.15u
* L1 returns its RF current through Cdd1 (80 pF, four 20 pF plates, 0.8 ohm at 2.4 GHz), not
* through Rdd1. Cdd1's reactance in series takes 0.055 nH off L1's, so L1 is 0.855 nH for the
* 0.8 nH that the drain's tank was tuned with against a stiff supply.
Xcdd1a vdd12d vss cap_cmim w=115u l=115u
Xcdd1b vdd12d vss cap_cmim w=115u l=115u
Xcdd1c vdd12d vss cap_cmim w=115u l=115u
Xcdd1d vdd12d vss cap_cmim w=115u l=115u
Xl1 vdd12d d1 coil l=0.855n
Xcd1 d1 vss cap_cmim w=57.5u l=57.5u
Xcs d1 g2in cap_cmim w=39.8u l=39.8u
Xl2 g2in n2 coil l=1.93n
Xrd2 g2in n2 vss rppd w=2u l=7u
* L2 returns through its own capacitor, so its RF current stays out of the mirror node vg2
Xc2 n2 vss cap_cmim w=115u l=115u
Xrfeed2 n2 vg2 vss rppd w=1u l=4u

* output match
* The choke and the series C form a high-pass L-match, 50 ohm up to about 90 ohm at the drain.
Xl3 vdd33 d3 coil l=4.5n
Xcout d3 rfout cap_cmim w=31.5u l=31.5u

* cascode gate follows the drain
* A fixed vcas leaves M3's gate-drain voltage at the whole drain swing, 3.25 V at ff_cold at
* P1dB + 3 dB against the 3.3 V rating. 0.2 pF into vcas's 5 pF, with M3's own gate capacitance
* from mid, moves the gate with about a sixth of the drain's swing. At ff_hot M3's gate swings
* 2.59-3.49 V at -4 dBm in, P1dB + 3 dB (drain 0.75-6.42 V), and 2.84-3.35 V at -10 dBm in.
* That takes about 0.35 V off the peak and costs about 0.8 dB of gain. Only M3 and the low-pass
* to vcasdc take vcasin.
Xcf d3 vcasin cap_cmim w=11.5u l=11.5u

* drain snubber
* The drawn M3 couples its drain to mid through about 120 fF of finger metal, which gives the
* drain a negative conductance near -2.5 mS above 6 GHz (K < 1 at 10 GHz on the extracted core).
* 150 ohm behind 150 fF loads d3 with about 4 mS there and costs 0.7 mS at 2.4 GHz.
Xsnr d3 snub vss rppd w=2u l=1.15u
Xsnc snub vss cap_cmim w=10u l=10u

* bias
Xref1 vg1 vdd33 vss bias_ref n=4
Xref2 vg2 vdd33 vss bias_ref n=5
Xcdv1 vg1 vss cap_cmim w=81u l=81u
Xcdv2 vg2 vss cap_cmim w=81u l=81u

* cascode gate
Xcas vcasin vg2 vdd33 vss cas_bias

* quiet copy of vcas
* vcasin carries RF in mission mode, so the test mux's channel 4 and the output sense read
* it through 2 kohm and 2 pF (40 MHz), which leave 20 mV of ripple at ff_hot at P1dB + 3 dB.
* The tester's 0.3 uA drops 0.6 mV in the resistor.
Xrcasdc vcasin vcasdc vss rppd w=1u l=7.5u
Xccasdc vcasdc vss cap_cmim w=36u l=36u

* replica sense and calibration resistor
Xsense1 vg1 vdd12d vdd33 vs1 vss sense_drv
Xsense2 vg2 vcasdc vdd33 vs2 vss sense_out
Xcal vcal vss sense_cal

* test access
Xmux vg1 vg2 vs1 vs2 vcasdc vss vss vcal sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tp vdd33 vdd12 vss testmux
Xtac tck tdi trst_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd12 vss tac

* supply decoupling
Xcd12 vdd12 vss cap_cmim w=115u l=115u
Xcd33a vdd33 vss cap_cmim w=115u l=115u
Xcd33b vdd33 vss cap_cmim w=115u l=115u

* wire loads outside the drawn core
* dablin_core's own wiring comes from its extraction. These are the routes from its pins and
* the pads to the off-core coils and capacitors.
Xw1 rfin vss cparasitic c=30f
Xw2 nin vss cparasitic c=20f
Xw3 g1in vss cparasitic c=15f
Xw4 d1 vss cparasitic c=20f
Xw5 g2in vss cparasitic c=20f
Xw6 d3 vss cparasitic c=25f
Xw7 rfout vss cparasitic c=30f
.ends dablin
