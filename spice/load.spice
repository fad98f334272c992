* Load resistor

* Length scale of the poly resistors at 27 C, which every bench sets again
* for its own temperature
.param rtc=1

.subckt load top vss en

* 500 kohm res_xhigh_po in six equal segments, less the switch
* 2.85 um wide, a width the kit's generator draws, for 328 um2 a segment and
* 0.10% mismatch of the load. The length is 0.9% above a plain count of squares,
* because the model narrows the body by 0.056 um.
XRl1 top l1 vss sky130_fd_pr__res_xhigh_po w=2.85 l={115.27*rtc}
XRl2 l1 l2 vss sky130_fd_pr__res_xhigh_po w=2.85 l={115.27*rtc}
XRl3 l2 l3 vss sky130_fd_pr__res_xhigh_po w=2.85 l={115.27*rtc}
XRl4 l3 l4 vss sky130_fd_pr__res_xhigh_po w=2.85 l={115.27*rtc}
XRl5 l4 l5 vss sky130_fd_pr__res_xhigh_po w=2.85 l={115.27*rtc}
XRl6 l5 bot vss sky130_fd_pr__res_xhigh_po w=2.85 l={115.27*rtc}

* Switch to ground, off in test mode, about 1 kohm on
XMsw bot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
