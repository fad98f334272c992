* Dark and pulse outputs with the DAC at a code
.param code=8 test=0 iin=0.1u dark=0.1u
.include spice/rx.spice
.include benches/corner.inc
.include benches/harness.inc
.param alc_en=1 alc_code=0
Vdd vdd 0 dc {vdd}

* photodiode with a 1.0 uA pulse on the dark current, then back down to the
* dark current, because the search for the dark point alone lands now and then
* on a false root of the poly model
Ipd in 0 dc {dark}

.control
set wr_singlescale
set wr_vecnames
dc ipd $&pulse_value $&dark_value -0.5u
wrdata alc_window.dc v(out) v(in) v(xrx.g) v(vdd) v(xrx.xtrim.sense)
.endc
.end
