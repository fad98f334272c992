* DAC on the channel's bias, every code
.param code=8 test=0 iin=0.1u
.include benches/corner.inc
Vdd vdd 0 dc {vdd}
Xbias vdd 0 pb pc nb nc vf vfr bias
.nodeset v(pb)={vdd-0.73}

* in held at its running voltage, by a source that only the DAC's output meets
Vin in 0 dc 0.84

.include benches/alc_pins.inc
.param alc_en=1 alc_code=0
Xalc vdd 0 in alc_en a0 a1 a2 a3 a4 a5 a6 pb alc

.control
set wr_singlescale
set wr_vecnames
SWEEPS
.endc
.end
