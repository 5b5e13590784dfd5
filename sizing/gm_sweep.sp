Dablin gm/ID sweep of the driver and output-stage devices

* M1 and M2 at their full sizes, so the sweep currents are the stage currents.
* M2's drain follows vcas (0.65 vdd33) less M3's Vgs, about 1.0 V at 3.3 V.
.param vds_hv = {0.303*vdd33}

Vd1 d1 0 {vdd}
Vg1 g1 0 0.5
XM1 d1 g1 0 0 sg13_lv_nmos w=120u l=0.13u ng=30 rfmode=1

Vd2 d2 0 {vds_hv}
Vg2 g2 0 0.8
XM2 d2 g2 0 0 sg13_hv_nmos w=200u l=0.45u ng=50

* tight tolerances, because gm3 is the third derivative of the solved current
.option gmin=1e-15 abstol=1e-15 reltol=1e-7 vntol=1e-9

.control
set num_threads=1
save vd1#branch vd2#branch

* -40, 27 and 85 C in one run, since the corner's own .temp is fixed
option temp=-40
dc Vg1 0 1.2 2m
write gm_lv_cold.raw vd1#branch
let id_top = -1e3*vd1#branch[length(vd1#branch) - 1]
echo "id_lv_top_ma_cold = $&id_top"
dc Vg2 0 2.0 2m
write gm_hv_cold.raw vd2#branch
let id_top = -1e3*vd2#branch[length(vd2#branch) - 1]
echo "id_hv_top_ma_cold = $&id_top"

option temp=27
dc Vg1 0 1.2 2m
write gm_lv_room.raw vd1#branch
let id_top = -1e3*vd1#branch[length(vd1#branch) - 1]
echo "id_lv_top_ma_room = $&id_top"
dc Vg2 0 2.0 2m
write gm_hv_room.raw vd2#branch
let id_top = -1e3*vd2#branch[length(vd2#branch) - 1]
echo "id_hv_top_ma_room = $&id_top"

option temp=85
dc Vg1 0 1.2 2m
write gm_lv_hot.raw vd1#branch
let id_top = -1e3*vd1#branch[length(vd1#branch) - 1]
echo "id_lv_top_ma_hot = $&id_top"
dc Vg2 0 2.0 2m
write gm_hv_hot.raw vd2#branch
let id_top = -1e3*vd2#branch[length(vd2#branch) - 1]
echo "id_hv_top_ma_hot = $&id_top"
.endc
.end
