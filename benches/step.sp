* Step response at every code
.param code=0 test=0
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
foreach code_value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code_value
  reset
  tran 20n 120u
  wrdata step_$code_value v(out) i(vpd) v(xrx.xtrim.sense) v(in) v(vdd)
end
.endc
.end
