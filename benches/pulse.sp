* Full-scale pulse
.param code=8 test=0 iin=0.1u
.include spice/rx.spice
.include benches/corner.inc
.include benches/harness.inc
Vdd vdd 0 dc {vdd}

* photodiode, 0.1 to 1.2 uA for 50 us with 100 ns edges
Vpd in pd 0
Ipd pd 0 pwl(0 0.1u 30u 0.1u 30.1u 1.2u 80.1u 1.2u 80.2u 0.1u 130u 0.1u)

.control
set wr_singlescale
set wr_vecnames
tran 50n 130u 0 100n
wrdata pulse.tran v(out) i(vpd) v(xrx.xtrim.sense) v(in) v(vdd)
.endc
.end
