* Dablin core: driver, output cascode and their bias mirrors
.include driver.spice
.include cascode.spice

.subckt dablin_core g1 d1 g2 d3 vcas mid vg1 vg2 trim_d3 trim_d2 trim_d1 trim_d0 trim_o3 trim_o2 trim_o1 trim_o0 vss
Xdriver d1 g1 vss driver
Xcascode d3 vcas mid g2 vss cascode

* driver mirror, 1:10 at code 8
* Base plus bit 3 counts as 32 um against the driver's 320 um. Each pin that is high adds a
* diode finger, so a higher code means less stage current (code 0 +30%, code 15 -17%).
* Eight base fingers, so the layout can split the diode into two halves about M1's centroid.
XMB1 vg1 vg1 vss vss sg13_lv_nmos w=29.84u l=0.13u ng=8 rfmode=1
XMT1a vg1 vg1 st1a vss sg13_lv_nmos w=0.92u l=0.13u ng=1 rfmode=1
XMT1b vg1 vg1 st1b vss sg13_lv_nmos w=1.84u l=0.13u ng=2 rfmode=1
XMT1c vg1 vg1 st1c vss sg13_lv_nmos w=3.68u l=0.13u ng=4 rfmode=1
XMT1d vg1 vg1 st1d vss sg13_lv_nmos w=7.36u l=0.13u ng=8 rfmode=1
* Every trim finger has the same width (0.92 um), so the binary weights hold. Narrow
* fingers carry less current per micron than wide ones, and mixed widths made the
* code 7 to 8 step 2.5 LSB.
* switches at the vss end, about 3x the finger so their drop stays under 10 mV
XMS1a st1a trim_d0 vss vss sg13_lv_nmos w=2.7u l=0.13u ng=1
XMS1b st1b trim_d1 vss vss sg13_lv_nmos w=5.4u l=0.13u ng=2
XMS1c st1c trim_d2 vss vss sg13_lv_nmos w=10.8u l=0.13u ng=4
XMS1d st1d trim_d3 vss vss sg13_lv_nmos w=21.6u l=0.13u ng=8

* output mirror, 1:50 at code 8
* Trim fingers are at the hv minimum width of 0.3 um and 0.6 um long, so each counts as
* about 0.23 um of the base and one LSB stays near 3% of the stage current.
XMB2 vg2 vg2 vss vss sg13_hv_nmos w=6.16u l=0.45u ng=2
XMT2a vg2 vg2 st2a vss sg13_hv_nmos w=0.3u l=0.6u ng=1
XMT2b vg2 vg2 st2b vss sg13_hv_nmos w=0.6u l=0.6u ng=2
XMT2c vg2 vg2 st2c vss sg13_hv_nmos w=1.2u l=0.6u ng=4
XMT2d vg2 vg2 st2d vss sg13_hv_nmos w=2.4u l=0.6u ng=8
XMS2a st2a trim_o0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMS2b st2b trim_o1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMS2c st2c trim_o2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMS2d st2d trim_o3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends
