* Ambient-light cancellation DAC

* Poly resistor length scale at 27 C, which every bench sets again
* for its own temperature
.param rtc=1

* Current unit, three lvt 0.5/20 in series
* 60 um of length puts the unit near 0.4 V of overdrive at 38 nA, where its
* thermal noise is a fifth of the shot noise of its current
.subckt alc_unit vdd g d
XMa a g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb b g a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMc d g b vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

* Spare cell, a unit's three devices each shorted to vdd
.subckt alc_spare vdd g
XMa vdd g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb vdd g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMc vdd g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

.subckt alc vdd vss in en a0 a1 a2 a3 a4 a5 a6 pb

* Spare cells of the array, which no group fills, on pr with every end on
* vdd
Xs1 vdd pr alc_spare
Xs2 vdd pr alc_spare
Xs3 vdd pr alc_spare
Xs4 vdd pr alc_spare
Xs5 vdd pr alc_spare
Xs6 vdd pr alc_spare
Xs7 vdd pr alc_spare
Xs8 vdd pr alc_spare

* Enable inverter
XMie enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMne enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Reference, Vgs of M1 across R
* I(R) = Vgs1/R, 1.36 uA at tt; the poly resistor's fall with temperature
* offsets most of the fall of Vgs1, so full scale moves by -13% to +16%
* over the corners rather than the -30% to +40% of a copy of pb
* M1 80/8 in weak inversion, where Vgs1 depends least on its bias and its
* flicker noise is small
XM1 y x vss vss sky130_fd_pr__nfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
* M2 follows y into x and carries I(R) from the reference diode
XM2 pr y x vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 48 um of xhigh_po, 352 kohm, which keeps full scale above 4 uA at ff with the
* poly at its high corner and 70 C
XR x vss vss sky130_fd_pr__res_xhigh_po w=0.35 l={48*rtc}
* 2 pF at y sets the loop's dominant pole under the pole at x
XCy vss y vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* M1 bias, eight units from the reference diode, so M1 carries 0.3 uA of the
* DAC's own low-noise current and none of the bias line's noise
Xk1 vdd pr b1 alc_unit
Xk2 vdd pr b1 alc_unit
Xk3 vdd pr b1 alc_unit
Xk4 vdd pr b1 alc_unit
Xk5 vdd pr b1 alc_unit
Xk6 vdd pr b1 alc_unit
Xk7 vdd pr b1 alc_unit
Xk8 vdd pr b1 alc_unit
* start-up, a 20 nA copy of pb that holds y up until the loop runs
XMsu1 su1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsu2 b1 pb su1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbs y enb b1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Reference diode, 32 units at I(R), so a unit carries I(R)/32
Xr1 vdd pr pr alc_unit
Xr2 vdd pr pr alc_unit
Xr3 vdd pr pr alc_unit
Xr4 vdd pr pr alc_unit
Xr5 vdd pr pr alc_unit
Xr6 vdd pr pr alc_unit
Xr7 vdd pr pr alc_unit
Xr8 vdd pr pr alc_unit
Xr9 vdd pr pr alc_unit
Xr10 vdd pr pr alc_unit
Xr11 vdd pr pr alc_unit
Xr12 vdd pr pr alc_unit
Xr13 vdd pr pr alc_unit
Xr14 vdd pr pr alc_unit
Xr15 vdd pr pr alc_unit
Xr16 vdd pr pr alc_unit
Xr17 vdd pr pr alc_unit
Xr18 vdd pr pr alc_unit
Xr19 vdd pr pr alc_unit
Xr20 vdd pr pr alc_unit
Xr21 vdd pr pr alc_unit
Xr22 vdd pr pr alc_unit
Xr23 vdd pr pr alc_unit
Xr24 vdd pr pr alc_unit
Xr25 vdd pr pr alc_unit
Xr26 vdd pr pr alc_unit
Xr27 vdd pr pr alc_unit
Xr28 vdd pr pr alc_unit
Xr29 vdd pr pr alc_unit
Xr30 vdd pr pr alc_unit
Xr31 vdd pr pr alc_unit
Xr32 vdd pr pr alc_unit

* Cascode gate line pcd
* M3, 24/8 beside M1, sinks 0.09 uA through a 0.5/160 lvt diode, which sits
* 1.47 V below vdd at tt. The units keep 0.63 to 0.82 V, but the plain-pMOS
* switches drop 0.12 to 0.24 V, so the cascodes keep only 20 to 90 mV with in
* at 0.84 V and sit at the edge of triode. The units' 60 um of length then
* sets the DAC's output resistance.
XM3 pcd x vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMd1 pd1 pcd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd2 pd2 pcd pd1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd3 pd3 pcd pd2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd4 pd4 pcd pd3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd5 pd5 pcd pd4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd6 pd6 pcd pd5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd7 pd7 pcd pd6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd8 pcd pcd pd7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Off state
* en low lifts pr and pcd to vdd and grounds x and y, so nothing flows in the
* reference, the units or into in
XMoff1 pr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMoff2 pcd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMoff3 x enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMoff4 y enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Bits
* Each bit's units feed a series switch and a cascode into in. The switch
* opens the units' drains rather than their gates, so a code change leaves
* the reference line alone but for the units' own gate charge. A unit that
* steered its current to a dump node would keep even that off the line, but
* at code 0 the dump would carry the whole 4 to 6 uA of full scale, three
* times the DAC's standing current budget.
* The switch gate is NAND(a, en), so a disabled DAC opens every switch,
* whatever the code. Switches are plain pMOS, whose leakage at ff_hot is
* tens of pA against the nA of lvt devices.
* Cascodes are lvt at 0.5 um, in weak inversion, and keep the switching
* nodes off in, but with in at 0.84 V they sit at the edge of triode (see pcd).

* bit 0, 1 unit
XMp0a s0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp0b s0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn0a s0 a0 n0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn0b n0 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xu0_1 vdd pr d0 alc_unit
XMs0 e0 s0 d0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMc0 in pcd e0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 units
XMp1a s1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp1b s1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn1a s1 a1 n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn1b n1 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xu1_1 vdd pr d1 alc_unit
Xu1_2 vdd pr d1 alc_unit
XMs1 e1 s1 d1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMc1 in pcd e1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4 units
XMp2a s2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2b s2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn2a s2 a2 n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn2b n2 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xu2_1 vdd pr d2 alc_unit
Xu2_2 vdd pr d2 alc_unit
Xu2_3 vdd pr d2 alc_unit
Xu2_4 vdd pr d2 alc_unit
XMs2 e2 s2 d2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMc2 in pcd e2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3, 8 units
XMp3a s3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp3b s3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn3a s3 a3 n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn3b n3 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xu3_1 vdd pr d3 alc_unit
Xu3_2 vdd pr d3 alc_unit
Xu3_3 vdd pr d3 alc_unit
Xu3_4 vdd pr d3 alc_unit
Xu3_5 vdd pr d3 alc_unit
Xu3_6 vdd pr d3 alc_unit
Xu3_7 vdd pr d3 alc_unit
Xu3_8 vdd pr d3 alc_unit
XMs3 e3 s3 d3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMc3 in pcd e3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 4, 16 units
XMp4a s4 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp4b s4 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn4a s4 a4 n4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn4b n4 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xu4_1 vdd pr d4 alc_unit
Xu4_2 vdd pr d4 alc_unit
Xu4_3 vdd pr d4 alc_unit
Xu4_4 vdd pr d4 alc_unit
Xu4_5 vdd pr d4 alc_unit
Xu4_6 vdd pr d4 alc_unit
Xu4_7 vdd pr d4 alc_unit
Xu4_8 vdd pr d4 alc_unit
Xu4_9 vdd pr d4 alc_unit
Xu4_10 vdd pr d4 alc_unit
Xu4_11 vdd pr d4 alc_unit
Xu4_12 vdd pr d4 alc_unit
Xu4_13 vdd pr d4 alc_unit
Xu4_14 vdd pr d4 alc_unit
Xu4_15 vdd pr d4 alc_unit
Xu4_16 vdd pr d4 alc_unit
XMs4 e4 s4 d4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4 in pcd e4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 5, 32 units
XMp5a s5 a5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp5b s5 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn5a s5 a5 n5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn5b n5 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xu5_1 vdd pr d5 alc_unit
Xu5_2 vdd pr d5 alc_unit
Xu5_3 vdd pr d5 alc_unit
Xu5_4 vdd pr d5 alc_unit
Xu5_5 vdd pr d5 alc_unit
Xu5_6 vdd pr d5 alc_unit
Xu5_7 vdd pr d5 alc_unit
Xu5_8 vdd pr d5 alc_unit
Xu5_9 vdd pr d5 alc_unit
Xu5_10 vdd pr d5 alc_unit
Xu5_11 vdd pr d5 alc_unit
Xu5_12 vdd pr d5 alc_unit
Xu5_13 vdd pr d5 alc_unit
Xu5_14 vdd pr d5 alc_unit
Xu5_15 vdd pr d5 alc_unit
Xu5_16 vdd pr d5 alc_unit
Xu5_17 vdd pr d5 alc_unit
Xu5_18 vdd pr d5 alc_unit
Xu5_19 vdd pr d5 alc_unit
Xu5_20 vdd pr d5 alc_unit
Xu5_21 vdd pr d5 alc_unit
Xu5_22 vdd pr d5 alc_unit
Xu5_23 vdd pr d5 alc_unit
Xu5_24 vdd pr d5 alc_unit
Xu5_25 vdd pr d5 alc_unit
Xu5_26 vdd pr d5 alc_unit
Xu5_27 vdd pr d5 alc_unit
Xu5_28 vdd pr d5 alc_unit
Xu5_29 vdd pr d5 alc_unit
Xu5_30 vdd pr d5 alc_unit
Xu5_31 vdd pr d5 alc_unit
Xu5_32 vdd pr d5 alc_unit
XMs5 e5 s5 d5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc5 in pcd e5 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bit 6, 64 units
XMp6a s6 a6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp6b s6 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn6a s6 a6 n6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn6b n6 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xu6_1 vdd pr d6 alc_unit
Xu6_2 vdd pr d6 alc_unit
Xu6_3 vdd pr d6 alc_unit
Xu6_4 vdd pr d6 alc_unit
Xu6_5 vdd pr d6 alc_unit
Xu6_6 vdd pr d6 alc_unit
Xu6_7 vdd pr d6 alc_unit
Xu6_8 vdd pr d6 alc_unit
Xu6_9 vdd pr d6 alc_unit
Xu6_10 vdd pr d6 alc_unit
Xu6_11 vdd pr d6 alc_unit
Xu6_12 vdd pr d6 alc_unit
Xu6_13 vdd pr d6 alc_unit
Xu6_14 vdd pr d6 alc_unit
Xu6_15 vdd pr d6 alc_unit
Xu6_16 vdd pr d6 alc_unit
Xu6_17 vdd pr d6 alc_unit
Xu6_18 vdd pr d6 alc_unit
Xu6_19 vdd pr d6 alc_unit
Xu6_20 vdd pr d6 alc_unit
Xu6_21 vdd pr d6 alc_unit
Xu6_22 vdd pr d6 alc_unit
Xu6_23 vdd pr d6 alc_unit
Xu6_24 vdd pr d6 alc_unit
Xu6_25 vdd pr d6 alc_unit
Xu6_26 vdd pr d6 alc_unit
Xu6_27 vdd pr d6 alc_unit
Xu6_28 vdd pr d6 alc_unit
Xu6_29 vdd pr d6 alc_unit
Xu6_30 vdd pr d6 alc_unit
Xu6_31 vdd pr d6 alc_unit
Xu6_32 vdd pr d6 alc_unit
Xu6_33 vdd pr d6 alc_unit
Xu6_34 vdd pr d6 alc_unit
Xu6_35 vdd pr d6 alc_unit
Xu6_36 vdd pr d6 alc_unit
Xu6_37 vdd pr d6 alc_unit
Xu6_38 vdd pr d6 alc_unit
Xu6_39 vdd pr d6 alc_unit
Xu6_40 vdd pr d6 alc_unit
Xu6_41 vdd pr d6 alc_unit
Xu6_42 vdd pr d6 alc_unit
Xu6_43 vdd pr d6 alc_unit
Xu6_44 vdd pr d6 alc_unit
Xu6_45 vdd pr d6 alc_unit
Xu6_46 vdd pr d6 alc_unit
Xu6_47 vdd pr d6 alc_unit
Xu6_48 vdd pr d6 alc_unit
Xu6_49 vdd pr d6 alc_unit
Xu6_50 vdd pr d6 alc_unit
Xu6_51 vdd pr d6 alc_unit
Xu6_52 vdd pr d6 alc_unit
Xu6_53 vdd pr d6 alc_unit
Xu6_54 vdd pr d6 alc_unit
Xu6_55 vdd pr d6 alc_unit
Xu6_56 vdd pr d6 alc_unit
Xu6_57 vdd pr d6 alc_unit
Xu6_58 vdd pr d6 alc_unit
Xu6_59 vdd pr d6 alc_unit
Xu6_60 vdd pr d6 alc_unit
Xu6_61 vdd pr d6 alc_unit
Xu6_62 vdd pr d6 alc_unit
Xu6_63 vdd pr d6 alc_unit
Xu6_64 vdd pr d6 alc_unit
XMs6 e6 s6 d6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc6 in pcd e6 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends
