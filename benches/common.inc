* Corner prologue
.param rtc=1
Brtc rtc_probe 0 v=1-2.5e-3*(temper-27)
.control
set num_threads=1
op
let rtc_value = v(rtc_probe)
alterparam rtc = $&rtc_value
reset
echo "rtc_applied = $&rtc_value"
.endc
