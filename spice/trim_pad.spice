* Trim pad gate
.subckt trim_pad vdd vss out_i pad test load_en

* Transmission gate out_i to pad, under 5 kohm at 0.7 V and 1.62 V so out_i
* stays within 6 mV of the forced pad with 1.2 uA through it
XMtn out_i test pad vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtp out_i load_en pad vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Inverter, load_en = not test, minimum size because test is static
XMip load_en test vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMin load_en test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
