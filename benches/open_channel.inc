* Channel with two lines open
* rx_open is rx with the g line cut between the FVF (g) and the mirror's
* gates (gm), and the follower's feedback cut between out and its input
* (inn), so a loop bench can close one and inject at the other. lumen.bench
* writes rx_open from the netlist of the run.
Cpd in 0 20p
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
Cpad pad 0 1p
Cadc out 0 5p

Xrx vdd 0 in out pad t0 t1 t2 t3 test alc_en a0 a1 a2 a3 a4 a5 a6 gf gm inn rx_open

* Operating-point hints, as in the closed harness
.nodeset v(out)={0.06+0.5e6*iin} v(xrx.out_i)={0.06+0.5e6*iin} v(inn)={0.06+0.5e6*iin} v(xrx.xtrim.sense)={(0.06+0.5e6*iin)*2/9}
.nodeset v(in)=0.84 v(gf)={vdd-0.62-0.08e6*iin} v(gm)={vdd-0.62-0.08e6*iin} v(xrx.vr)=0.93 v(xrx.pb)={vdd-0.73} v(xrx.pc)={vdd-0.98}
.nodeset v(xrx.nb)=0.87 v(xrx.nc)=1.05 v(xrx.xfvf.d)=0.43 v(xrx.vf)=0.56 v(xrx.vfr)=0.67
