* Trim and DAC codes written through the trim register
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

* trim register in Icarus, whose outputs come in port order (sdo, trim[3:0],
* test, alc_en, alc[6:0])
aregister [dclk drst dsdi dlatch] [dsdo dt3 dt2 dt1 dt0 dtest dalc_en da6 da5 da4 da3 da2 da1 da0] trim_reg
.model trim_reg d_cosim simulation="ivlng" sim_args=["REGISTER_VVP"]

* output bridges into kit buffers, which drive the channel's pins
* buf_2, a small drive, is enough for pins that only hold a static code
aoutputs [dt0 dt1 dt2 dt3 dtest dalc_en da0 da1 da2 da3 da4 da5 da6]
+ [qt0 qt1 qt2 qt3 qtest qalc_en qa0 qa1 qa2 qa3 qa4 qa5 qa6] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
Xbuft0 qt0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
Xbuft1 qt1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
Xbuft2 qt2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
Xbuft3 qt3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
Xbuftest qtest 0 0 vdd vdd test sky130_fd_sc_hd__buf_2
Xbufalc_en qalc_en 0 0 vdd vdd alc_en sky130_fd_sc_hd__buf_2
Xbufa0 qa0 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
Xbufa1 qa1 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
Xbufa2 qa2 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
Xbufa3 qa3 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
Xbufa4 qa4 0 0 vdd vdd a4 sky130_fd_sc_hd__buf_2
Xbufa5 qa5 0 0 vdd vdd a5 sky130_fd_sc_hd__buf_2
Xbufa6 qa6 0 0 vdd vdd a6 sky130_fd_sc_hd__buf_2
* estimated wire from the register's row to the macro, about 100 um of met2
Cwt0 t0 0 20f
Cwt1 t1 0 20f
Cwt2 t2 0 20f
Cwt3 t3 0 20f
Cwtest test 0 20f
Cwalc_en alc_en 0 20f
Cwa0 a0 0 20f
Cwa1 a1 0 20f
Cwa2 a2 0 20f
Cwa3 a3 0 20f
Cwa4 a4 0 20f
Cwa5 a5 0 20f
Cwa6 a6 0 20f

* pad force through the probe's 1 kohm and the tester's relay
Rprobe forced probe 1k
Srelay probe pad relay 0 relay
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

.include benches/channel.inc

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xrx.xtrim.sense) v(in) v(vdd) v(pad) v(t0) v(t1) v(t2) v(t3) v(test) i(vforce) v(alc_en) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6)
tran 20n 220u 0 200n
wrdata register.tran v(out) v(xrx.xtrim.sense) v(in) v(vdd) v(pad) v(t0) v(t1) v(t2) v(t3) v(test) i(vforce) v(alc_en) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6)
.endc
.end
