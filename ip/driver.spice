* Dablin driver, thin-oxide common source
.subckt driver d g s
* 80 x 4 um at 4.6 mA: 14 uA/um and gm/ID near 11, well below the gm3 zero near 55 uA/um
XM1 d g s s sg13_lv_nmos w=320u l=0.13u ng=80 rfmode=1
.ends
