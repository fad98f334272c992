* Receiver channel
.include bias.spice
.include fvf.spice
.include mirror.spice
.include trim_array.spice
.include load.spice
.include follower.spice
.include trim_pad.spice
.include alc.spice

.subckt rx vdd vss in out pad t0 t1 t2 t3 test alc_en a0 a1 a2 a3 a4 a5 a6
Xbias vdd vss pb pc nb nc vf vfr bias
Xfvf vdd vss in g vr pb pc nb nc vf vfr fvf
Xmirror vdd in g out_i mirror
Xtrim vdd vss in vr out t0 t1 t2 t3 trim_array
Xload out_i vss load_en load
Xfollower vdd vss out_i out out pb follower
Xpad vdd vss out_i pad test load_en trim_pad
Xalc vdd vss in alc_en a0 a1 a2 a3 a4 a5 a6 pb alc
.ends
