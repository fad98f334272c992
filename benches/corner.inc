* Corner prologue
* The kit's res_xhigh_po loses its temperature coefficient in ngspice, so every
* poly resistor length is scaled by rtc, the coefficient the model drops. rtc
* is set from the deck's temperature without an operating point, because a
* solve from the bare nodesets can overflow the resistor model.
.param rtc=1
Btemp temp_probe 0 v=temper
.control
set num_threads=1
let rtc_value = 1 - 2.5e-3 * ($temp - 27)
alterparam rtc = $&rtc_value
reset
.endc
