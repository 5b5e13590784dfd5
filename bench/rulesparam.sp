* Dablin S-parameters at one pair of trim codes: the band at 10 MHz steps, then 0.1-10 GHz for K
.include dut.spice
.csparam code_d={trim_d_code} code_o={trim_o_code}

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

* ports
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
option gmin=1e-15
* the band, 21 points 10 MHz apart
sp lin 21 2.3e9 2.5e9
let s11db = db(s_1_1)
let s21db = db(s_2_1)
meas sp s11_max_db max s11db
meas sp s21_min_db min s21db
meas sp s21_db find s21db at=2.4e9
* stability over the sparam bench's span
sp lin 100 0.1e9 10e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let kfactor = real((1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(delta)^2)/(2*abs(s_1_2*s_2_1)))
meas sp k_min min kfactor
let trim_d_code = code_d
let trim_o_code = code_o
print trim_d_code trim_o_code
.endc
.end
