# Sink reference noise multiplied by the mirror ratio

The first noise run read 240 pA at tt, 222 pA of it from the bias. One NMOS unit diode at 0.3 uA set the gate of a seven-unit sink, so its thermal and flicker noise reached the input multiplied by the ratio, as review finding R9 warned. The noise of the core itself mostly cancels, because the sink, the fold source and the cancel source all follow it and the pedestal is their difference.

The reference now runs three NMOS unit diodes at 0.9 uA from six cascoded PMOS units, and the core's weak-inversion devices were lengthened from 2 to 4 um against flicker noise. The total fell to 164 pA at tt. The bias is still the largest group in the `noise` bench, which prints the groups at every corner.

Figures are from the schematic, `noise` bench at tt with its device groups.
