# Slow tail and ringing from the sense node

The step response showed a 1% dip after its first peak followed by a creep lasting about 15 us. The divider's 667 kohm drove about 3.7 pF of M3 and M4 gate, so `sense` lagged `out` and the compensation current settled late. A speed-up capacitor across the top resistor removed the tail but coupled `out` to `in` through the gates' channel capacitance, and the step then rang at 1.4 to 5% depending on the follower's speed.

M3 now uses 0.42 um segments at the same W/L, a quarter of the gate area, and the speed-up capacitor is gone. The ringing at tt is 0.8% and the `step` bench checks every code at three corners.

Figures are from the schematic, `step` bench at tt.
