* Cascode gate bias

.subckt cas_bias vcas vg2 vdd33 vss

* vcas = vdd33 - 0.46 V
* At 3.0 V the drop leaves vcas at M3's Vgs plus M2's Vdsat plus the 0.6 V that mid loses
* at the current crest. At 3.6 V it holds vcas near 3.1 V, which the test mux still passes.
* xmtap copies MB2, so the drop is the stage's current density times an rppd, which holds
* within a few percent over the corners because the reference is itself a Vgs over an rppd.
xrtop vdd33 vcas vss rppd w=1u l=30u
xmtap vcas vg2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* Only 5 pF, so that the top level's 0.2 pF from the drain can move M3's gate with part of
* the drain's swing
xcdcas vcas vss cap_cmim w=57.7u l=57.7u
.ends cas_bias
