* Dablin driver, thin-oxide common source

* ten fingers of the drawn row
* Every 4 um finger is its own instance, as Magic extracts the drawn row, so the model's
* gate-resistance offset and the mismatch draw apply finger by finger in both views.
.subckt driver_fingers d g s
XM1_0 d g s s sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0 rfmode=1
XM1_1 d g s s sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0 rfmode=1
XM1_2 d g s s sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0 rfmode=1
XM1_3 d g s s sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0 rfmode=1
XM1_4 d g s s sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0 rfmode=1
XM1_5 d g s s sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0 rfmode=1
XM1_6 d g s s sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0 rfmode=1
XM1_7 d g s s sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0 rfmode=1
XM1_8 d g s s sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0 rfmode=1
XM1_9 d g s s sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0 rfmode=1
.ends

.subckt driver d g s
* 80 x 4 um at about 5 mA: 16 uA/um and gm/ID near 11, well below the gm3 zero near 55 uA/um
Xf0 d g s driver_fingers
Xf1 d g s driver_fingers
Xf2 d g s driver_fingers
Xf3 d g s driver_fingers
Xf4 d g s driver_fingers
Xf5 d g s driver_fingers
Xf6 d g s driver_fingers
Xf7 d g s driver_fingers
.ends
