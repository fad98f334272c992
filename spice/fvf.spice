* Folded flipped voltage follower

* Length scale of the poly resistors at 27 C, which every bench sets again
* for its own temperature
.param rtc=1
.subckt fvf vdd vss in g vr pb pc nb nc vf vfr

* Follower M1b, six 16/0.5 lvt fingers, 1.5 uA near weak inversion for gm over 20 pF
* well tied to in, so supply ripple does not reach in through the body
XM1b1 d vf in in sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1b2 d vf in in sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1b3 d vf in in sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1b4 d vf in in sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1b5 d vf in in sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1b6 d vf in in sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Fold device, common gate into g, weak inversion so d sits 0.45 V up
XMf g nc d vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Sink at d, seven NMOS units of 0.3 uA, each three 1.6/20 in series
XMs1a d nb s1a vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs1b s1a nb s1b vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs1c s1b nb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs2a d nb s2a vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs2b s2a nb s2b vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs2c s2b nb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs3a d nb s3a vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs3b s3a nb s3b vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs3c s3b nb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs4a d nb s4a vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs4b s4a nb s4b vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs4c s4b nb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs5a d nb s5a vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs5b s5a nb s5b vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs5c s5b nb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs6a d nb s6a vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs6b s6a nb s6b vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs6c s6b nb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs7a d nb s7a vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs7b s7a nb s7b vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMs7c s7b nb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78

* Fold source at g, four PMOS units, 0.6 uA
* 0.6 uA is the only pull-up of g, so it sets the slew of g on a falling input edge
* no cascode, because g follows the supply
XMg1a g pb g1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg1b g1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg2a g pb g2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg2b g2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg3a g pb g3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg3b g3 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg4a g pb g4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg4b g4 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cancel source into in, nine PMOS units, 1.35 uA, all of M1b's current but the pedestal
XMc1a cc pb c1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc1b c1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2a cc pb c2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2b c2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc3a cc pb c3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc3b c3 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4a cc pb c4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4b c4 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc5a cc pb c5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc5b c5 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc6a cc pb c6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc6b c6 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc7a cc pb c7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc7b c7 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc8a cc pb c8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc8b c8 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc9a cc pb c9 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc9b c9 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode, keeps the cancel current off the supply
XMcc in pc cc vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=2 ad=12.76 as=12.76 pd=88.58 ps=88.58

* Replica follower makes vr, one M1b finger at 0.3 uA
XMr1a rc pb r1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr1b r1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr2a rc pb r2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr2b r2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrc vr pc rc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrep vss vfr vr vr sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Compensation at g, to vdd so that g follows the supply
* four 20/20 lvt gates, 13.5 pF, with the 5 pF of mirror gate keep the crossover
* near 130 kHz, under the in pole at ss_cold, where the bias current is 30% low
XCg1 vdd gz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCg2 vdd gz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCg3 vdd gz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCg4 vdd gz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 75 kohm puts a zero near 150 kHz, beside the crossover, and a larger one rings on the 20% step
XRz g gz vss sky130_fd_pr__res_xhigh_po w=0.35 l={10*rtc}
.ends
