* Step response at one code
.param code=0 test=0 iin=1u
.include spice/rx.spice
.include benches/corner.inc
.include benches/harness.inc
Vdd vdd 0 dc {vdd}

* photodiode, 1.0 to 1.2 uA and back with 100 ns edges
Vpd in pd 0
Ipd pd 0 pwl(0 1u 20u 1u 20.1u 1.2u 70u 1.2u 70.1u 1u 120u 1u)

.control
set wr_singlescale
set wr_vecnames

* Stop at a false root of the poly resistor before the transient, which
* would otherwise crawl for minutes, so lumen.bench tries the next start
op
let outside = (v(out) gt v(vdd) + 0.05) or (v(out) lt -0.05) or (abs(v(xrx.xtrim.sense) - v(out) * 2 / 9) gt 0.007)
if outside
  echo "error: false operating point before the transient, out at $&v(out) V"
  quit
end
tran 20n 120u 0 100n
wrdata step.tran v(out) i(vpd) v(xrx.xtrim.sense) v(in) v(vdd)
.endc
.end
