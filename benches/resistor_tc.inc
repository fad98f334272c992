* Poly resistor temperature coefficient
* ngspice drops the tc1 and tc2 of the kit's res_xhigh_po body, whose value is
* an expression, so every poly resistor length is scaled by the same
* coefficients about tnom = 25 C and normalised to 27 C. tempc is the deck's
* temperature.
.param rtc_tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
.param rtc={(1+rtc_tc1*(tempc-25)+2.7e-6*(tempc-25)*(tempc-25))/(1+rtc_tc1*2+2.7e-6*4)}
