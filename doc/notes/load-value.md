# Load resistor off by 8%

The first channel gave 0.62 V at 1.14 uA, a load of 542 kohm instead of 500 kohm. The body length had been worked out from 2 kohm per square on the effective width, which leaves out the head resistance and the voltage term of the kit's model at these small voltages.

The segments were shortened from 12.25 to 11.3 um, and `pulse` reads 501 kohm at tt.

Figures are from the schematic, an operating point of the whole channel at tt and the `pulse` bench at tt.

## Width 2.85 um

The kit's generator draws res_xhigh_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, so the 2 x 80.2 um segments were redrawn at 2.85 um. Scaling the length by the drawn widths (114.29 um) would have left the load 0.85% low, because the model narrows the body by 0.056 um on each segment, to 1.944 and 2.794 um. The heads (188.2 ohm um over the effective width plus 1.41 um, 56 ohm each on the old segments and 45 ohm on the new) move the length by 0.03 um. The voltage term changes the body by under 1e-6 at the 0.1 V that a segment carries.

| Length (um) | New over old load, tt, ss_cold and ff_hot |
|---|---|
| 115.0 | 0.99764 |
| 115.2 | 0.99937 |
| 115.27 | 0.99998 |
| 115.3 | 1.00024 |

The ratio is the same at the three corners to 1e-5, so 115.27 um keeps both ends of the corner range where they were. The extracted load reads 0.99996 of the old one, because Magic writes every other segment with its terminals reversed and the model's substrate term depends on which end is `r1`. The extracted netlist gives lengths to 10 nm, and 115.28 um would move ss_cold toward 625 kohm, where the margin under mismatch is the thinner one.

Figures are from one deck that holds the old schematic load, the new schematic load and the extracted load side by side at 1 uA, run at tt, ss_cold and ff_hot with `benches/corner.inc` scaling every length.
