* core snippet: a stage subcircuit, a mirror device and a trim finger
.subckt stage d g s
XM1 d g s s sg13_lv_nmos w=240u l=0.13u ng=60 rfmode=1
.ends

.subckt top g1 d1 vg1 trim_d0 vss
Xdriver d1 g1 vss stage
XMB1 vg1 vg1 vss vss sg13_lv_nmos w=11.19u l=130n ng=3 rfmode=1
* trim finger and its switch
XMT1a vg1 vg1 st1a vss sg13_lv_nmos w=0.345u l=0.13u ng=1
XMS1a st1a trim_d0 vss vss sg13_lv_nmos w=1e-6 l=0.13u
.ends
