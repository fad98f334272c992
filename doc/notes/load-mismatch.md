# Transimpedance under mismatch

The first run of the `function_mismatch` row, 40 fixed-seed samples of the `pulse` bench, put 12 of the 40 ff_hot samples under the specification's 375 kohm (367.8 to 387.1 kohm, sigma 1.0%). The nominal part read 378 kohm there, and 616 kohm at ss_cold against 625.

Most of the spread was the load. The kit gives res_xhigh_po a mismatch of 4.64% over the square root of its area in um2, and the six 0.35 x 11.3 um segments had 4 um2 each, so the load alone had a sigma of 0.95%. The segments are now 2 x 80.2 um (160 um2 each, 0.15% for the load).

The corners were then re-centred. The benches used to scale every poly resistor by 1 - 2.5e-3 (T - 27 C), while the kit's own body coefficients are tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 about 25 C, with rs the corner's sheet resistance (1700, 2000 or 2300 ohm). ngspice drops them because the body's value is an expression, so `benches/resistor_tc.inc` now applies exactly those to every poly length, at the deck's temperature and corner. At ff_hot (low sheet, 70 C) that reads 9.5% below 27 C instead of 10.75%, and at ss_cold (high sheet, 0 C) 7.3% above instead of 6.75%. The segment length was then set so that both ends keep the same margin.

| Corner | Nominal (kohm) | 40 samples (kohm) | Sigma |
|---|---|---|---|
| tt | 498.1 | 491.6 to 504.2 | 0.48% |
| ss_cold | 614.6 | 605.4 to 623.3 | 0.56% |
| ff_hot | 381.2 | 377.0 to 385.0 | 0.40% |

What is left is mostly M1 against M2, and the margin at each end is thin: 0.3% at ss_cold and 0.5% at ff_hot for the worst of the 40 samples. A larger mirror would cost gate capacitance at `g` and the input stage's loop margin.

Figures are from the `pulse` bench and its 40 mismatch samples at tt, ss_cold and ff_hot, with the mirror, FVF, trim array and trim pad extracted.

## Redrawn at 2.85 um

The drawn load uses segments of 2.85 x 115.27 um (328 um2 each), so the load alone has a sigma of 0.10%. The spread of the channel is still set by M1 against M2, and the worst samples now sit 0.42% inside 625 kohm at ss_cold and 0.83% inside 375 kohm at ff_hot.

| Corner | Nominal (kohm) | 40 samples (kohm) | Sigma |
|---|---|---|---|
| tt | 498.06 | not run | - |
| ss_cold | 614.54 | 607.0 to 622.3 | 0.57% |
| ff_hot | 381.19 | 378.1 to 384.5 | 0.41% |

Figures are from the `pulse` bench with the load extracted as well, nominal at the three corners and 40 fixed-seed mismatch samples at ss_cold and ff_hot. With the new schematic in place of the extracted load, the same bench read 498.07, 614.56 and 381.20 kohm, against 498.08, 614.57 and 381.21 kohm with the 2 um segments.
