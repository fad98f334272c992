* Mirror current ratio and output conductance
.param servo=1 vg_hold=1 vin_set=0.9 vout_set=0.9
Vdd vdd 0 dc {vdd}

* hold the drains with the sources that read the currents
Vin in 0 dc {vin_set}
Vout out_i 0 dc {vout_set}

* drive the gate through 1 kohm from a servo that sets M1 to 1.15 uA, or from a held voltage
* The servo's 1e11 V/A holds M1 within a few pA of 1.15 uA. It is switched off
* before the conductance steps, so that g stays where the servo left it.
Bg gd 0 v = {servo} * ({vdd} - 0.7 + 1e11 * (i(vin) - 1.15e-6)) + (1 - {servo}) * {vg_hold}
Rg gd g 1k
.nodeset v(g)={vdd-0.7} v(gd)={vdd-0.7}

Xdut vdd in g out_i mirror

.control
set num_threads=1

* measure the ratio with both drains at 0.9 V
op
let i1 = i(vin)
let i2 = i(vout)
let ratio_error_pct = 100 * abs(i2 / i1 - 1)
let i1_ua = 1e6 * i1
let i2_ua = 1e6 * i2
let vg = v(g)
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "vg_v = $&vg"
echo "ratio_error_pct = $&ratio_error_pct"

* set M1 to 1.15 uA with its drain 0.65 V and M2's 0.95 V below the supply
let vin_go = v(vdd) - 0.65
let vout_go = v(vdd) - 0.95
set vin_go = $&vin_go
set vout_go = $&vout_go
alterparam vin_set = $vin_go
alterparam vout_set = $vout_go
reset
op
let vg = v(g)
let i1_ua = 1e6 * i(vin)
let i2_ua = 1e6 * i(vout)
echo "vg_go_v = $&vg"
echo "i1_go_ua = $&i1_ua"
echo "i2_go_ua = $&i2_ua"
set vg_go = $&vg

* hold g and step each drain by 10 mV either side
alterparam servo = 0
alterparam vg_hold = $vg_go
reset
let from = $vin_go - 0.01
let to = $vin_go + 0.01
dc vin $&from $&to 0.01
let last = length(v(in)) - 1
let go1_ns = 1e9 * abs((i(vin)[last] - i(vin)[0]) / (v(in)[last] - v(in)[0]))
echo "go1_ns = $&go1_ns"
let from = $vout_go - 0.01
let to = $vout_go + 0.01
dc vout $&from $&to 0.01
let last = length(v(out_i)) - 1
let go2_ns = 1e9 * abs((i(vout)[last] - i(vout)[0]) / (v(out_i)[last] - v(out_i)[0]))
echo "go2_ns = $&go2_ns"
.endc
.end
