* Trim array at the channel's node voltages
.param code=0
Vdd vdd 0 dc {vdd}
Vr vr 0 dc @vr@
Vin in 0 dc @vin@
Vout out 0 dc @vout@

* code pins through 1 kohm
Vt0 t0d 0 {vdd*(code-2*floor(code/2))}
Vt1 t1d 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2d 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3d 0 {vdd*floor(code/8)}
Rt0 t0d t0 1k
Rt1 t1d t1 1k
Rt2 t2d t2 1k
Rt3 t3d t3 1k
Xdut vdd 0 in vr out t0 t1 t2 t3 trim_array

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the output, then the rail, at every code
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $value
  reset
  dc vout @from@ @to@ @step@
  wrdata array_code$value i(vin) v(xdut.sense)
  dc vr @vr_low@ @vr_high@ 1m
  wrdata array_rail$value i(vin) i(vr)
end
.endc
