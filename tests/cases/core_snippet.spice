* core snippet: a stage subcircuit, a mirror device and a trim finger with its gate switches
.subckt stage d g s
XM1 d g s s sg13_lv_nmos w=240u l=0.13u ng=60 rfmode=1
.ends

.subckt top g1 d1 vg1 trim_d0
+ trim_d0_n vss
Xdriver d1 g1 vss stage
XMB1 vg1 vg1 vss vss sg13_lv_nmos w=11.19u l=130n ng=3 rfmode=1
* trim finger, the pass that joins its gate to vg1 and the pull-down that holds it at vss
XMT1a vg1 fg1a vss vss sg13_lv_nmos w=0.345u l=0.13u ng=1
XMS1a fg1a trim_d0 vg1 vss sg13_lv_nmos w=1e-6 l=0.13u
XMG1a fg1a trim_d0_n vss vss sg13_lv_nmos w=0.5u
+ l=0.2u
.ends
