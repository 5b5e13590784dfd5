* Self-biased Vgs/R current reference for the stage mirrors

.subckt bias_ref iout vdd33 vss params: n=3

* Vgs/R core
* xmn1 runs at high overdrive, where the fall of its Vgs at the slow corners
* partly cancels the rise of the rppd, so the current holds to about +/-8%
* without trim.
xmn1 drive vref vss vss sg13_hv_nmos w=6u l=2u ng=1
xmn2 pgate drive vref vss sg13_hv_nmos w=20u l=1u ng=2
xrref vref vss vss rppd w=1u l=105u
xmp3 pgate pgate vdd33 vdd33 sg13_hv_pmos w=20u l=1u ng=1
xmp4 drive pgate vdd33 vdd33 sg13_hv_pmos w=20u l=1u ng=1
xwire pgate vss cparasitic c=20f

* Start-up
* The rhigh pull-up holds kick high while the core is off, and two diodes
* clamp it near 1.5 V so that xms never sees more than 3.3 V across its gate.
* xms dumps into rref rather than vss, which would pin pgate low and stall
* the core at a few hundred mV.
xrsu vdd33 kick vss rhigh w=0.5u l=100u
xmc1 kick kick clamp vss sg13_hv_nmos w=0.5u l=1u ng=1
xmc2 clamp clamp vss vss sg13_hv_nmos w=0.5u l=1u ng=1
xmk kick vref vss vss sg13_hv_nmos w=2u l=1u ng=1
xms pgate kick vref vss sg13_hv_nmos w=2u l=0.45u ng=1

* Output mirror
* Core current is half a unit (41.7 uA), so the output takes two fingers of
* the core's width per unit.
xrfeed pgate pout vss rppd w=1u l=80u
xcout pout vdd33 cap_cmim w=30u l=30u
xmp5 iout pout vdd33 vdd33 sg13_hv_pmos w={n*40u} l=1u ng={2*n}

.ends bias_ref
