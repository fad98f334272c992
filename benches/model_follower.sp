* Follower with the ADC load and the divider
Vdd vdd 0 dc {vdd}
Vinp inpd 0 dc @vout@ ac 1
Rinp inpd inp 1k
Xbias vdd 0 pb pc nb nc vf vfr bias
Xfollower vdd 0 inp out out pb follower
Cadc out 0 5p
Cwout out 0 60f
Xdivider vdd 0 in vr out t0 t1 t2 t3 trim_array
Vin in 0 dc 0.84
Vr vr 0 dc 0.93
Vcode code 0 0
Rt0 code t0 1k
Rt1 code t1 1k
Rt2 code t2 1k
Rt3 code t3 1k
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
