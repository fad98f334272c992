* Operating-point window
.param code=8 test=0 iin=1u
.param vg_set=1 vdd_set=1.8 vin_set=0.9 vouti_set=0.5 vr_set=0.94 vsense_set=0.2 vd_set=0.45 vnb_set=0.8 vnc_set=0.9
.include spice/rx.spice
.include benches/corner.inc
.include benches/harness.inc
Vdd vdd 0 dc {vdd}
Ipd in 0 dc {iin}

* Mirror copy held at the channel's node voltages, for go1 and go2
Vmdd mdd 0 {vdd_set}
Vmg mg 0 {vg_set}
Vmin min 0 {vin_set}
Vmout mout 0 {vouti_set}
Xmirror_copy mdd min mg mout mirror

* Kit devices at the channel's bias, for thresholds and saturation voltages
* M3 and M4 segments at the in end of their stacks
Vr3s r3s 0 {vin_set+0.005}
Vr3d r3d 0 {vin_set}
Vr3g r3g 0 {vsense_set}
Vr3b r3b 0 {vr_set}
Xm3_copy r3d r3g r3s r3b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xm4_copy r3d r3g r3s r3b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* one sink unit with its drain on d
Vsd sd 0 {vd_set}
Vsg sg 0 {vnb_set}
Xs1_copy sd sg s1 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
Xs2_copy s1 sg s2 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
Xs3_copy s2 sg 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
* fold device from g to d
Vfg fg 0 {vnc_set}
Vfd fd 0 {vg_set}
Xf_copy fd fg sd 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set wr_singlescale
set wr_vecnames
foreach level 0.1u 1u 1.2u
  alterparam iin = $level
  reset
  op

  * copy the channel's node voltages onto the copies
  let set_g = v(xrx.g)
  let set_vdd = v(vdd)
  let set_in = v(in)
  let set_outi = v(xrx.out_i)
  let set_vr = v(xrx.vr)
  let set_sense = v(xrx.xtrim.sense)
  let set_d = v(xrx.xfvf.d)
  let set_nb = v(xrx.nb)
  let set_nc = v(xrx.nc)
  alterparam vg_set = $&set_g
  alterparam vdd_set = $&set_vdd
  alterparam vin_set = $&set_in
  alterparam vouti_set = $&set_outi
  alterparam vr_set = $&set_vr
  alterparam vsense_set = $&set_sense
  alterparam vd_set = $&set_d
  alterparam vnb_set = $&set_nb
  alterparam vnc_set = $&set_nc
  reset
  op
  let vth3 = abs(@m.xm3_copy.msky130_fd_pr__pfet_01v8_lvt[vth])
  let vth4 = abs(@m.xm4_copy.msky130_fd_pr__pfet_01v8_lvt[vth])
  let sink_vds = @m.xs1_copy.msky130_fd_pr__nfet_01v8[vds]
  let sink_vdsat = @m.xs1_copy.msky130_fd_pr__nfet_01v8[vdsat]
  let fold_vdsat = @m.xf_copy.msky130_fd_pr__nfet_01v8[vdsat]
  let i1 = i(vmin)
  let i2 = i(vmout)
  wrdata window_$level v(xrx.out_i) v(out) v(in) v(xrx.xtrim.sense) v(vdd) v(xrx.g) v(xrx.xfvf.d) vth3 vth4 sink_vds sink_vdsat fold_vdsat i1 i2

  * output conductance of each mirror half, 10 mV each side
  let in_from = v(in) - 0.01
  let in_to = v(in) + 0.01
  let outi_from = v(xrx.out_i) - 0.01
  let outi_to = v(xrx.out_i) + 0.01
  set in_from = $&in_from
  set in_to = $&in_to
  set outi_from = $&outi_from
  set outi_to = $&outi_to
  dc vmin $in_from $in_to 0.01
  wrdata go1_$level i(vmin)
  dc vmout $outi_from $outi_to 0.01
  wrdata go2_$level i(vmout)
end
.endc
.end
