# Bias layout checks

The bias is drawn in `layout/bias.tcl`. The twenty PMOS units stand as ten rows of series pairs in one vdd well, with their cascodes beside them and the start-up pull-up and XMPC above them. The two MIM capacitors lie over the vdd halves of the units. The beta multiplier's nine 16/4 units form a 3 x 3 common centroid with XMNa in the middle, and XMS3, XMNP and XMS1 take a fourth row above it. The nb and nc diodes stand upright below the core, and the poly resistors run along the bottom. Four checks failed while the block was drawn.

## Resistor lengths in LVS

The match stopped with "cannot work out the size {60*rtc}", because `spice/bias.spice` left `rtc` to the benches. The schematic now sets `.param rtc=1` ahead of its subcircuit, as `spice/fvf.spice` does. The `rtc` of `benches/corner.inc` comes later in every deck, and ngspice keeps the last definition of a parameter, so the benches still scale the resistors for their temperature.

## Bars across shared gate strips

The upright nb and nc diodes share their gate strips, and the metal1 bars that join the ends of series devices cross those strips. Bars laid over the devices' own end strips came within 0.05 um of the gate strip ends (met1.2). They now stand 0.09 um beyond the device ends.

## Contacts to the MIM capacitors

A via2 under a capacitor is refused within 0.1 um of capm (capm.8), and other metal3 must stay 1.34 um from capm (capm.11). Each bottom plate now reaches metal2 through a strip of its own metal3 on its left side, and each top plate leaves through a tongue of metal4 for an island of metal3 1.5 um or more from the capacitor.

## Latch-up inside the core

The core is 29 um wide, so its middle unit was 16 um from the ring (LU.2 in Magic's rules). A tap column now runs between the first two columns of units.

The rule numbers are from Magic's check in `make build/layout/bias.gds` and the LVS message from `signoff extract signoff/bias.toml bias`.
