# DAC noise at full code

The noise row holds the DAC's share of the input noise at full code to 141 pA over 1 Hz to 10 kHz (1.25 times the shot noise of 4 uA). Every attempt below misses it. The figures of the three attempts come from a noise deck of the DAC alone on the channel's bias block, with `in` held at 0.84 V and the thermal noise of the reference resistor added as in the `noise` bench, run at tt with each variant's netlist. The landed figure comes from the `alc_noise` bench.

| Attempt | Reference | Full scale at tt | DAC noise at tt | Ratio to its shot noise |
|---|---|---|---|---|
| 1 | Vgs of an 8/4 nMOS across 367 kohm, biased by one unit of `pb` | 4.79 uA | 195 pA | 1.57 |
| 2 | The same, biased by eight units of its own reference diode, 80/8 nMOS, 32-unit reference diode (landed) | 4.76 uA | 172 pA | 1.39 |
| 3 | Vgs of a thick-oxide 40/8 nMOS (0.75 V at tt) across 500 kohm, with an lvt M2 | 5.29 uA | 141 pA | 1.09 |

Attempt 1 carried the bias core's noise into the reference through M1's bias current (90 pA of it). Attempt 3 just met the row at tt, but its standing current was 2.04 uA at tt and 2.6 uA at ff_hot, and at ss_cold the thick-oxide Vgs and M2's Vgs on top of it lift M1's drain to 1.61 V of the 1.62 V supply, the bias starves and full scale falls to 3.41 uA, under the 4 uA row.

## Why the row is out of reach

The DAC copies a reference of current I(R) to N times it. The reference diode's channel noise reaches the output N times over, beside the units' own, so the units and the diode give about (1 + N) times a unit's noise. A unit at 0.4 V of overdrive makes a fifth of the shot noise of its current, and the 2 uA budget of standing current holds I(R) to 1.3 uA against 4.8 uA of full scale, so N is 3.7. In the landed design the diode gives 111 pA and the units 52 pA.

The resistor that sets I(R) adds 4kT/R, which at the output is 4kT FS^2/(V I(R)) with V = Vgs1 = 0.44 V, 91 pA. Together these two terms come to 150 pA before M1 is counted, over the 141 pA limit at tt, and ff_hot is higher again, because full scale rises by 16% there and the overdrive falls.

The two ways round it both break another row. A larger I(R) breaks the 2 uA standing current at ff_hot (1.92 uA today). A filter on the units' gate line would remove the reference's noise, but the units are switched in series at their drains, so a code change moves their gate charge and a filtered line would take milliseconds to recover, against the 50 us settling row. Steering the units to a dump node would keep that charge constant, but at code 0 the dump carries the whole full scale, three times the standing current budget.

The row stays in `signoff/pending` with the best figure of the landed design.
