* Full-scale pulse
.param code=8 test=0 iin=0.1u
.include spice/rx.spice
.include benches/corner.inc
.include benches/harness.inc
Vdd vdd 0 dc {vdd}

* photodiode, 0.1 to 1.2 uA for 50 us with 100 ns edges
Vpd in pd 0
Ipd pd 0 pwl(0 0.1u 30u 0.1u 30.1u 1.2u 80.1u 1.2u 80.2u 0.1u 130u 0.1u)

* Breakpoints every 50 ns for 20 us after each edge, where the overshoot,
* undershoot and settling are read, so the time step there stays at most
* 50 ns; the output is flat elsewhere and takes steps of up to 200 ns
Vgrid_rise grid_rise 0 pulse(0 1 30u 50n 50n 0 100n 200)
Rgrid_rise grid_rise 0 1k
Vgrid_fall grid_fall 0 pulse(0 1 80.1u 50n 50n 0 100n 200)
Rgrid_fall grid_fall 0 1k

.control
set wr_singlescale
set wr_vecnames
tran 50n 130u 0 200n
wrdata pulse.tran v(out) i(vpd) v(xrx.xtrim.sense) v(in) v(vdd)
.endc
.end
