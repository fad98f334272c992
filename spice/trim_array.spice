* Error-current trim array

* Length scale of the poly resistors at 27 C, which every bench sets again
* for its own temperature
.param rtc=1
.subckt trim_array vdd vss in vr out t0 t1 t2 t3

* Sense divider, nine equal 333 kohm segments, sense two up from vss
* 2/9 rather than 1/3 of out keeps M3 and M4 in triode with 90 mV less at in
XRd1 out dv1 vss sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}
XRd2 dv1 dv2 vss sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}
XRd3 dv2 dv3 vss sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}
XRd4 dv3 dv4 vss sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}
XRd5 dv4 dv5 vss sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}
XRd6 dv5 dv6 vss sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}
XRd7 dv6 sense vss sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}
XRd8 sense dv8 vss sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}
XRd9 dv8 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}

* M3, lvt 0.42 um stack from vr to in in triode, gm = K/(Lb + (15 - code) L0)
* segments of L0 = 2.975 um, one model bin, in code order from vr
* minimum width keeps the gate area, which couples sense into in, at 35 um2
* base Lb = 13 L0
XM3b1 b1 sense vr vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3b2 b2 sense b1 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3b3 b3 sense b2 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3b4 b4 sense b3 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3b5 b5 sense b4 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3b6 b6 sense b5 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3b7 b7 sense b6 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3b8 b8 sense b7 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3b9 b9 sense b8 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3b10 b10 sense b9 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3b11 b11 sense b10 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3b12 b12 sense b11 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3b13 a3 sense b12 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 3, 8 L0
XM3s3_1 s3_1 sense a3 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3s3_2 s3_2 sense s3_1 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3s3_3 s3_3 sense s3_2 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3s3_4 s3_4 sense s3_3 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3s3_5 s3_5 sense s3_4 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3s3_6 s3_6 sense s3_5 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3s3_7 s3_7 sense s3_6 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3s3_8 a2 sense s3_7 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 2, 4 L0
XM3s2_1 s2_1 sense a2 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3s2_2 s2_2 sense s2_1 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3s2_3 s2_3 sense s2_2 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3s2_4 a1 sense s2_3 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 1, 2 L0
XM3s1_1 s1_1 sense a1 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3s1_2 a0 sense s1_1 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 0, 1 L0
XM3s0_1 in sense a0 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.975 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Shorting switches, on when their bit is 1, wells on vr
* 1/0.35 lvt, about 40 kohm on, a few percent of one segment
XS0 in n0 a0 vr sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 a0 n1 a1 vr sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 a1 n2 a2 vr sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 a2 n3 a3 vr sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Switch drivers, t high pulls the switch gate low
* 0.42/0.5 inverters, the codes are static and only a switch gate hangs on each
XI3p n3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3n n3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2p n2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2n n2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1p n1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1n n1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI0p n0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI0n n0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* M4, fixed part of the compensation, 0.42/210 um as twenty-one 10 um segments
XM4s1 m1 sense vr vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s2 m2 sense m1 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s3 m3 sense m2 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s4 m4 sense m3 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s5 m5 sense m4 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s6 m6 sense m5 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s7 m7 sense m6 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s8 m8 sense m7 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s9 m9 sense m8 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s10 m10 sense m9 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s11 m11 sense m10 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s12 m12 sense m11 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s13 m13 sense m12 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s14 m14 sense m13 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s15 m15 sense m14 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s16 m16 sense m15 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s17 m17 sense m16 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s18 m18 sense m17 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s19 m19 sense m18 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s20 m20 sense m19 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4s21 in sense m20 vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
