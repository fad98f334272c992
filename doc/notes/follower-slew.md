# Follower slew on the 20% step

The follower's folded branches carried 0.15 uA into a 2.6 pF Miller capacitor, a falling slew of 0.06 V/us, while the 0.1 V step at the output moves at about 0.1 V/us. Making the follower slower to gain phase margin made the channel's overshoot grow from 0.8% to 6.7%, which is how the slew limit showed.

Each folded branch now has three units (0.45 uA), and the NMOS cascodes and the bottom mirror were scaled with them. With the faster branches the follower had only 51.7 degrees at ff_hot, so the Miller capacitor grew to 3.5 pF. The follower has 65 degrees or more at tt and ff_hot and the step overshoot at tt is 1.1%.

Figures are from the schematic, `step` and `follower` benches at tt and ff_hot.
