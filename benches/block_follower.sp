* Follower loop margin and offset
.param iin=0.1u va=1 ia=0
.include spice/bias.spice
.include spice/load.spice
.include spice/trim_pad.spice
.include benches/corner.inc

Vdd vdd 0 dc {vdd}
Xbias vdd 0 pb pc nb nc vf vfr bias

* Drive out_i with the mirror's current into the load, the trim pad gate off
Iin vdd inp dc {iin}
Xload inp 0 load_en load
Vtest testd 0 dc 0
Rtest testd test 1k
Cpad pad 0 1p
Xpad vdd 0 inp pad test load_en trim_pad

* Load out with the ADC and the trim array's sense divider
Cadc out 0 5p
XRd1 out dv1 0 sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}
XRd2 dv1 dv2 0 sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}
XRd3 dv2 dv3 0 sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}
XRd4 dv3 dv4 0 sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}
XRd5 dv4 dv5 0 sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}
XRd6 dv5 dv6 0 sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}
XRd7 dv6 sense 0 sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}
XRd8 sense dv8 0 sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}
XRd9 dv8 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}

* Break the feedback from out to inn with the two injections
Vinj inn out dc 0 ac {va}
Iinj 0 inn dc 0 ac {ia}

Xdut vdd 0 inp inn out pb follower

* Operating-point hints, because the poly resistor model can run away from
* the all-zero guess
.nodeset v(inp)={0.06+0.5e6*iin} v(out)={0.06+0.5e6*iin} v(inn)={0.06+0.5e6*iin}
.nodeset v(sense)={(0.06+0.5e6*iin)*2/9} v(pb)={vdd-0.73} v(pc)={vdd-0.98}
.nodeset v(nb)=0.87 v(nc)=1.05 v(vf)=0.56 v(vfr)=0.67

.control
set num_threads=1
set worst = 180
set worst_crossover = 0

* Measure the loop gain by double injection at both ends of the input range
foreach level 0.1u 1.2u
  alterparam iin = $level
  alterparam va = 1
  alterparam ia = 0
  reset
  op
  let inp_v = v(inp)
  let out_v = v(out)
  let supply = v(vdd)
  if inp_v < 0 or inp_v > supply or out_v < 0 or out_v > supply
    quit 1
  end
  if $level = 0.1u
    set inp_low = $&inp_v
  else
    set inp_high = $&inp_v
  end
  ac dec 40 100 10Meg
  set voltage_plot = $curplot
  alterparam va = 0
  alterparam ia = 1
  reset
  ac dec 40 100 10Meg
  set current_plot = $curplot

  * Combine the two injections (Middlebrook)
  let tv = -{$voltage_plot}.v(out) / {$voltage_plot}.v(inn)
  let ti = {$current_plot}.i(vinj) / (1 - {$current_plot}.i(vinj))
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  let f = real(frequency)

  * Find the first unity crossing, interpolated in log f
  let k = 0
  let last = length(f) - 1
  while loop_mag[k] > 1 and k < last
    let k = k + 1
  end
  if k = 0 or k = last
    quit 1
  end
  let share = log(loop_mag[k-1]) / log(loop_mag[k-1] / loop_mag[k])
  let crossover_khz = f[k-1] * (f[k] / f[k-1])^share / 1e3
  let margin = 180 + loop_phase[k-1] + share * (loop_phase[k] - loop_phase[k-1])
  if $level = 0.1u
    set pm_low = $&margin
    set crossover_low = $&crossover_khz
  else
    set pm_high = $&margin
    set crossover_high = $&crossover_khz
  end
  if margin < $worst
    set worst = $&margin
    set worst_crossover = $&crossover_khz
  end
end

* Measure the offset at both ends of the window, the loop closed through Vinj
* The load is nearly linear, so the currents for 0.085 and 0.86 V come from
* a straight line through the two loop points.
let slope = ($inp_high - $inp_low) / 1.1e-6
set slope = $&slope
foreach edge 0.085 0.86
  let current = 0.1e-6 + ($edge - $inp_low) / $slope
  set current = $&current
  alterparam iin = $current
  alterparam va = 1
  alterparam ia = 0
  reset
  op
  let inp_v = v(inp)
  let out_v = v(out)
  let supply = v(vdd)
  if inp_v < 0 or inp_v > supply or out_v < 0 or out_v > supply
    quit 1
  end
  let offset = 1e3 * (out_v - inp_v)
  if $edge = 0.085
    set edge_low = $&inp_v
    set offset_low = $&offset
  else
    set edge_high = $&inp_v
    set offset_high = $&offset
  end
end

* Print the figures only once every point has held its own state
echo "loop_inp_low_v = $inp_low"
echo "pm_low_deg = $pm_low"
echo "crossover_low_khz = $crossover_low"
echo "loop_inp_high_v = $inp_high"
echo "pm_high_deg = $pm_high"
echo "crossover_high_khz = $crossover_high"
echo "pm_deg = $worst"
echo "crossover_khz = $worst_crossover"
echo "inp_low_v = $edge_low"
echo "out_minus_inp_low_mv = $offset_low"
echo "inp_high_v = $edge_high"
echo "out_minus_inp_high_mv = $offset_high"
.endc
.end
