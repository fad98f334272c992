* Follower with the ADC load and the divider
Vdd vdd 0 dc {vdd}
Vinp inp 0 dc @vout@ ac 1
Xbias vdd 0 pb pc nb nc vf vfr bias
Xfollower vdd 0 inp out out pb follower
Cadc out 0 5p
Xdivider vdd 0 in vr out t0 t1 t2 t3 trim_array
Vin in 0 dc 0.84
Vr vr 0 dc 0.93
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
.nodeset v(out)=@vout@ v(pb)={vdd-0.73} v(pc)={vdd-0.98} v(nb)=0.87 v(nc)=1.05 v(vf)=0.56 v(vfr)=0.67

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata follower.op v(out) v(inp)
ac dec 20 1k 100Meg
wrdata follower_response.ac v(out)
.endc
