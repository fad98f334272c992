* Channel with its pad and output loads
* pad bond and ADC input
Cpad pad 0 1p
Cadc out 0 5p

Xrx vdd 0 in out pad t0 t1 t2 t3 test alc_en a0 a1 a2 a3 a4 a5 a6 rx

* Operating-point hints at the deck's starting input iin, because the poly
* resistor model can run away from a poor guess; nodes hung from the supply
* are given against vdd
.nodeset v(out)={0.06+0.5e6*iin} v(xrx.out_i)={0.06+0.5e6*iin} v(xrx.xtrim.sense)={(0.06+0.5e6*iin)*2/9}
.nodeset v(in)=0.84 v(xrx.g)={vdd-0.62-0.08e6*iin} v(xrx.vr)=0.93 v(xrx.pb)={vdd-0.73} v(xrx.pc)={vdd-0.98}
.nodeset v(xrx.nb)=0.87 v(xrx.nc)=1.05 v(xrx.xfvf.d)=0.43 v(xrx.vf)=0.56 v(xrx.vfr)=0.67
