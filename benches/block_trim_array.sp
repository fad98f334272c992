* Trim array code steps
.include benches/corner.inc

* operating point of the channel at 1 uA and tt, kept at every corner
Vdd vdd 0 dc {vdd}
Vr vr 0 dc 0.93
Vin in 0 dc 0.84
Vout out 0 dc 0.56
Cpd in 0 20p
Cadc out 0 5p

* trim code from one swept source, each bit through 1 kohm
Vcode code 0 dc 0
Bcode whole 0 v = floor(v(code) + 0.5)
Bt0 t0d 0 v = {vdd} * (v(whole) - 2 * floor(v(whole) / 2))
Bt1 t1d 0 v = {vdd} * (floor(v(whole) / 2) - 2 * floor(v(whole) / 4))
Bt2 t2d 0 v = {vdd} * (floor(v(whole) / 4) - 2 * floor(v(whole) / 8))
Bt3 t3d 0 v = {vdd} * floor(v(whole) / 8)
Rt0 t0d t0 1k
Rt1 t1d t1 1k
Rt2 t2d t2 1k
Rt3 t3d t3 1k

Xdut vdd 0 in vr out t0 t1 t2 t3 trim_array

.control
set num_threads=1
dc vcode 0 15 1
let current = i(vin)
let steps = current[1,15] - current[0,14]
let i_code0_na = current[0] * 1e9
let i_code15_na = current[15] * 1e9
let step_min_pct = 100 * vecmin(steps) / current[0]
print current
echo "i_code0_na = $&i_code0_na"
echo "i_code15_na = $&i_code15_na"
echo "step_min_pct = $&step_min_pct"
.endc
.end
