* Bias start-up and unit current
.param ramp=1u
.include benches/corner.inc

* supply from 0 V, every node at 0 V
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

Xdut vdd 0 pb pc nb nc vf vfr bias

* far ends of the neighbours' devices through 1 kohm, at the channel's voltages
* as fractions of the supply, so that no junction turns on while it ramps
Eg gh 0 vdd 0 0.61
Rg gh g 1k
Ein inh 0 vdd 0 0.47
Rin inh in 1k
Evr vrh 0 vdd 0 0.52
Rvr vrh vr 1k
Ed dh 0 vdd 0 0.24
Rd dh d 1k
Efo foh 0 vdd 0 0.6
Rfo foh fo 1k
Eud udh 0 vdd 0 0.76
Rud udh udm 1k

* measured pb unit, drain held where the FVF's cancel units sit
XMUa ud pb um vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUb um pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vunit udm ud dc 0

* FVF fold source, four units into g
XLg1a g pb lg1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLg1b lg1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLg2a g pb lg2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLg2b lg2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLg3a g pb lg3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLg3b lg3 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLg4a g pb lg4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLg4b lg4 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FVF cancel source, nine units and the cascode into in
XLc1a cc pb lc1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLc1b lc1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLc2a cc pb lc2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLc2b lc2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLc3a cc pb lc3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLc3b lc3 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLc4a cc pb lc4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLc4b lc4 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLc5a cc pb lc5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLc5b lc5 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLc6a cc pb lc6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLc6b lc6 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLc7a cc pb lc7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLc7b lc7 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLc8a cc pb lc8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLc8b lc8 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLc9a cc pb lc9 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLc9b lc9 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLcc in pc cc vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=2 ad=12.76 as=12.76 pd=88.58 ps=88.58

* FVF replica source, two units and the cascode into vr, and the replica follower
XLr1a rc pb lr1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLr1b lr1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLr2a rc pb lr2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLr2b lr2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLrc vr pc rc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLrep 0 vfr vr vr sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* FVF follower M1b and fold device
XL1b1 d vf in in sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XL1b2 d vf in in sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XL1b3 d vf in in sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XL1b4 d vf in in sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XL1b5 d vf in in sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XL1b6 d vf in in sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLf g nc d 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FVF sink, seven units of three 1.6/20 in series into d
XLs1a d nb ls1a 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs1b ls1a nb ls1b 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs1c ls1b nb 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs2a d nb ls2a 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs2b ls2a nb ls2b 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs2c ls2b nb 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs3a d nb ls3a 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs3b ls3a nb ls3b 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs3c ls3b nb 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs4a d nb ls4a 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs4b ls4a nb ls4b 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs4c ls4b nb 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs5a d nb ls5a 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs5b ls5a nb ls5b 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs5c ls5b nb 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs6a d nb ls6a 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs6b ls6a nb ls6b 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs6c ls6b nb 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs7a d nb ls7a 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs7b ls7a nb ls7b 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XLs7c ls7b nb 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78

* follower, fifteen units from vdd and six 10/20 decoupling gates on pb
XLo1a fo pb lo1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo1b lo1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo2a fo pb lo2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo2b lo2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo3a fo pb lo3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo3b lo3 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo4a fo pb lo4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo4b lo4 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo5a fo pb lo5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo5b lo5 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo6a fo pb lo6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo6b lo6 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo7a fo pb lo7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo7b lo7 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo8a fo pb lo8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo8b lo8 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo9a fo pb lo9 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo9b lo9 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo10a fo pb lo10 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo10b lo10 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo11a fo pb lo11 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo11b lo11 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo12a fo pb lo12 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo12b lo12 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo13a fo pb lo13 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo13b lo13 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo14a fo pb lo14 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo14b lo14 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo15a fo pb lo15 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo15b lo15 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLcb1 vdd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLcb2 vdd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLcb3 vdd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLcb4 vdd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLcb5 vdd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLcb6 vdd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1

* fast ramp, then a slow one, each from every node at 0 V
* A run that ends with a node outside the supply sits on a false root of the
* poly resistors, so the deck stops without figures and the row fails.
tran 50n 300u uic
let last = length(time) - 1
let top = v(vdd)[last] + 0.1
if vecmax(v(pb)) > top or vecmax(v(nb)) > top or vecmax(v(vfr)) > top or vecmin(v(vf)) < -0.1
  quit 1
end
let unit_fast_ua = -1e6 * i(vunit)[last]
set unit_fast = $&unit_fast_ua
alterparam ramp = 1m
reset
tran 1u 1.5m uic
let last = length(time) - 1
let top = v(vdd)[last] + 0.1
if vecmax(v(pb)) > top or vecmax(v(nb)) > top or vecmax(v(vfr)) > top or vecmin(v(vf)) < -0.1
  quit 1
end

* print the figures from the end of the slow ramp
let unit_fast_ua = $unit_fast
let unit_slow_ua = -1e6 * i(vunit)[last]
let unit_ua = (unit_fast_ua + unit_slow_ua - abs(unit_fast_ua - unit_slow_ua)) / 2

* judge the unit against the channel's window
* The pedestal, about 0.9 of a unit, must stay within 0.05 to 0.25 uA at every
* corner. At 1.8 V and 27 C the 12 uA supply limit holds the unit under 0.19 uA.
let floor_ua = 0.06
let ceiling_ua = 0.25
if abs(v(vdd)[last] - 1.8) < 0.01 and abs(v(temp_probe)[last] - 27) < 0.5
  let ceiling_ua = 0.19
end
let above = unit_ua - floor_ua
let below = ceiling_ua - unit_ua
let unit_margin_ua = (above + below - abs(above - below)) / 2
let offset_mv = 1e3 * (v(vfr)[last] - v(vf)[last])
let vf_v = v(vf)[last]
let pb_v = v(pb)[last]
let pc_v = v(pc)[last]
let nb_v = v(nb)[last]
let nc_v = v(nc)[last]
let rs_mv = 1e3 * v(xdut.rs)[last]
echo "unit_fast_ua = $&unit_fast_ua"
echo "unit_slow_ua = $&unit_slow_ua"
echo "unit_ua = $&unit_ua"
echo "ceiling_ua = $&ceiling_ua"
echo "unit_margin_ua = $&unit_margin_ua"
echo "offset_mv = $&offset_mv"
echo "vf_v = $&vf_v"
echo "pb_v = $&pb_v"
echo "pc_v = $&pc_v"
echo "nb_v = $&nb_v"
echo "nc_v = $&nc_v"
echo "rs_mv = $&rs_mv"
.endc
.end
