* Dablin core: driver, output cascode and their bias mirrors
.include driver.spice
.include cascode.spice

.subckt dablin_core g1 d1 g2 d3 vcas mid vg1 vg2 trim_d3_hv trim_d2_hv trim_d1_hv trim_d0_hv
+ trim_d3_n trim_d2_n trim_d1_n trim_d0_n trim_o3_hv trim_o2_hv trim_o1_hv trim_o0_hv
+ trim_o3_n trim_o2_n trim_o1_n trim_o0_n vss
Xdriver d1 g1 vss driver
Xcascode d3 vcas mid g2 vss cascode

* driver mirror, about 1:13 at code 8
* Each pin that is high adds its fingers beside the diode, so a higher code means less stage
* current: biastrim at tt reads 6.89 mA at code 0, 4.15 mA at code 8 and 3.18 mA at code 15.
* The range holds the driver currents at which the corners' gain change crosses zero, from
* ff_cold's 5.2 mA at tt's bias (code 3.7) to ss_hot_bcs's near 3.5 mA (code 12 to 12.7).
* A 26.4 um base with 2.2 um fingers holds the same span in finer steps, but puts code 8 at
* 3.98 mA and the mirror ratio at code 8 under 10.9 at ss_cold (10.57). Eight fingers, so the
* layout can split the diode into two halves about M1's centroid.
XMB1 vg1 vg1 vss vss sg13_lv_nmos w=22u l=0.13u ng=8 rfmode=1
* Every trim finger has the same width, so the binary weights hold. Narrow fingers carry less
* current per micron than wide ones, and mixed widths made the code 7 to 8 step 2.5 LSB.
* The current goes as the inverse of the diode's width, so the steps shrink as the code rises,
* from 2.3 LSB at code 0 to 0.42 LSB at code 15 over the five corners.
XMT1a vg1 fg1a vss vss sg13_lv_nmos w=2.55u l=0.13u ng=1 rfmode=1
XMT1b vg1 fg1b vss vss sg13_lv_nmos w=5.1u l=0.13u ng=2 rfmode=1
XMT1c vg1 fg1c vss vss sg13_lv_nmos w=10.2u l=0.13u ng=4 rfmode=1
XMT1d vg1 fg1d vss vss sg13_lv_nmos w=20.4u l=0.13u ng=8 rfmode=1

* driver trim gates: joined to vg1 while the bit is high, held at vss while it is low
* A pass carries no current, but it must hold an on finger's gate at vg1 against the kick of a
* neighbouring gate that switches. A thin pass gated from vdd12 had only 0.48 V over vg1 at
* ss_cold and took microseconds to bring a kicked gate back, so the passes are thick oxide and
* take their gates from the cascode rail (trim_buffer), as the output trim's must.
XMS1a fg1a trim_d0_hv vg1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMS1b fg1b trim_d1_hv vg1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMS1c fg1c trim_d2_hv vg1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMS1d fg1d trim_d3_hv vg1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMG1a fg1a trim_d0_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG1b fg1b trim_d1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG1c fg1c trim_d2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG1d fg1d trim_d3_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* output mirror, 1:50 at code 8
XMB2 vg2 vg2 vss vss sg13_hv_nmos w=6.16u l=0.45u ng=2
* Trim fingers are at the hv minimum width of 0.3 um and longer than the base, so each counts
* as about 0.23 um of it and one LSB stays near 3% of the stage current. 0.615 um and not the
* 0.6 um of the fingers that had a switch under their source: with their sources on vss they
* give the earlier codes' currents within 0.07 LSB at the five corners.
XMT2a vg2 fg2a vss vss sg13_hv_nmos w=0.3u l=0.615u ng=1
XMT2b vg2 fg2b vss vss sg13_hv_nmos w=0.6u l=0.615u ng=2
XMT2c vg2 fg2c vss vss sg13_hv_nmos w=1.2u l=0.615u ng=4
XMT2d vg2 fg2d vss vss sg13_hv_nmos w=2.4u l=0.615u ng=8

* output trim gates
* vg2 sits above vdd12 at ss_cold (1.2 V against 1.08 V), so a pass gated from vdd12 could not
* reach it. The pull-downs see at most vg2 across them and stay thin.
XMS2a fg2a trim_o0_hv vg2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMS2b fg2b trim_o1_hv vg2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMS2c fg2c trim_o2_hv vg2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMS2d fg2d trim_o3_hv vg2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMG2a fg2a trim_o0_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG2b fg2b trim_o1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG2c fg2c trim_o2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG2d fg2d trim_o3_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
