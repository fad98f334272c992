# Trim pad gate drop at ss_cold

A trim sweep at ss_cold showed `out` at 0.724 V with the pad forced to 0.700 V. The 1/0.15 and 2/0.15 transmission gate carried 1.1 uA with only 0.3 V and 0.1 V of gate drive on its two devices at 1.62 V, about 20 kohm, so the mirror saw a wider and shifted range than the tester forced.

The gate is now 4/0.15 and 8/0.15, under 5 kohm at 0.7 V and 1.62 V.

Figures are from the schematic, the `trim` bench's ss_cold sample 24 replayed with its own header.
