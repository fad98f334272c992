* Corner prologue
* Include it after every block schematic. Each one sets rtc=1 for LVS, and
* ngspice keeps the last definition, which would drop the scaling.
* tempc is set from ngspice's own temperature without an operating point,
* because a solve from the bare nodesets can overflow the resistor model
.param tempc=27
.include resistor_tc.inc
Btemp temp_probe 0 v=temper
Brtc rtc_probe 0 v={rtc}
.control
set num_threads=1
alterparam tempc = $temp
reset
.endc
