* Trim code written through the trim register
* lumen.register fills in the kit root, the compiled register and the tester
.param iin=1u
.include spice/rx.spice
.include benches/corner.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* photodiode at 1 uA with its capacitance
Vdd vdd 0 dc {vdd}
Ipd in 0 dc {iin}
Cpd in 0 20p

* tester's clock, data, latch, reset, pad force and pad relay
TESTER

* register inputs through 1 kohm, each with 1 pF of pin
Rclk clkd clk 1k
Rrst rstd rst_n 1k
Rsdi sdid sdi 1k
Rlatch latchd latch 1k
Cclk clk 0 1p
Crst rst_n 0 1p
Csdi sdi 0 1p
Clatch latch 0 1p

* input bridges at half the supply, with no band between, because a clock
* passing through an unknown level would give the flip-flops a second edge
ainputs [clk rst_n sdi latch] [dclk drst dsdi dlatch] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

* trim register in Icarus, whose outputs come in port order (sdo, trim[3:0], test)
aregister [dclk drst dsdi dlatch] [dsdo dt3 dt2 dt1 dt0 dtest] trim_reg
.model trim_reg d_cosim simulation="ivlng" sim_args=["REGISTER_VVP"]

* output bridges into kit buffers, which drive the channel's pins
* buf_2, a small drive, is enough for pins that only hold a static code
aoutputs [dt0 dt1 dt2 dt3 dtest] [qt0 qt1 qt2 qt3 qtest] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
Xbuft0 qt0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
Xbuft1 qt1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
Xbuft2 qt2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
Xbuft3 qt3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
Xbuftest qtest 0 0 vdd vdd test sky130_fd_sc_hd__buf_2
* estimated wire from the register's row to the macro, about 100 um of met2
Cwt0 t0 0 20f
Cwt1 t1 0 20f
Cwt2 t2 0 20f
Cwt3 t3 0 20f
Cwtest test 0 20f

* pad force through the probe's 1 kohm and the tester's relay
Rprobe forced probe 1k
Srelay probe pad relay 0 relay
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

.include benches/channel.inc

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xrx.xtrim.sense) v(in) v(vdd) v(pad) v(t0) v(t1) v(t2) v(t3) v(test) i(vforce)
tran 20n 200u
wrdata register.tran v(out) v(xrx.xtrim.sense) v(in) v(vdd) v(pad) v(t0) v(t1) v(t2) v(t3) v(test) i(vforce)
.endc
.end
