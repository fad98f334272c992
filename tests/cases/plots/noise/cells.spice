* The cells of bench noise
* fvf, extracted by Magic
.subckt fvf vdd vss in g vr pb pc nb nc vf vfr
.ends
* mirror, extracted by Magic
.subckt mirror vdd in g out_i
.ends
* bias
.subckt bias vdd vss pb pc nb nc vf vfr
.ends
