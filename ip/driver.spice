* Dablin driver, thin-oxide common source
.subckt driver d g s
* 30 x 4 um at 2.5 mA: gm/ID about 10, gm3 > 0 up to about 6.5 mA
XM1 d g s s sg13_lv_nmos w=120u l=0.13u ng=30 rfmode=1
.ends
