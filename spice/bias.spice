* Receiver bias

* Poly resistor length scale at 27 C, set again by every bench for its temperature
.param rtc=1
.subckt bias vdd vss pb pc nb nc vf vfr

* Beta multiplier, weak inversion, 0.15 uA PTAT
* PMOS units: two lvt 4/20 in series, about 0.3 V of overdrive
XMP1a pb pb p1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1b p1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2a nm pb p2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2b p2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diode side, S = 4 keeps 0.15 uA in weak inversion, L = 4 um for flicker noise
XMNa nm nm vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=2.32 as=4.64 pd=16.58 ps=33.16
* K = 8 side, eight copies of the diode device
XMNb1 pb nm rs vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNb2 pb nm rs vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNb3 pb nm rs vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNb4 pb nm rs vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNb5 pb nm rs vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNb6 pb nm rs vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNb7 pb nm rs vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNb8 pb nm rs vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=2.32 as=4.64 pd=16.58 ps=33.16
* n UT ln 8 = 70 mV across 0.44 Mohm
XRb rs vss vss sky130_fd_pr__res_xhigh_po w=0.35 l={60*rtc}

* Start-up
* weak pull-up, about 30 nA, holds su high while nm is at ground
* plain pMOS at W = 0.5 um, because the 0.42 um bin fails parameter checks at ss
XMS2a su vss s2a vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2b s2a vss s2b vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2c s2b vss s2c vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2d s2c vss s2d vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2e s2d vss s2e vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2f s2e vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pulls su low once the core runs
XMS3 su nm vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=2.32 as=4.64 pd=16.58 ps=33.16
* kick, pulls pb down, 0.5/4 so a partly high su cannot disturb the running core
XMS1 pb su vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS cascode gate
* lvt 0.5/20 diode at 0.15 uA sits about 0.25 V below a unit's gate
XMPC pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* copy of the core diode, so pc never waits for nb, which needs pc to start
XMNP pc nm vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=2.32 as=4.64 pd=16.58 ps=33.16

* NMOS unit reference
* six cascoded PMOS units, 0.9 uA, so the 7:3 ratio to the sink adds little noise
XMR1a r1 pb r1b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1b r1b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2a r1 pb r2b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2b r2b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3a r1 pb r3b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3b r3b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4a r1 pb r4b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4b r4b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR5a r1 pb r5b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR5b r5b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR6a r1 pb r6b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR6b r6b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode, weak inversion
XMRC nb pc r1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
* three NMOS unit diodes, each three 1.6/20 in series
XMRN1a nb nb rn1a vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMRN1b rn1a nb rn1b vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMRN1c rn1b nb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMRN2a nb nb rn2a vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMRN2b rn2a nb rn2b vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMRN2c rn2b nb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMRN3a nb nb rn3a vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMRN3b rn3a nb rn3b vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMRN3c rn3b nb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78

* Fold gate
* one cascoded PMOS unit into a long diode, about 0.4 V above a weak-inversion fold device
XMF1a f1 pb f1b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF1b f1b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFC nc pc f1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMFNa nc nc fna vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMFNb fna nc fnb vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMFNc fnb nc fnc vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMFNd fnc nc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Follower gates
* one cascoded PMOS unit into a resistor string, about 0.6 V and 0.7 V, PTAT
XMV1a v1 pb v1b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV1b v1b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVC vfr pc v1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 0.72 Mohm for the 0.1 V rail offset, drawn as two 49 um segments
XRv1a vfr v1m vss sky130_fd_pr__res_xhigh_po w=0.35 l={49*rtc}
XRv1b v1m vf vss sky130_fd_pr__res_xhigh_po w=0.35 l={49*rtc}
* 3.6 Mohm, five equal resistors of two 49.5 um segments each, sets in high enough
* for M3 in triode at cold with a slow PMOS, and low enough that M1 keeps 0.65 V at 1.62 V
XRv2a vf v2m vss sky130_fd_pr__res_xhigh_po w=0.35 l={49.5*rtc}
XRv2b v2m va vss sky130_fd_pr__res_xhigh_po w=0.35 l={49.5*rtc}
XRv3a va v3m vss sky130_fd_pr__res_xhigh_po w=0.35 l={49.5*rtc}
XRv3b v3m vb vss sky130_fd_pr__res_xhigh_po w=0.35 l={49.5*rtc}
XRv4a vb v4m vss sky130_fd_pr__res_xhigh_po w=0.35 l={49.5*rtc}
XRv4b v4m vc vss sky130_fd_pr__res_xhigh_po w=0.35 l={49.5*rtc}
XRv5a vc v5m vss sky130_fd_pr__res_xhigh_po w=0.35 l={49.5*rtc}
XRv5b v5m vd vss sky130_fd_pr__res_xhigh_po w=0.35 l={49.5*rtc}
XRv6a vd v6m vss sky130_fd_pr__res_xhigh_po w=0.35 l={49.5*rtc}
XRv6b v6m vss vss sky130_fd_pr__res_xhigh_po w=0.35 l={49.5*rtc}
* filter caps to ground, MIM because a MOS gate at 0.5 V is barely inverted
XCvf vf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvfr vfr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends
