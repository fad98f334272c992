* Small-signal bandwidth
.param code=8 test=0 iin=1u
.include spice/rx.spice
.include benches/corner.inc
.include benches/harness.inc
Vdd vdd 0 dc {vdd}

* photodiode at 1 uA
Ipd in 0 dc {iin} ac 1

.control
set wr_singlescale
set wr_vecnames
op
wrdata ac.op v(out) v(xrx.xtrim.sense) v(in) v(vdd)
ac dec 40 100 10Meg
wrdata ac.ac v(out)
.endc
.end
