* Output after a code change of the DAC
.param code=8 test=0 iin=1u
.include spice/rx.spice
.include benches/corner.inc
.include benches/harness.inc
.param alc_en=1 alc_code=111 alc_change=16 photo=5u
Vdd vdd 0 dc {vdd}

* photodiode at the ambient light that the new code cancels
Ipd in 0 dc {photo}

* code change 5 us into the record, all bits within 10 ns
Valc_change alc_step 0 pwl(0 0 5u 0 5.01u {alc_change})

.control
set wr_singlescale
set wr_vecnames
tran 25n 205u 0 100n
wrdata alc_settle.tran v(out) v(in) v(xrx.g) v(vdd) v(xrx.xtrim.sense)
.endc
.end
