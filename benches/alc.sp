* DAC current through the whole channel
.param code=8 test=0 iin=0.1u
.include spice/rx.spice
.include benches/corner.inc
.include benches/harness.inc
.param alc_en=0 alc_code=0
Vdd vdd 0 dc {vdd}

* photodiode held by a servo near a fixed output, so the mirror's current
* stays put and the photodiode takes what the DAC adds to in
* The servo is bounded to -11.5 to 18.5 uA, because an unbounded one drags the
* operating point search into states of the channel far outside its rails
Vservo servo_ref 0 dc 0.16
Bpd in 0 i=3.5u-15u*tanh((v(out)-v(servo_ref))/0.005)

.control
set wr_singlescale
set wr_vecnames
SWEEPS
.endc
.end
