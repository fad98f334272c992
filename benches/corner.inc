* Corner prologue
* The kit's res_xhigh_po loses its temperature coefficient in ngspice, so every
* poly resistor length is scaled by rtc, the coefficient the model drops.
.param rtc=1
Brtc rtc_probe 0 v=1-2.5e-3*(temper-27)
Btemp temp_probe 0 v=temper
.control
set num_threads=1
op
let rtc_value = v(rtc_probe)
alterparam rtc = $&rtc_value
reset
.endc
