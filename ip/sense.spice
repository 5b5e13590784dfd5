* Replica current senses and the calibration resistor

.subckt sense_drv vg vdd12 vdd33 vs vss
* vdd33 is not used here, and stays in the port list for the top level

* replica, 1:10
xmrep drain vg vss vss sg13_lv_nmos w=12u l=0.13u ng=3 rfmode=1

* rtop, unit/5, about 65 mV at 2.5 mA in the driver
xrtop1 vdd12 drain vss rppd w=2u l=8u
xrtop2 vdd12 drain vss rppd w=2u l=8u
xrtop3 vdd12 drain vss rppd w=2u l=8u
xrtop4 vdd12 drain vss rppd w=2u l=8u
xrtop5 vdd12 drain vss rppd w=2u l=8u

* equal-density pair
* xmeq and xmread run at the same current density, so rread sees the same drop as rtop and
* passes a fixed share of the replica's current into rsense. The diode's current comes from a
* replica finger on the same gate, which keeps the densities together over the corners without
* a loop or an amplifier.
xmeq bias bias drain vdd12 sg13_lv_pmos w=64u l=0.5u ng=4
xmsink bias vg vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1

* read-out, unit/3
xmread vs bias read vdd12 sg13_lv_pmos w=176u l=0.5u ng=11
xrread1 vdd12 read vss rppd w=2u l=8u
xrread2 vdd12 read vss rppd w=2u l=8u
xrread3 vdd12 read vss rppd w=2u l=8u

* rsense, 4 units
xrs1 vs rs1 vss rppd w=2u l=8u
xrs2 rs1 rs2 vss rppd w=2u l=8u
xrs3 rs2 rs3 vss rppd w=2u l=8u
xrs4 rs3 vss vss rppd w=2u l=8u

.ends sense_drv


.subckt sense_out vg vcas vdd33 vs vss

* replica, 1:50
xm2rep mid vg vss vss sg13_hv_nmos w=8u l=0.45u ng=2
xm3rep drain vcas mid vss sg13_hv_nmos w=8u l=0.45u ng=2

* rtop, unit/7, about 50 mV below the output stage's drain at 21 mA
xrtop1 vdd33 drain vss rppd w=2u l=8u
xrtop2 vdd33 drain vss rppd w=2u l=8u
xrtop3 vdd33 drain vss rppd w=2u l=8u
xrtop4 vdd33 drain vss rppd w=2u l=8u
xrtop5 vdd33 drain vss rppd w=2u l=8u
xrtop6 vdd33 drain vss rppd w=2u l=8u
xrtop7 vdd33 drain vss rppd w=2u l=8u

* equal-density pair, the diode fed by a cascoded 2 um copy of the replica
xmeq bias bias drain vdd33 sg13_hv_pmos w=32u l=2u ng=4
xm3sink bias vcas sinkmid vss sg13_hv_nmos w=2u l=0.45u ng=1
xm2sink sinkmid vg vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* read-out, unit/2
xmread vs bias read vdd33 sg13_hv_pmos w=48u l=2u ng=6
xrread1 vdd33 read vss rppd w=2u l=8u
xrread2 vdd33 read vss rppd w=2u l=8u

* rsense, 4 units
xrs1 vs rs1 vss rppd w=2u l=8u
xrs2 rs1 rs2 vss rppd w=2u l=8u
xrs3 rs2 rs3 vss rppd w=2u l=8u
xrs4 rs3 vss vss rppd w=2u l=8u

.ends sense_out


* Calibration resistor
* Every rppd in the senses is this unit strip (w 2 um, l 8 um), so vs1 and vs2 scale with its
* value, about 1.07 kohm at the typical corner (0.96 kohm bcs, 1.18 kohm wcs at 85 C).
.subckt sense_cal a vss
xrcal a vss vss rppd w=2u l=8u
.ends sense_cal
