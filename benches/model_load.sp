* Load at the channel's output voltage
Vdd vdd 0 dc {vdd}
Vtop top 0 dc @vout@
Ven end 0 dc {vdd}
Ren end en 1k
Xdut top 0 en load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata load.op v(top) i(vtop)
.endc
