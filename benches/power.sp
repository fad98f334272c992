* Supply current
.param code=8 test=0 iin=1u
.include spice/rx.spice
.include benches/corner.inc
.include benches/harness.inc

* supply ramps up from zero, so the reading never rests on an operating point
Vdd vdd 0 pwl(0 0 10u {vdd})

* photodiode at 1 uA
Ipd in 0 dc {iin}

.control
set wr_singlescale
set wr_vecnames
tran 100n 300u uic
wrdata power.tran i(vdd) v(out) v(xrx.xtrim.sense) v(in) v(vdd)
.endc
.end
