* Cascode gate bias

.subckt cas_bias vcas vg2 vdd33 vss

* vcas = vdd33 - 0.46 V
* At 3.0 V the drop leaves vcas at M3's Vgs plus M2's Vdsat plus the 0.6 V that mid loses
* at the current crest. At 3.6 V it holds vcas near 3.1 V, so the drain's peak at P1dB + 3 dB
* puts no more than 3.6 V across M3's gate oxide.
* xmtap copies MB2, so the drop is the stage's current density times an rppd, which holds
* within a few percent over the corners because the reference is itself a Vgs over an rppd.
xrtop vdd33 vcas vss rppd w=1u l=30u
xmtap vcas vg2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xcdcas vcas vss cap_cmim w=115u l=115u
.ends cas_bias
