# Load layout

The load is one row of eight res_xhigh_po segments, 2.85 x 115.27 um at a pitch of 3.33 um, drawn by the kit's generator in a single call so that every segment has the same neighbours. The six active segments run from `top` on the bottom head of the second segment to `bot` on the bottom head of the seventh, joined by metal1 links on alternating ends. The end segments are dummies, shorted by a metal1 strap over the body and tied to the vss rail, so LVS drops them. The switch lies under the `bot` end with its gate along the row, and a p-tap strip under the metal1 vss rail runs along the bottom edge. The resistor row needs no tap, because it has no diffusion.

The cell spans (-0.2, -3.0) to (26.36, 119.63) in its own coordinates.

| Net | Label | Position (um) | Layer | Pad |
|---|---|---|---|---|
| top | port | 4.755, 1.08 | metal2 | 0.8 x 0.8 |
| en | port | 19.02, -1.34 | metal2 | 0.8 x 0.8 |
| vss | port | 11.415, -2.6 | metal2 | 0.8 x 0.8 |
| bot | plain | 21.405, 1.08 | metal1 | - |

## Area above the aim

The drawn cell covers 3,257 um2, above the 3,000 um2 that the floorplan aimed at. The six active bodies alone take 1,971 um2, because a 2.85 um width needs 115 um of length for the same value, and the two full-size dummies and the heads bring the row to 3,183 um2. Dummies 1.41 um wide would save about 350 um2, but the row would then no longer be one generator array of equal segments, so full-size dummies were kept.

Figure from `signoff run signoff/load.toml` (load.area_um2).

## Off-grid via at a pad

The first draw had one Magic DRC error (`Via1 width < 0.26`) at the `top` pad. The pad sat midway between the generator's head edges, at y = 1.0825 um, and the via's edge fell off the 5 nm grid. The pads now sit on round coordinates.

## Extraction refused the schematic length

`signoff extract signoff/load.toml load` stopped with `cannot work out the size {115.27*rtc}`, because the schematic used `rtc` without defining it. `spice/load.spice` now sets `.param rtc=1`, as the other drawn blocks do. Every bench defines `rtc` again for its own temperature.

## Temperature in the block bench

The testbench prints the load at 0 C and 70 C from one deck. A `reset` reloads the netlist, so it restores the header's `.temp` and drops any `alter`. In a trial deck, `set temp` before `reset` left the analysis at 27 C. The deck therefore runs `alterparam tempc`, then `reset`, then `set temp`, and alters the input current again before each operating point.
