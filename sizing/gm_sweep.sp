Dablin gm/ID sweep of the driver and the output stage, sizes from ip/

* The driver's drain sits at vdd behind its coil. The output stage is swept whole, M2 under
* M3, with the cascode gate 0.46 V under vdd33 as ip/cas_bias.spice holds it and the drain at vdd33, so
* M2 sees the Vds that M3 leaves it.
.include ../ip/driver.spice
.include ../ip/cascode.spice

Vd1 d1 0 {vdd}
Vg1 g1 0 0.5
Xdriver d1 g1 0 driver

Vd2 d2 0 {vdd33}
Vcas cas 0 {vdd33 - 0.46}
Vg2 g2 0 0.8
Xcascode d2 cas mid g2 0 cascode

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
