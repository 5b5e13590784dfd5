* core snippet: a row written as groups of single-finger instances, and a mirror beside it
.subckt row_fingers d g s
XM1_0 d g s s sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_1 d g s s sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_2 d g s s sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
.ends

.subckt top g1 d1 vg1 vss
Xa d1 g1 vss row_fingers
Xb d1 g1 vss row_fingers
XMB1 vg1 vg1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
.ends

* a finger of the row tied to another drain
.subckt odd g1 d1 d2 vss
Xa d1 g1 vss row_fingers
Xb d2 g1 vss row_fingers
.ends
