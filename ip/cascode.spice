* Dablin output stage, thick-oxide cascode

* ten fingers of each drawn row
* Every 4 um finger is its own instance, as Magic extracts the drawn row, so the model's
* gate-resistance offset and the mismatch draw apply finger by finger in both views.
.subckt cascode_m2_fingers d g s
XM2_0 d g s s sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
XM2_1 d g s s sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
XM2_2 d g s s sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
XM2_3 d g s s sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
XM2_4 d g s s sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
XM2_5 d g s s sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
XM2_6 d g s s sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
XM2_7 d g s s sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
XM2_8 d g s s sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
XM2_9 d g s s sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
.ends

.subckt cascode_m3_fingers d g s b
XM3_0 d g s b sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
XM3_1 d g s b sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
XM3_2 d g s b sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
XM3_3 d g s b sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
XM3_4 d g s b sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
XM3_5 d g s b sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
XM3_6 d g s b sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
XM3_7 d g s b sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
XM3_8 d g s b sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
XM3_9 d g s b sg13_hv_nmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
.ends

.subckt cascode d cas mid g s
* M2: 100 x 4 um at 21 mA, gm/ID about 3, gm3 < 0, Vgs near 1.2 V keeps the knee low
Xm2f0 mid g s cascode_m2_fingers
Xm2f1 mid g s cascode_m2_fingers
Xm2f2 mid g s cascode_m2_fingers
Xm2f3 mid g s cascode_m2_fingers
Xm2f4 mid g s cascode_m2_fingers
Xm2f5 mid g s cascode_m2_fingers
Xm2f6 mid g s cascode_m2_fingers
Xm2f7 mid g s cascode_m2_fingers
Xm2f8 mid g s cascode_m2_fingers
Xm2f9 mid g s cascode_m2_fingers
* M3: 200 x 4 um, so its Vgs rises less at the current crest and mid keeps M2 out of triode
Xm3f0 d cas mid s cascode_m3_fingers
Xm3f1 d cas mid s cascode_m3_fingers
Xm3f2 d cas mid s cascode_m3_fingers
Xm3f3 d cas mid s cascode_m3_fingers
Xm3f4 d cas mid s cascode_m3_fingers
Xm3f5 d cas mid s cascode_m3_fingers
Xm3f6 d cas mid s cascode_m3_fingers
Xm3f7 d cas mid s cascode_m3_fingers
Xm3f8 d cas mid s cascode_m3_fingers
Xm3f9 d cas mid s cascode_m3_fingers
Xm3f10 d cas mid s cascode_m3_fingers
Xm3f11 d cas mid s cascode_m3_fingers
Xm3f12 d cas mid s cascode_m3_fingers
Xm3f13 d cas mid s cascode_m3_fingers
Xm3f14 d cas mid s cascode_m3_fingers
Xm3f15 d cas mid s cascode_m3_fingers
Xm3f16 d cas mid s cascode_m3_fingers
Xm3f17 d cas mid s cascode_m3_fingers
Xm3f18 d cas mid s cascode_m3_fingers
Xm3f19 d cas mid s cascode_m3_fingers
.ends
