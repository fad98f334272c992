# Input-stage loop margin and the break point

With only the mirror gates at `g` the FVF loop crossed over near 280 kHz at 1.2 uA with 34 degrees of margin, past the `in` pole near 300 kHz. Adding 6.5 pF at `g` brought the crossover to 140 kHz and the margin to 53 to 63 degrees, still short of the 65 degrees that the step needs. An 80 kohm resistor in series with that capacitor now puts a zero near the `in` pole.

The first clean sign-off run then showed 10.8% overshoot on rising steps at ss_cold, where the bias current, and with it gm of M1b and the `in` pole, is 30% low. The capacitor at `g` grew to 8.1 pF. The margin is now 70 to 78 degrees at 0.1 and 1.2 uA over corners, the ss_cold overshoot 3.6%, and the bandwidth 136 to 158 kHz.

The first loop bench opened the loop at M1's drain. That break leaves a second path closed (`g` to M2, the output, the divider, M3 and M4 back into `in`), which turns the return ratio at that point negative and meaningless. The bench now opens the `g` line between the FVF and the mirror, which cuts both paths, and uses double injection there.

Figures are from the schematic: `fvf_loop`, `step` and `ac` at tt, ss_cold and ff_hot, and the overshoot from the `.ci/run` sign-off run on a clean clone.
