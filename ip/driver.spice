* Dablin driver, thin-oxide common source
.subckt driver d g s
* 80 x 4 um at 4.8 mA keeps the first chain's 15 uA/um, so gm/ID stays near 11 and gm3 > 0
XM1 d g s s sg13_lv_nmos w=320u l=0.13u ng=80 rfmode=1
.ends
