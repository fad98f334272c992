# Error path against M1's conductance at ss_cold

The first `window` run at ss_cold put M3 and M4 31 mV short of the 70 mV triode margin at 1.2 uA, with |go1 - go2| at 3.6 nS. Both depend on `in`. Raising `in` keeps M3 and M4 in triode but takes headroom from M1, whose conductance then rises above M2's. Lengthening the resistor string that makes `vf` from 98 um to 102, 106 and 112 um segments moved the triode margin to -11, +8 and +37 mV and |go1 - go2| to 4.3, 5.0 and 6.4 nS. No setting met both.

The string is now 106 um a segment, which keeps the error path in triode, rated fatal in review finding R4, and leaves the conductance row (R6) at 5.0 nS against 4 nS. That row stands on `signoff/pending`. The supply rejection that it protects is 52 dB at ss_cold. A longer M1 and M2, with less explicit capacitance at `g`, is the fix under study.

Figures are from the schematic, `window` bench at ss_cold and tt.
