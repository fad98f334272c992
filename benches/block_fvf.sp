* FVF pedestal and input level
.include spice/bias.spice
.include benches/corner.inc

Vdd vdd 0 dc {vdd}
Xbias vdd 0 pb pc nb nc vf vfr bias
Xdut vdd 0 in g vr pb pc nb nc vf vfr fvf

* mirror input M1 as two lvt 10/20 halves, its current through Vm1
Vm1 vdd m1s dc 0
XM1a in g m1s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1b in g m1s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* photodiode
Ipd in 0 dc 0.1u
Cpd in 0 20p

* Operating-point hints, because the poly resistor model can run away from
* the all-zero guess
.nodeset v(in)=0.84 v(g)={vdd-0.63} v(vr)=0.93 v(pb)={vdd-0.73} v(pc)={vdd-0.98}
.nodeset v(nb)=0.87 v(nc)=1.05 v(xdut.d)=0.43 v(vf)=0.56 v(vfr)=0.67

.control
set num_threads=1

* bottom of the input range
op
let pedestal = (i(vm1) - 0.1e-6) * 1e6
let level = v(in)
let offset = (v(vr) - v(in)) * 1e3
set pedestal_value = $&pedestal
set level_value = $&level
set offset_value = $&offset

* top of the input range
alter ipd dc=1.2u
op
let pedestal_low_ua = $pedestal_value
let vr_in_low_mv = $offset_value
let pedestal_high_ua = (i(vm1) - 1.2e-6) * 1e6
let vr_in_high_mv = (v(vr) - v(in)) * 1e3
let in_shift_mv = (v(in) - $level_value) * 1e3
let pedestal_ua = (pedestal_low_ua + pedestal_high_ua + abs(pedestal_low_ua - pedestal_high_ua)) / 2

* print nothing from a false root of the poly resistors, so that the row fails
* stop without figures on a false root of the poly resistors, so that the row fails
let in_v = v(in)
let g_over_supply = v(g) - v(vdd)
let rail_offset = v(vr) - v(in)
if in_v < 0
  quit 1
end
if in_v > v(vdd)
  quit 1
end
if g_over_supply > 0.05
  quit 1
end
if rail_offset < 0
  quit 1
end
echo "pedestal_low_ua = $&pedestal_low_ua"
echo "pedestal_high_ua = $&pedestal_high_ua"
echo "pedestal_ua = $&pedestal_ua"
echo "in_shift_mv = $&in_shift_mv"
echo "vr_in_low_mv = $&vr_in_low_mv"
echo "vr_in_high_mv = $&vr_in_high_mv"
.endc
.end
