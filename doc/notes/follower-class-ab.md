# Follower overshoot on a full-scale pulse

On a full-scale pulse (0.1 to 1.2 uA and back, `pulse` bench) the rising edge of `out` overshot by 31.5% of the step at tt and by 36.8% at ss_cold. `out_i` rises by up to 0.7 V with a time constant of about 1 us. The class-A output stage sourced a fixed 1.5 uA from ten units, and while the follower slewed the 5 pF load, the Miller capacitor and the divider took nearly all of it. M5 cut off and `o1` fell from 0.57 to 0.31 V at tt. Once `out` had caught up, the first stage needed about 1.5 us to pull `o1` back through the Miller capacitor, and `out` kept rising in that time. A larger fixed source would cost supply current that the budget does not have.

## Class-AB output

The ten units are replaced by a PMOS output device M6. A floating pair in the output branch, M7 and M8, lies between the gates of M6 (`o1p`) and M5 (`o1`) and shares the branch current. Replica stacks set its gates. One unit into copies of M7 and M5 gives `vbn`, and copies of M6 and M8 over a copy of the cascode gate stack give `vbp`. M5 idles at 1.1 uA at tt (0.8 uA at ss_cold, 1.7 uA at ff_hot), and M6 sources several times its idle current when `o1p` is pulled down. The second stage therefore stays in its linear range on both edges, and `o1` moves by less than 40 mV at tt.

The PMOS cascodes P3 and P4 take their gate from `vbp`. With their gates on vss they sat near 1.1 V, which would put P4 in triode under `o1p` at about vdd - 0.7 V. On `vbp` they follow `o1p` at every supply. A copy of the floating pair in the mirror branch gives P3 the drain voltage of P4. Without it the fold sources ran at different voltages, and the follower error at ff_hot was 0.9 mV.

Four side effects were fixed on the way:

- The output stage has less transconductance at idle than M5 had at 1.5 uA. With the 3.5 pF Miller capacitor the follower kept only 58 degrees at ff_hot and 1.2 uA, so the capacitor is now 4.2 pF (46 x 46 um).
- The flicker noise of the replicas moves the idle current, and `o1` and `o1p` with it, and some of that reaches the first stage through the cascodes. M5 and its replica are long (L = 4 and 8 um), and the `vbp` stack is sunk from `vcn` rather than from the M5 replica.
- The ten units had put 1600 um2 of gate on `pb`. Without it the bias block added 1.4 pA more to the input noise at ff_hot. Six 10/20 gate capacitors now load `pb`.
- The fold sources now have more headroom and carry 0.3% more current at ss_cold, which raised the noise of the bottom mirror. The mirror is 3.5/20 instead of 3.75/20, which lowers its thermal noise by more than that.

Released with `out` and `out_i` near vdd, above the input range, the follower returns to `out_i` within 100 us at tt, ss_cold and ff_hot. It has no second stable state.

## Results

| Corner | Rise overshoot before (%) | Rise overshoot after (%) | Phase margin after (deg) | Follower error after (mV) |
|---|---|---|---|---|
| tt | 31.5 | 0.001 | 73.1 | 0.064 |
| ss_cold | 36.8 | 0.002 | 79.5 | 0.042 |
| ff_hot | 0.0 | 0.001 | 65.9 | 0.133 |

| Figure at 1 uA | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| `in_rms_pa` | 164.6 | 164.4 | 149.0 | 148.8 | 189.8 | 189.6 |
| `group_follower_pa` | 31.1 | 30.7 | 28.6 | 28.4 | 35.3 | 34.8 |

The supply current at tt is 10.15 uA, as before. At the six crossings of the ranges the rising overshoot is at most 0.002% and the margin at least 66 degrees. The worst overshoot of the `step` bench at ss_cold fell from 3.6% to 0.004%.

On the falling edge `out_i` itself undershot, to 36 mV at tt and 3.6 mV at ss_cold with an ideal follower in a scratch copy of the bench, because `g` slewed on the 0.3 uA fold source. That part was fixed in the input stage (`doc/notes/pulse-edges.md`).

Figures are from the schematic: `pulse` (a copy that also writes the follower's nodes, and one with an ideal follower), `follower`, `window`, `noise`, `power` and `step` benches at tt, ss_cold and ff_hot, and `pulse` and `follower` at the crossings.
