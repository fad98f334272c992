* PMOS mirror M1:M2
.subckt mirror vdd in g out_i

* M1, two 10/20 lvt halves, wide enough that M1 keeps go1 within 4 nS of go2
* with 0.62 V across it, L = 20 um for flicker noise
XM1a in g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1b in g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* M2, same halves, placed ABBA with M1
XM2a out_i g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2b out_i g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Dummies at the array ends, off
XMD1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends
