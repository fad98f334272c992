* Load resistor
.subckt load top vss en

* 500 kohm res_xhigh_po in six equal segments, less the switch
* 2 um wide for 160 um2 a segment, which holds the load's mismatch at 0.15%
XRl1 top l1 vss sky130_fd_pr__res_xhigh_po w=2 l={80.2*rtc}
XRl2 l1 l2 vss sky130_fd_pr__res_xhigh_po w=2 l={80.2*rtc}
XRl3 l2 l3 vss sky130_fd_pr__res_xhigh_po w=2 l={80.2*rtc}
XRl4 l3 l4 vss sky130_fd_pr__res_xhigh_po w=2 l={80.2*rtc}
XRl5 l4 l5 vss sky130_fd_pr__res_xhigh_po w=2 l={80.2*rtc}
XRl6 l5 bot vss sky130_fd_pr__res_xhigh_po w=2 l={80.2*rtc}

* Switch to ground, off in test mode, about 1 kohm on
XMsw bot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads
Cwt top vss 20f
.ends
