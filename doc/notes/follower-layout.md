# Follower layout

The follower is drawn by `layout/follower.tcl` in a cell of 101.6 by 99.6 um (10,119 um2, a little over the 10,000 um2 that the floorplan allows it). The current units stand in one vdd well on the right, fifteen rows of series pairs with the tail units at the top, the fold units in alternating pc1 and pc2 rows below them, and the units of vcn, vbn and zg at the bottom. The input pair fills the top left, ten 20/4 fingers in one row on one diffusion (D A A B B B B A A D, with A on inp), in its own well on `tail`. The folded branches lie under the pair, with the bottom mirror on one diffusion and the cascodes N3 and N4 side by side under its middle. The Miller capacitor fills the bottom left, and the six pb gate capacitors sit under it. The output stage, the nulling resistor and the bias replicas fill the space under the units. A corridor of metal2 tracks between the capacitor and the units carries the unit outputs and the bias lines.

| Port | Pad centre (um) | Edge |
|---|---|---|
| inp | 0.6, 98.0 | left |
| inn | 0.6, 76.79 | left |
| out | 101.3, 21.0 | right |
| pb | 100.78, 99.4 | top |
| vdd | 80.0, 99.4 | top, on the units' ring |
| vss | 75.0, 0.6 | bottom, on the vss rail |

Every pad is 0.6 by 0.6 um on metal2 with no other metal2 within 0.3 um. The inner nets `tail`, `o1`, `o1p` and `z` carry plain labels. The capacitor's metal3 and metal4, with its two tabs and the top-plate bridge, lie inside x 1.0 to 53.3 um and y 1.6 to 51.7 um, so wires of the level above must stay 1 um outside that box.

## Capacitor in four units

The kit's MIM generator stops at 30 um a side, so the 46 by 46 um capacitor is four 23 by 23 um units, and the schematic now shows four instances. The first LVS run found three capacitors where one was expected, because a unit drawn alone does not join its top plate to its neighbour's. The top plates of each column are now joined on metal4 across the gap between the rows, and the two columns by a metal4 bridge over the top edge. The right column is mirrored, so the bottom-plate contact strips of both columns meet in the middle, where one metal4 strip joins them. The bottom plate (metal3, on `out`) leaves through a metal3 tab on the right edge, and the top plate (`z`) through a metal3 island 1.34 um clear of the capacitor.

## pb under the capacitor

The first extraction showed 8.5 fF from `out` to `pb`. The gate capacitors' pb bus ran on metal2 under the bottom plate. In the channel `pb` feeds every current unit, the FVF's cancel source among them, so charge that an output step couples into `pb` moves the input current. The bus is now on metal1, and a metal2 sheet on vdd covers the gate capacitors and the bus, with pb brought in under the sheet from the corridor. The coupling fell to 2.9 fF, against more than 10 pF of gate on `pb` in this block alone.

## Offset bench on false roots

The block bench first took the offset from a DC sweep of the load current. At tt the sweep landed on a false root of the poly resistor model and stopped the deck, and at ss_cold ngspice reported an overflow on the way. The bench now solves two operating points, with the currents for 0.085 and 0.86 V taken from a straight line through the two loop points, and checks each one. The input lands within 0.05 mV of either target.

## Wiring faults found by LVS

The gate capacitors' well had no connection to vdd and was joined on metal1 to the units' ring. Where P4's pc2 line entered the corridor at the height of a pc1 unit's output stub, pc1 and pc2 were shorted, and the pc2 line now enters 0.5 um lower.

## Results

| Corner | Margin, schematic (deg) | Margin, extracted (deg) | Crossover, schematic (kHz) | Crossover, extracted (kHz) | out - inp at 0.085 V, extracted (mV) | out - inp at 0.86 V, extracted (mV) |
|---|---|---|---|---|---|---|
| tt | 75.7 | 75.3 | 320 | 305 | -0.056 | -0.061 |
| ss_cold | 83.7 | 82.2 | 247 | 236 | -0.037 | -0.040 |
| ff_hot | 67.0 | 67.8 | 426 | 406 | -0.151 | -0.114 |

The worse margin is at 1.2 uA at every corner. The extracted crossover is about 5% lower, because the wiring adds 190 fF beside the 4.2 pF Miller capacitor. The offset is at most 0.15 mV, well inside the 0.5 mV of the window row. At 0.1 uA the load alone puts `inp` at 0.042 to 0.057 V, below the 85 mV floor of the window, because the bench leaves out the mirror's pedestal. The margins there are 85.8 to 88.8 degrees.

Figures are from the extracted block in `signoff run signoff/follower.toml` and from the schematic, which carries no wire loads any more, in `signoff sim signoff/follower.toml block_follower --schematic`, both at tt, ss_cold and ff_hot. The couplings are from `signoff extract signoff/follower.toml follower`.
