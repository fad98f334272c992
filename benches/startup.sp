* Bias start-up from zero
.param code=8 test=0 iin=1u ramp=1u hold=0
.include spice/rx.spice
.include benches/corner.inc
.include benches/harness.inc

* supply from 0 V, every node at 0 V
Vdd vdd 0 pwl(0 {hold*vdd} {ramp} {vdd})
Ipd in 0 dc {iin}

* pb starts at 0 V like every node, which turns the core hard on when the
* supply is already up in the forced run
.ic v(xrx.pb)=0

.control
set wr_singlescale
set wr_vecnames
tran 50n 200u uic
wrdata startup_fast.tran v(xrx.xbias.rs) v(out) v(xrx.xtrim.sense) v(in) v(vdd)
alterparam ramp = 1m
reset
tran 5u 1.2m uic
wrdata startup_slow.tran v(xrx.xbias.rs) v(out) v(xrx.xtrim.sense) v(in) v(vdd)
alterparam ramp = 1u
alterparam hold = 1
reset
tran 50n 200u uic
wrdata startup_forced.tran v(xrx.xbias.rs) v(out) v(xrx.xtrim.sense) v(in) v(vdd)
.endc
.end
