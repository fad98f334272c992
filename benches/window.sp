* Operating-point window
.param code=8 test=0 iin=1u
.include spice/rx.spice
.include benches/corner.inc
.include benches/harness.inc
Vdd vdd 0 dc {vdd}
Ipd in 0 dc {iin}

.control
set wr_singlescale
set wr_vecnames
foreach level 0.1u 1u 1.2u
  alterparam iin = $level
  reset
  op
  let vth3 = abs(@m.xrx.xtrim.xm3s0_1.msky130_fd_pr__pfet_01v8_lvt[vth])
  let vth4 = abs(@m.xrx.xtrim.xm4s21.msky130_fd_pr__pfet_01v8_lvt[vth])
  let go1 = @m.xrx.xmirror.xm1a.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xrx.xmirror.xm1b.msky130_fd_pr__pfet_01v8_lvt[gds]
  let go2 = @m.xrx.xmirror.xm2a.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xrx.xmirror.xm2b.msky130_fd_pr__pfet_01v8_lvt[gds]
  let sink_vds = @m.xrx.xfvf.xms1a.msky130_fd_pr__nfet_01v8[vds]
  let sink_vdsat = @m.xrx.xfvf.xms1a.msky130_fd_pr__nfet_01v8[vdsat]
  let fold_vdsat = @m.xrx.xfvf.xmf.msky130_fd_pr__nfet_01v8[vdsat]
  wrdata window_$level v(xrx.out_i) v(out) v(in) v(xrx.xtrim.sense) v(vdd) v(xrx.g) v(xrx.xfvf.d) vth3 vth4 go1 go2 sink_vds sink_vdsat fold_vdsat
end
.endc
.end
