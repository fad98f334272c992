# Trim target inside the positive window

With the error array centred on its null, the local output conductance along the 0.1 to 0.7 V sweep bends by about 1.5 nS around its least-squares value, because the triode gm of M3 and M4 falls by about a quarter as `sense` rises. A part trimmed at 1.8 V and 27 C then loses about 1.1 nS more at ff_hot. A code picked one step inside the positive window shows negative local output resistance at ff_hot.

The array was re-proportioned so that most of its span lies on the positive side at 1.8 V and 27 C (base 13 L0, M4 about 2 nS, null near code 15), and the procedure now picks the highest code whose predicted gout is at least 0.65 of the span. Raising `in` by 0.2 V only reduced the bend from 26% to 19%, so the bend is handled by the guard band rather than by the operating point.

Figures are from the schematic: pad sweeps of the whole channel in test mode at 1 uA, at tt, ss and ff process with 1.8 V and 27 C and at the ss_cold and ff_hot supply and temperature, and a sweep of the trim array alone for the bend.

The sense tap later moved to 2/9 of `out` and the M3 and M4 segments were halved in length (`window-triode-go.md`). The same guard band then picks codes 0 to 11 over the 40 mismatch samples at ss_cold and ff_hot, and every sample meets the flat row. The trim bench prints the drift of gout at the frozen code at tt (`drift_cold_ns`, `drift_hot_ns`, `drift_vlow_ns`, `drift_vhigh_ns`). The error path was not changed to shrink that drift, so the guard band stays at 0.65 of the span.
