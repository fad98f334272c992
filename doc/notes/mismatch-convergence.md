# False operating points of the poly resistor

The kit's res_xhigh_po has a voltage-coefficient term that turns its resistance negative a few hundred volts out, so ngspice can land on a false root with `sense` near 880 V or `out` below ground. It showed up in three ways: 39 of 40 trim samples at tt stopped with an overflow, one exact pad voltage (0.250 V) gave a pad current 5 nA off, and with `noopiter` set for every run the plain benches at tt settled on `out` at -0.95 V. It only appears under the ngspice settings that signoff uses (HSPICE compatibility, no model check), so a deck replayed by hand with other settings converged and hid it.

Every bench writes `out`, `sense`, `in` and the supply next to its data, and `lumen/figures.py` refuses a record whose state lies outside the rails or whose `sense` is not 2/9 of `out`. The trim and linearity sweeps start from the last valid state of the same part as a full set of nodesets and try plain continuation, stepping, a smaller gmin and a supply ramp in turn. A single bad point is first solved alone from its valid neighbour's full state, then approached in 10 mV and 1 mV steps.

## Overflows in the plain decks

With the wider mirror and the crossings, the plain decks failed in four more ways, each an ngspice error that voids the run although ngspice recovered: `ac`, `noise` and `psrr` at ff_hot overflowed in the gmin stepping that `noopiter` forces, the first `pulse` mismatch samples at tt overflowed in the plain Newton solve, source stepping (`gminsteps=0`) let the `step` bench at sf, 1.62 V, 0 C settle with `in` at the supply, and the `window` bench at the same crossing hit a singular matrix at a divider segment's inner node. No one choice of `noopiter`, `gminsteps` or `srcsteps` cleared all of them.

Three changes cleared every case:

- The corner prologue (`benches/corner.inc`) sets the resistor length scale from ngspice's `$temp` instead of from an operating point. That first solve ran from the bare nodesets.
- The nodesets of `benches/harness.inc` follow the deck's starting input `iin`, because the pulse starts at 0.1 uA, where `out` is 0.45 V below the 1 uA guess. Nodes hung from the supply are given against `vdd`.
- `[spice] options = "rshunt=1e15"` puts 1 Pohm from every node to ground, which keeps the matrix regular. It moves no current by more than 2 fA, against the 0.1 nA resolution of the trim sweeps, and `noopiter` is no longer set.

No runaway was seen after that in any bench at the nine corners of `make crossings` or in the mismatch samples.

Figures are from the schematic and the extracted core: the failing decks replayed with signoff's `.spiceinit` under each setting, and the benches at the three corners and six crossings.
