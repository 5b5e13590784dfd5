Dablin coils: Q at 2.4 GHz and DC resistance of each coil in the IP
.include ../ip/coil.spice

* The coils are not biased, but the corner's supplies are read so every corner is its own run.
vref12 ref12 0 {vdd}
rref12 ref12 0 1k
vref33 ref33 0 {vdd33}
rref33 ref33 0 1k

* one coil each, driven by 1 A of AC and 1 A of DC
iin 0 in dc 1 ac 1
xlin in 0 coil l=10.5n
iinter 0 inter dc 1 ac 1
xl1 inter 0 coil l=0.8n
istep 0 step dc 1 ac 1
xl2 step 0 coil l=1.93n
ichoke 0 choke dc 1 ac 1
xl3 choke 0 coil l=4.5n

.control
set num_threads=1
op
let rdc_in = v(in)
let rdc_inter = v(inter)
let rdc_step = v(step)
let rdc_choke = v(choke)
ac lin 1 2.4e9 2.4e9
let q_in = imag(v(in))/real(v(in))
let q_inter = imag(v(inter))/real(v(inter))
let q_step = imag(v(step))/real(v(step))
let q_choke = imag(v(choke))/real(v(choke))
let q_min = q_in
if q_inter < q_min
  let q_min = q_inter
end
if q_step < q_min
  let q_min = q_step
end
if q_choke < q_min
  let q_min = q_choke
end
let q_max = q_in
if q_inter > q_max
  let q_max = q_inter
end
if q_step > q_max
  let q_max = q_step
end
if q_choke > q_max
  let q_max = q_choke
end
echo "q_in = $&q_in"
echo "q_inter = $&q_inter"
echo "q_step = $&q_step"
echo "q_choke = $&q_choke"
echo "q_min = $&q_min"
echo "q_max = $&q_max"
setplot op1
let rdc_max = rdc_in
if rdc_inter > rdc_max
  let rdc_max = rdc_inter
end
if rdc_step > rdc_max
  let rdc_max = rdc_step
end
if rdc_choke > rdc_max
  let rdc_max = rdc_choke
end
echo "rdc_in_ohm = $&rdc_in"
echo "rdc_inter_ohm = $&rdc_inter"
echo "rdc_step_ohm = $&rdc_step"
echo "rdc_choke_ohm = $&rdc_choke"
echo "rdc_max_ohm = $&rdc_max"
.endc
.end
