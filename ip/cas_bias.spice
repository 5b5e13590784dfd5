* Cascode gate bias

.subckt cas_bias vcas vg2 vdd33 vss

* offset current from the output mirror
* xmtap copies MB2 at about 50 uA/um, so the offset follows the stage's current density
* and its rppd spread. Their product (current times rppd) holds within about 3% over the
* corners, while M3's Vgs moves 1.18-1.36 V.
xmtap ptap vg2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmpd ptap ptap vdd33 vdd33 sg13_hv_pmos w=4u l=1u ng=1
xmpo vcas ptap vdd33 vdd33 sg13_hv_pmos w=8u l=1u ng=2

* divider, 0.40 vdd33 behind 16 kohm
* The share of vdd33 lifts vcas to 2.6 V at 3.6 V, where the drain's peak would otherwise
* put more than 3.6 V across M3's gate oxide. The offset current through the same 16 kohm
* sets vcas at 3.0 V: M3's Vgs, M2's Vdsat and the 0.6 V that mid loses at the current crest.
xrtop vdd33 vcas vss rppd w=1u l=154u
xrbot vcas vss vss rppd w=1u l=103u
xcdcas vcas vss cap_cmim w=115u l=115u
.ends cas_bias
