* Follower loop gain
.param code=8 test=0 iin=0.1u va=1 ia=0
.include benches/corner.inc
Vdd vdd 0 dc {vdd}
Ipd in 0 dc {iin}
.include benches/open_channel.inc

* g line closed, injection at the follower feedback with inn as the load
Vg gm gf 0
Vinj inn out dc 0 ac {va}
Iinj 0 inn dc 0 ac {ia}

.control
set driver = out
set load = inn
.endc
.include benches/double_injection.inc
.end
