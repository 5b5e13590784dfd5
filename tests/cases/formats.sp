Raw file formats from ngspice: an RC low-pass and a 50 ohm series resistor between two ports

V1 in 0 dc 0 sin(0 1 1e9) ac 1
R1 in out 1k
C1 out 0 1p

V2 p1 0 dc 0 ac 1 portnum 1 z0 50
V3 p2 0 dc 0 ac 0 portnum 2 z0 50
R2 p1 p2 50

.control
set num_threads=1
tran 10p 3n
write tran_binary.raw v(in) v(out) i(V1)
ac dec 5 1e7 1e11
write ac_binary.raw v(out)
sp lin 5 1e9 3e9
write sp_binary.raw s_1_1 s_2_1 s_1_2 s_2_2
set filetype=ascii
setplot tran1
write tran_ascii.raw v(in) v(out) i(V1)
setplot ac1
write ac_ascii.raw v(out)
setplot sp1
write sp_ascii.raw s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
