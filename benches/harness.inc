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

* pad bond and ADC input
Cpad pad 0 1p
Cadc out 0 5p

Xrx vdd 0 in out pad t0 t1 t2 t3 test rx

* Operating-point hints at the deck's starting input iin, because the poly
* resistor model can run away from a poor guess; nodes hung from the supply
* are given against vdd
.nodeset v(out)={0.06+0.5e6*iin} v(xrx.out_i)={0.06+0.5e6*iin} v(xrx.xtrim.sense)={(0.06+0.5e6*iin)*2/9}
.nodeset v(in)=0.84 v(xrx.g)={vdd-0.62-0.08e6*iin} v(xrx.vr)=0.93 v(xrx.pb)={vdd-0.73} v(xrx.pc)={vdd-0.98}
.nodeset v(xrx.nb)=0.87 v(xrx.nc)=1.05 v(xrx.xfvf.d)=0.43 v(xrx.vf)=0.56 v(xrx.vfr)=0.67
