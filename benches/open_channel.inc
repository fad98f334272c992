* Channel with two lines open
* The g line between the FVF and the mirror (gf to gm) and the follower's
* feedback (out to inn) are left open, so a loop bench can close one and
* inject at the other.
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
Cpad pad 0 1p
Cadc out 0 5p

Xbias vdd 0 pb pc nb nc vf vfr bias
Xfvf vdd 0 in gf vr pb pc nb nc vf vfr fvf
Xmirror vdd in gm out_i mirror
Xtrim vdd 0 in vr out t0 t1 t2 t3 trim_array
Xload out_i 0 load_en load
Xfollower vdd 0 out_i inn out pb follower
Xpad vdd 0 out_i pad test load_en trim_pad
Cwouti out_i 0 40f
Cwout out 0 60f

* Operating-point hints, as in the closed harness
.nodeset v(out)={0.06+0.5e6*iin} v(out_i)={0.06+0.5e6*iin} v(inn)={0.06+0.5e6*iin} v(xtrim.sense)={(0.06+0.5e6*iin)*2/9}
.nodeset v(in)=0.84 v(gf)={vdd-0.62-0.08e6*iin} v(gm)={vdd-0.62-0.08e6*iin} v(vr)=0.93 v(pb)={vdd-0.73} v(pc)={vdd-0.98}
.nodeset v(nb)=0.87 v(nc)=1.05 v(xfvf.d)=0.43 v(vf)=0.56 v(vfr)=0.67
