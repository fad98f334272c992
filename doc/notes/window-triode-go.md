# Error path against M1's conductance

Both window rows hang on one node. `in` must sit high enough above `sense` for M3 and M4 to stay in triode at 1.2 uA, and low enough below the supply for M1's output conductance go1 to stay within 4 nS of go2, which sits 0.3 V further from saturation.

## First circuit

The first `window` run at ss_cold put M3 and M4 31 mV short of the 70 mV triode margin at 1.2 uA, with |go1 - go2| at 3.6 nS. Lengthening the resistor string that makes `vf` from 98 um to 102, 106 and 112 um segments moved the triode margin to -11, +8 and +37 mV and |go1 - go2| to 4.3, 5.0 and 6.4 nS. No setting met both. At the crossings the 106 um string left |go1 - go2| at 7.1 nS (ss, 1.62 V, 0 C, passives low), 9.3 nS (ss, 1.62 V, 70 C) and 7.1 nS (sf, 1.62 V, 0 C), and the triode margin at -3 mV (sf, 1.62 V, 0 C).

## Longer M1 and M2

Replacing each 5/20 half by stacks of two lvt 9/20 in series (L = 40 um, W = 36 um per device) flattened go against the drain voltage. With the string at 113 um both rows held at all nine corners (|go1 - go2| at most 2.8 nS, triode margin at least +31 mV). The stacks put 16 pF of gate on `g` and a pole at the node inside each stack near 450 kHz, so the input-stage loop's margin fell to 57 to 65 degrees at ss and sf, 0 C, and 1.2 uA. More capacitance at `g` brought the margin back only by taking the bandwidth at ff, 1.98 V, 70 C under 100 kHz (85 to 106 kHz), so this was dropped.

## Sense tap at 2/9

The triode condition is set by `sense`, not by M3's drain current, so the divider tap was moved down one segment, from 1/3 to 2/9 of `out`. At the top of the range (`out` 0.8 V) M3 and M4 then need 90 mV less at `in`. That room was split: the string came down to 99 um (`in` about 35 mV lower), and the mirror halves went from 5/20 to 10/20, which lowers their saturation voltage and with it the rise of go1 at 0.62 V. The halves stay single devices, so the loop keeps its margin. go2 rose from about 11 to 15 nS, so the M3 and M4 segments were halved in length (5.95 to 2.975 um and 20 to 10 um) to keep the error path's conductance, referred to `out`, straddling the null with the same codes.

Triode margin and |go1 - go2| with the mirror, FVF, trim array and trim pad extracted, `window` bench (the three corners from `.ci/run` on commit 5f1098e, the crossings from `make crossings` on commit a323669):

| Corner | Triode margin (mV) | abs(go1 - go2) (nS) |
|---|---|---|
| tt | 176 | 0.5 |
| ss_cold | 50 | 1.5 |
| ff_hot | 336 | 0.3 |
| ss, 1.62 V, 0 C, passives low | 114 | 2.1 |
| ff, 1.62 V, 70 C, passives low | 325 | 1.1 |
| ff, 1.98 V, 70 C, passives high | 278 | 0.2 |
| ss, 1.62 V, 70 C, passives high | 210 | 2.3 |
| sf, 1.62 V, 0 C, passives high | 43 | 2.1 |
| fs, 1.62 V, 0 C, passives low | 180 | 0.5 |

The trim bench at tt, ss_cold and ff_hot and its 40 mismatch samples at ss_cold and ff_hot still trim every part (codes 0 to 11, flat at most 0.35%).

The `window` bench now takes go1 and go2 from a copy of the mirror block held at the channel's node voltages, and thresholds and saturation voltages from kit devices held at the same voltages, because a drawn block's devices lose their instance names.
