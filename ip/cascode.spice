* Dablin output stage, thick-oxide cascode
.subckt cascode d cas mid g s
* 100 x 4 um at 21 mA: gm/ID about 3, gm3 < 0, Vgs near 1.2 V keeps the knee low
XM2 mid g s s sg13_hv_nmos w=400u l=0.45u ng=100
* 150 x 4 um: 0.1 V less Vgs than M2's width, so the knee drops with vcas held up
XM3 d cas mid s sg13_hv_nmos w=600u l=0.45u ng=150
.ends
