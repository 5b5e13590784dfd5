* Dablin stage Y-parameters at 2.4 GHz, each stage at the chain's own bias
.include dut.spice

* supplies through 0.2 ohm
Vsup12 psup12 0 {vdd}
Rsup12 psup12 vdd12 0.2
Vsup33 psup33 0 {vdd33}
Rsup33 psup33 vdd33 0.2

* logic held in reset, tester on tp
Vtck ptck 0 0
Rtck ptck tck 50
Vtdi ptdi 0 0
Rtdi ptdi tdi 50
Vtrst ptrst 0 0
Rtrst ptrst trst_n 50
Rtester tp 0 10meg
Rgen rfin 0 50
Rload rfout 0 50

* copies of the core, held at the chain's bias
* Each copy's pins follow the chain's DC voltages through controlled sources. The chain has no
* AC source, so a copy sees only its own port source: ac on port 1 (gate) in the a copies and
* on port 2 (drain) in the b copies. vcas, vg1 and vg2 are AC grounds at the core's pins.
.subckt ycopy sg1 sd1 sg2 sd3 svcas svg1 svg2 tdh3 tdh2 tdh1 tdh0 tdn3 tdn2 tdn1 tdn0
+ toh3 toh2 toh1 toh0 ton3 ton2 ton1 ton0 params: ag1=0 ad1=0 ag2=0 ad3=0
Eg1 eg1 0 sg1 0 1
Ed1 ed1 0 sd1 0 1
Eg2 eg2 0 sg2 0 1
Ed3 ed3 0 sd3 0 1
Ecas vcas 0 svcas 0 1
Evg1 vg1 0 svg1 0 1
Evg2 vg2 0 svg2 0 1
Vg1 g1 eg1 dc 0 ac {ag1}
Vd1 d1 ed1 dc 0 ac {ad1}
Vg2 g2 eg2 dc 0 ac {ag2}
Vd3 d3 ed3 dc 0 ac {ad3}
Xcore g1 d1 g2 d3 vcas mid vg1 vg2 tdh3 tdh2 tdh1 tdh0 tdn3 tdn2 tdn1 tdn0 toh3 toh2 toh1 toh0 ton3 ton2 ton1 ton0 0
+ dablin_core
.ends

Xya xdut.g1 xdut.d1 xdut.g2 xdut.d3 xdut.vcas xdut.vg1 xdut.vg2 xdut.trim_d3_hv xdut.trim_d2_hv xdut.trim_d1_hv xdut.trim_d0_hv xdut.trim_d3_n xdut.trim_d2_n xdut.trim_d1_n xdut.trim_d0_n
+ xdut.trim_o3_hv xdut.trim_o2_hv xdut.trim_o1_hv xdut.trim_o0_hv xdut.trim_o3_n xdut.trim_o2_n xdut.trim_o1_n xdut.trim_o0_n ycopy ag1=1 ag2=1
Xyb xdut.g1 xdut.d1 xdut.g2 xdut.d3 xdut.vcas xdut.vg1 xdut.vg2 xdut.trim_d3_hv xdut.trim_d2_hv xdut.trim_d1_hv xdut.trim_d0_hv xdut.trim_d3_n xdut.trim_d2_n xdut.trim_d1_n xdut.trim_d0_n
+ xdut.trim_o3_hv xdut.trim_o2_hv xdut.trim_o1_hv xdut.trim_o0_hv xdut.trim_o3_n xdut.trim_o2_n xdut.trim_o1_n xdut.trim_o0_n ycopy ad1=1 ad3=1

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
* a source's current runs from its + node through it, so the current into the core's pin is -i
let drv_y11 = -i(v.xya.vg1)
let drv_y21 = -i(v.xya.vd1)
let drv_y12 = -i(v.xyb.vg1)
let drv_y22 = -i(v.xyb.vd1)
let out_y11 = -i(v.xya.vg2)
let out_y21 = -i(v.xya.vd3)
let out_y12 = -i(v.xyb.vg2)
let out_y22 = -i(v.xyb.vd3)
let drv_y11_re_ms = 1e3*real(drv_y11)
let drv_y11_im_ms = 1e3*imag(drv_y11)
echo "drv_y11_re_ms = $&drv_y11_re_ms"
echo "drv_y11_im_ms = $&drv_y11_im_ms"
let drv_y21_re_ms = 1e3*real(drv_y21)
let drv_y21_im_ms = 1e3*imag(drv_y21)
echo "drv_y21_re_ms = $&drv_y21_re_ms"
echo "drv_y21_im_ms = $&drv_y21_im_ms"
let drv_y12_re_ms = 1e3*real(drv_y12)
let drv_y12_im_ms = 1e3*imag(drv_y12)
echo "drv_y12_re_ms = $&drv_y12_re_ms"
echo "drv_y12_im_ms = $&drv_y12_im_ms"
let drv_y22_re_ms = 1e3*real(drv_y22)
let drv_y22_im_ms = 1e3*imag(drv_y22)
echo "drv_y22_re_ms = $&drv_y22_re_ms"
echo "drv_y22_im_ms = $&drv_y22_im_ms"
let out_y11_re_ms = 1e3*real(out_y11)
let out_y11_im_ms = 1e3*imag(out_y11)
echo "out_y11_re_ms = $&out_y11_re_ms"
echo "out_y11_im_ms = $&out_y11_im_ms"
let out_y21_re_ms = 1e3*real(out_y21)
let out_y21_im_ms = 1e3*imag(out_y21)
echo "out_y21_re_ms = $&out_y21_re_ms"
echo "out_y21_im_ms = $&out_y21_im_ms"
let out_y12_re_ms = 1e3*real(out_y12)
let out_y12_im_ms = 1e3*imag(out_y12)
echo "out_y12_re_ms = $&out_y12_re_ms"
echo "out_y12_im_ms = $&out_y12_im_ms"
let out_y22_re_ms = 1e3*real(out_y22)
let out_y22_im_ms = 1e3*imag(out_y22)
echo "out_y22_re_ms = $&out_y22_re_ms"
echo "out_y22_im_ms = $&out_y22_im_ms"
.endc
.end
