* Dablin output stage, thick-oxide cascode
.subckt cascode d cas mid g s
* 100 x 4 um at 21 mA: gm/ID about 3, gm3 < 0, Vgs near 1.2 V keeps the knee low
XM2 mid g s s sg13_hv_nmos w=400u l=0.45u ng=100
* 200 x 4 um: M3's Vgs rises less at the current crest, so mid keeps M2 out of triode
XM3 d cas mid s sg13_hv_nmos w=800u l=0.45u ng=200
.ends
