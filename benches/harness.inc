* Channel harness
* photodiode capacitance
Cpd in 0 20p

* trim code and test mode through 1 kohm
Vt0 t0d 0 {vdd*(code-2*floor(code/2))}
Vt1 t1d 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2d 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3d 0 {vdd*floor(code/8)}
Vtest testd 0 {vdd*test}
Rt0 t0d t0 1k
Rt1 t1d t1 1k
Rt2 t2d t2 1k
Rt3 t3d t3 1k
Rtest testd test 1k
.include benches/alc_pins.inc

.include channel.inc
