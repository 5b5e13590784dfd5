* Replica current senses and the calibration resistor

.subckt sense_drv vg vdd12 vdd33 vs vss

* replica, 1:5
* Sixteen of the driver's 4 um fingers, written one instance a finger as the driver is, so
* each finger draws its own length and Vth: the kit draws a length offset (2 nm) once per
* instance, 1.5% of the current at l 0.13 um, which the fingers average down. Its mismatch
* sets the calibrated sense's error: 6.6% worst of 10 seeds at four fingers, 4.95% at eight,
* and 5.98% at eight once five more devices in the IP moved the draws (doc/failures.md).
xmrep_1 rdrain vg vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xmrep_2 rdrain vg vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xmrep_3 rdrain vg vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xmrep_4 rdrain vg vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xmrep_5 rdrain vg vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xmrep_6 rdrain vg vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xmrep_7 rdrain vg vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xmrep_8 rdrain vg vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xmrep_9 rdrain vg vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xmrep_10 rdrain vg vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xmrep_11 rdrain vg vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xmrep_12 rdrain vg vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xmrep_13 rdrain vg vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xmrep_14 rdrain vg vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xmrep_15 rdrain vg vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xmrep_16 rdrain vg vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1

* drain held at vdd12
* The driver's output conductance moves its current by most of a percent per 10 mV of Vds at
* L 0.13 um, so the replica's drain must sit where the driver's does. xmcas's gate is one
* Vgs above vdd12 from xmlift, which runs at the same current density, so xmcas's source
* lands on vdd12 at every corner.
xmcas casdrain lift rdrain vss sg13_hv_nmos w=64u l=0.45u ng=16
xmlift lift lift vdd12 vss sg13_hv_nmos w=16u l=0.45u ng=4
* Start-up: the loop xmcas, xmdiode, xmlfeed, xmlift feeds itself, and with lift low it also
* holds a state of no current, which the operating point fell into at ss_cold (doc/failures.md).
* About 3 uA from vdd33 keeps lift up; it is 1.5% of xmlift's 0.2 mA, a fraction of a mV of Vgs.
xrsu vdd33 lift vss rhigh w=0.5u l=100u

* pmos mirror from vdd33, 4:1
* Wide enough that the diode's Vsg stays near 1.2 V at ss_hot, which keeps xmcas saturated
* with 3.0 V on vdd33; twice the width for the replica's twice the current, so the lift
* feed and the output keep the current density and the currents that they had at 1:10.
xmdiode casdrain casdrain vdd33 vdd33 sg13_hv_pmos w=256u l=1u ng=32
xmlfeed lift casdrain vdd33 vdd33 sg13_hv_pmos w=64u l=1u ng=8
xmout vs casdrain vdd33 vdd33 sg13_hv_pmos w=64u l=1u ng=8

* rsense, 4 units: about 1 V at the driver's 5 mA
xrs1 vs rs1 vss rppd w=2u l=8u
xrs2 rs1 rs2 vss rppd w=2u l=8u
xrs3 rs2 rs3 vss rppd w=2u l=8u
xrs4 rs3 vss vss rppd w=2u l=8u

.ends sense_drv


.subckt sense_out vg vcas vdd33 vs vss

* replica, 1:25
* M3's copy keeps M2's copy at the stage's Vds, so the replica's drain can sit a pmos Vgs
* below vdd33. Twice the area that the current needs, for the same reason as the driver's.
* One instance a finger, as in the stage.
xm2rep_1 mid vg vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xm2rep_2 mid vg vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xm2rep_3 mid vg vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xm2rep_4 mid vg vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xm3rep_1 rdrain vcas mid vss sg13_hv_nmos w=4u l=0.45u ng=1
xm3rep_2 rdrain vcas mid vss sg13_hv_nmos w=4u l=0.45u ng=1
xm3rep_3 rdrain vcas mid vss sg13_hv_nmos w=4u l=0.45u ng=1
xm3rep_4 rdrain vcas mid vss sg13_hv_nmos w=4u l=0.45u ng=1
xm3rep_5 rdrain vcas mid vss sg13_hv_nmos w=4u l=0.45u ng=1
xm3rep_6 rdrain vcas mid vss sg13_hv_nmos w=4u l=0.45u ng=1
xm3rep_7 rdrain vcas mid vss sg13_hv_nmos w=4u l=0.45u ng=1
xm3rep_8 rdrain vcas mid vss sg13_hv_nmos w=4u l=0.45u ng=1

* pmos mirror, 4:1
xmdiode rdrain rdrain vdd33 vdd33 sg13_hv_pmos w=256u l=1u ng=32
xmout vs rdrain vdd33 vdd33 sg13_hv_pmos w=64u l=1u ng=8

* rsense, 4 units: 0.9 V at 21 mA in the stage
xrs1 vs rs1 vss rppd w=2u l=8u
xrs2 rs1 rs2 vss rppd w=2u l=8u
xrs3 rs2 rs3 vss rppd w=2u l=8u
xrs4 rs3 vss vss rppd w=2u l=8u

.ends sense_out


* Calibration resistor
* Every rsense is made of this unit strip (w 2 um, l 8 um), so vs1 and vs2 scale with its
* value, about 1.07 kohm at the typical corner (0.96 kohm bcs, 1.18 kohm wcs at 85 C).
.subckt sense_cal a vss
xrcal a vss vss rppd w=2u l=8u
.ends sense_cal
