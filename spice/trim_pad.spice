* Trim pad gate
.subckt trim_pad vdd vss out_i pad test load_en

* Transmission gate out_i to pad, small to keep out_i under 1 pF
XMtn out_i test pad vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp out_i load_en pad vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Inverter, load_en = not test
XMip load_en test vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMin load_en test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Wire loads
Cwp pad vss 50f
.ends
