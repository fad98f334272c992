* Follower OTA
.subckt follower vdd vss inp inn out pb

* Tail, six PMOS units, 0.9 uA
XUT0a ut0m pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUT0b tail pb ut0m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUT1a ut1m pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUT1b tail pb ut1m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUT2a ut2m pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUT2b tail pb ut2m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUT3a ut3m pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUT3b tail pb ut3m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUT4a ut4m pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUT4b tail pb ut4m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUT5a ut5m pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUT5b tail pb ut5m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input pair, lvt 80/4 in weak inversion, 320 um2 each for flicker noise
* wells on the tail, so the gate-to-bulk capacitance is bootstrapped
* drawn as four 20/4 fingers each in one row, D A A B B B B A A D (A is XM1)
XM1 f2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XM2 f1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=11.6 as=11.6 pd=81.16 ps=81.16

* Folded branches, three units each, 0.45 uA into the Miller cap gives 0.11 V/us of falling slew
XUC1a uc1m pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC1b pc1 pb uc1m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC2a uc2m pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC2b pc2 pb uc2m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC3a uc3m pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC3b pc1 pb uc3m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC4a uc4m pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC4b pc2 pb uc4m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC5a uc5m pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC5b pc1 pb uc5m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC6a uc6m pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC6b pc2 pb uc6m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS cascodes on vbp, which follows o1p and leaves P4 0.27 to 0.33 V
XP3 xp vbp pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4 o1p vbp pc2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Class-AB control between the output gates, half the branch current each
XM7 o1p vbn o1 vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* well on o1p, which removes 0.1 to 0.15 V of body effect from the vbp stack
XM8 o1 vbp o1p o1p sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* Copy in the mirror branch, so P3 sees the drain voltage of P4
* M8d at twice M8, because it carries the whole branch while M7d is off
XM7d xp vbn x vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM8d x vbp xp xp sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* NMOS cascodes, 6/4 at the branch current, L = 4 um holds f1 and f2 within 1 mV
XN3 x vcn f1 vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN4 o1 vcn f2 vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Bottom mirror, 3.5/20 at 0.9 uA, narrower than 3.75 um for lower thermal noise
* one diffusion with a shared source
XN1 f1 x vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=0.5075 pd=7.58 ps=3.79
XN2 f2 x vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=20 ad=1.015 as=0.5075 pd=7.58 ps=3.79

* Cascode gate, one unit into a copy of the cascode density over a triode 0.5/20
XUBa ubm pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUBb vcn pb ubm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB1 vcn vcn vb vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2 vb vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Class-AB output stage, 1.1 uA idle at tt
* M5 in moderate inversion still has gain at out = 0.085 V, L = 4 um keeps it near its long replica
XM5 out o1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=1.16 as=2.32 pd=8.58 ps=17.16
* W/L = 0.5 holds o1p 0.65 V or more below vdd, room for the fold unit and P4
XM6 out o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Class-AB bias, one unit into replicas of M7 and M5
XURa urm pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XURb vbn pb urm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR7 vbn vbn rn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
* an eighth of the W/L of M5, so M5 idles near eight units
XR5 rn rn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.29 as=0.58 pd=2.29 ps=4.58

* Replicas of M6 (an eighth) and M8 over a copy of the cascode gate stack
* sunk from vcn rather than rn, which keeps the noise of R5 off vbp
XR6 rp rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR8 vbp vbp rp rp sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1 vbp vcn sb vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 sb vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Nulling resistor bias, one unit, D2 at the density of M5 so zm tracks o1
XUZa uzm pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUZb zg pb uzm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD1 zg zg zm vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2 zm zm vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Nulling resistor, seven strings of two D1 copies in triode, 110 kohm at tt
* tracks 1/gm of M5, so the zero follows the output pole over corners
XRZ0a o1 zg rz0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.0725 pd=1.58 ps=0.79
XRZ0b rz0 zg z vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.0725 as=0.145 pd=0.79 ps=1.58
XRZ1a o1 zg rz1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.0725 pd=1.58 ps=0.79
XRZ1b rz1 zg z vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.0725 as=0.145 pd=0.79 ps=1.58
XRZ2a o1 zg rz2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.0725 pd=1.58 ps=0.79
XRZ2b rz2 zg z vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.0725 as=0.145 pd=0.79 ps=1.58
XRZ3a o1 zg rz3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.0725 pd=1.58 ps=0.79
XRZ3b rz3 zg z vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.0725 as=0.145 pd=0.79 ps=1.58
XRZ4a o1 zg rz4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.0725 pd=1.58 ps=0.79
XRZ4b rz4 zg z vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.0725 as=0.145 pd=0.79 ps=1.58
XRZ5a o1 zg rz5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.0725 pd=1.58 ps=0.79
XRZ5b rz5 zg z vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.0725 as=0.145 pd=0.79 ps=1.58
XRZ6a o1 zg rz6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.0725 pd=1.58 ps=0.79
XRZ6b rz6 zg z vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.0725 as=0.145 pd=0.79 ps=1.58
* Miller capacitor, 46 x 46 um of MIM, 4.2 pF, crossover 210 to 480 kHz with 65 degrees or more
* four 23 x 23 um units, because the kit's MIM generator stops at 30 um a side
* MIM because both plates swing from 0.08 to 0.9 V, bottom plate on out
XCC0 z out sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCC1 z out sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCC2 z out sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCC3 z out sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* Bias line decoupling, 1200 um2 of gate
* pb lost the gates of the ten output units that the class-AB stage replaced, and
* without them the bias block added 1.4 pA more to the input noise at ff_hot
XCB0 vdd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB1 vdd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB2 vdd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB3 vdd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB4 vdd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB5 vdd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
