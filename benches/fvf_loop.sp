* Input-stage loop gain
.param code=8 test=0 iin=0.1u va=1 ia=0
.include benches/corner.inc
Vdd vdd 0 dc {vdd}
Ipd in 0 dc {iin}
.include benches/open_channel.inc

* follower closed, injection at the g line with the mirror as the load
Vfb inn out 0
Vinj gm gf dc 0 ac {va}
Iinj 0 gm dc 0 ac {ia}

.control
set driver = gf
set load = gm
.endc
.include benches/double_injection.inc
.end
