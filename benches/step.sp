* Step response at every code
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

* Solve once and step the code from each code's settled state, because a
* fresh solve from the nodesets can overflow the poly resistor model
op
let supply = v(vdd)
set supply_level = $&supply
foreach code_value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = ($code_value - 2 * floor($code_value / 2)) * $supply_level
  let level1 = (floor($code_value / 2) - 2 * floor($code_value / 4)) * $supply_level
  let level2 = (floor($code_value / 4) - 2 * floor($code_value / 8)) * $supply_level
  let level3 = floor($code_value / 8) * $supply_level
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  tran 20n 120u
  wrdata step_$code_value v(out) i(vpd) v(xrx.xtrim.sense) v(in) v(vdd) v(t0) v(t3)
end
.endc
.end
