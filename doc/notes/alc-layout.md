# DAC layout checks

The DAC is drawn in `layout/alc.tcl` in a cell of 181.1 by 164.9 um (29,853 um2). The 167 current units stand upright in seven rows of 37, three lvt 0.5/20 devices a unit, and the outer rows and columns are dummy units tied wholly to vdd. Bit 0's unit sits in the centre. Every other group is placed in pairs mirrored through the centre, the cells taken along a serpentine by the group that lags its share the most, so every bit and the reference diode are spread over all five inner rows. The eight cells that no group fills are spares. The reference stands left of the array, the bit slices and the in bus on its right edge, and the NAND row, the off switches and the en and vss lines along the bottom, so no digital line rises above the slices. Four groups of checks failed while the block was drawn.

## Spare cells in LVS

The match found one lvt device more in the layout than in `spice/alc.spice`, with its gate on pr and both ends on vdd. The 24 devices of the spare cells, all on the same three nets, had been merged into one parallel device instead of being dropped, because only a device with every terminal on one net counts as a shorted dummy. The spares keep their gates on pr so that each row keeps one poly sheet, and `spice/alc.spice` now lists them as eight `alc_spare` cells. The dummy units around the edge have their gates on vdd and are still dropped.

## Latch-up in the reference

The first full check reported LU.2 on M1, M3, M2 and Cy, because the reference had no substrate tap. M1 is 40 um tall and Cy sits above it, so p-tap strips now run beside M1, between M1 and M3, and under and over Cy. The strip under Cy stays in local interconnect, because the y strip from the M1 drain climbs across it to the Cy gate.

## NAND row

Each NAND output leaves on metal2 through a via placed on its metal1 bar, and the via's pad stood 0.045 um above the bar, which left metal1 notches under 0.14 um (met1.2). The bar is now as tall as the via pad. The staircase of output tracks also dropped its vias at the NAND end, where the metal2 climbs straight onto the track, and the tracks are 0.55 um apart so that the lowest clears the via pad of bit 6. The substrate tap beside each NAND was a single contact, under the minimum tap area (psd.10b), and is now a strip 0.4 um long.

## Wells at the foot of the vdd rail

The vdd rail's tap runs down to the tap strip of the off switches at y = -1.9 um, below the array's well, and the switches' well stopped 0.5 um short of the rail (diff/tap.10 and nwell.1). That well now reaches past the rail into the array's well.

The rule numbers are from Magic's check in `make build/layout/alc.gds`, and the LVS message from `signoff extract signoff/alc.toml alc`.
