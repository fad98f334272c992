* Load resistance
.include spice/bias.spice
.include spice/mirror.spice
.include spice/follower.spice
.include spice/trim_pad.spice
.include benches/corner.inc

Vdd vdd 0 dc {vdd}
Xdut top 0 en load

* mirror output into out_i, M1 set by the input current
* Vsense carries the load's own current, apart from the gates on out_i.
Iin in 0 dc 0.1u
Xmirror vdd in in out_i mirror
Vsense out_i top dc 0

* follower input with the ADC load, and the trim pad with test low through 1 kohm
Xbias vdd 0 pb pc nb nc vf vfr bias
Xfollower vdd 0 out_i out out pb follower
Cadc out 0 5p
Vtest testd 0 dc 0
Rtest testd test 1k
Xpad vdd 0 out_i pad test en trim_pad
Cpad pad 0 1p

* Operating-point hints, because the poly resistor model can run away from
* the all-zero guess
.nodeset v(out_i)=0.05 v(top)=0.05 v(out)=0.05 v(in)={vdd-0.55}
.nodeset v(pb)={vdd-0.73} v(pc)={vdd-0.98} v(nb)=0.87 v(nc)=1.05 v(vf)=0.56 v(vfr)=0.67

.control
set num_threads=1

* bottom of the current range
op
let off_rail = (v(top) lt 0) + (v(top) gt v(vdd)) + (v(out) lt 0) + (v(out) gt v(vdd)) + (i(vsense) lt 0)
if off_rail > 0
  quit 1
end
let r_low_kohm = v(top) / i(vsense) / 1e3
let i_low_ua = i(vsense) * 1e6
set r_low_value = $&r_low_kohm
set i_low_value = $&i_low_ua

* top of the current range
alter iin dc=1.2u
op
let off_rail = (v(top) lt 0) + (v(top) gt v(vdd)) + (v(out) lt 0) + (v(out) gt v(vdd)) + (i(vsense) lt 0)
if off_rail > 0
  quit 1
end
let r_high_kohm = v(top) / i(vsense) / 1e3
let i_high_ua = i(vsense) * 1e6
set r_high_value = $&r_high_kohm
set i_high_value = $&i_high_ua

* the same process at 0 C and 70 C, at 1 uA
* A reset drops the altered current, so it is set again after each one.
alterparam tempc = 0
reset
set temp = 0
alter iin dc=1u
op
let off_rail = (v(top) lt 0) + (v(top) gt v(vdd)) + (v(out) lt 0) + (v(out) gt v(vdd)) + (i(vsense) lt 0)
if off_rail > 0
  quit 1
end
let r_cold = v(top) / i(vsense) / 1e3
set r_cold_value = $&r_cold

alterparam tempc = 70
reset
set temp = 70
alter iin dc=1u
op
let off_rail = (v(top) lt 0) + (v(top) gt v(vdd)) + (v(out) lt 0) + (v(out) gt v(vdd)) + (i(vsense) lt 0)
if off_rail > 0
  quit 1
end
let r_70c_kohm = v(top) / i(vsense) / 1e3

* print the worse end, the one farther from the 500 kohm centre
let r_low_kohm = $r_low_value
let r_high_kohm = $r_high_value
let i_low_ua = $i_low_value
let i_high_ua = $i_high_value
let r_0c_kohm = $r_cold_value
let high_worse = abs(r_high_kohm - 500) gt abs(r_low_kohm - 500)
let r_kohm = high_worse * r_high_kohm + (1 - high_worse) * r_low_kohm
echo "i_low_ua = $&i_low_ua"
echo "i_high_ua = $&i_high_ua"
echo "r_low_kohm = $&r_low_kohm"
echo "r_high_kohm = $&r_high_kohm"
echo "r_kohm = $&r_kohm"
echo "r_0c_kohm = $&r_0c_kohm"
echo "r_70c_kohm = $&r_70c_kohm"
.endc
.end
