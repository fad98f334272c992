* Trim pad gate on-resistance
Vdd vdd 0 dc {vdd}

* test mode through 1 kohm
Vtest testd 0 dc {vdd}
Rtest testd test 1k

* mirror output current, follower input and the tester on the pad
Iout 0 out_i dc 1.2u
Cout out_i 0 0.1p
Vpad padd 0 dc 0.1
Rpad padd pad 1k
Cpad pad 0 1p

Xdut vdd 0 out_i pad test load_en trim_pad

.control
set num_threads=1

* measure at both ends of the pad range
op
let low = (v(out_i) - v(pad)) / 1.2e-6 / 1e3
set low_value = $&low
alter vpad dc=0.7
op
let low = $low_value
let high = (v(out_i) - v(pad)) / 1.2e-6 / 1e3
let worst = (low + high + abs(low - high)) / 2
echo "ron_low_kohm = $&low"
echo "ron_high_kohm = $&high"
echo "ron_kohm = $&worst"
.endc
.end
