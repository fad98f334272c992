* Supply rejection
.param code=8 test=0 iin=1u
.include spice/rx.spice
.include benches/corner.inc
.include benches/harness.inc
Vdd vdd 0 dc {vdd} ac 1

* photodiode at 1 uA
Ipd in 0 dc {iin}

.control
set wr_singlescale
set wr_vecnames
op
wrdata psrr.op v(out) v(xrx.xtrim.sense) v(in) v(vdd)
ac dec 20 100 100k
wrdata psrr.ac v(out) v(vdd)
.endc
.end
