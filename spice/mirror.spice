* PMOS mirror M1:M2
.subckt mirror vdd in g out_i

* M1, two 5/20 lvt halves, L = 20 um for flicker noise at a gate area that keeps g near 130 kHz
XM1a in g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1b in g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* M2, same halves, placed ABBA with M1
XM2a out_i g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2b out_i g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Dummies at the array ends, off
XMD1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Wire loads
Cwg g vdd 60f
Cwo out_i vdd 30f
.ends
