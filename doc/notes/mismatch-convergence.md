# False operating points of the poly resistor

The kit's res_xhigh_po has a voltage-coefficient term that turns its resistance negative a few hundred volts out, so ngspice can land on a false root with `sense` near 880 V or `out` below ground. It showed up in three ways: 39 of 40 trim samples at tt stopped with an overflow, one exact pad voltage (0.250 V) gave a pad current 5 nA off, and with `noopiter` set for every run the plain benches at tt settled on `out` at -0.95 V. It only appears under the ngspice settings that signoff uses (HSPICE compatibility, no model check), so a deck replayed by hand with other settings converged and hid it.

Every bench now writes `out`, `sense`, `in` and the supply next to its data, and `lumen/figures.py` refuses a record whose state lies outside the rails or whose `sense` is not a third of `out`. The trim and linearity sweeps start from the last valid state of the same part as a full set of nodesets, try plain continuation, stepping, a smaller gmin and a supply ramp in turn, and approach a single bad point from its valid neighbour in 1 mV steps. An overflow message from an iteration that ngspice abandons is let through only because every point is then checked. No `rshunt` is used, because it changes the circuit.

Figures are from the schematic: the `trim` bench's mismatch samples and the plain benches at tt in a whole `signoff run`.
