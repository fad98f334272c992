# DAC reference loop that oscillated

The first transient of a code change on the DAC showed its output swinging by its whole full scale, and even below zero, with the reference line `pr` moving by 150 mV at about 100 kHz. The Vgs-over-R loop (M1, M2 and the resistor) has its high-impedance node at M1's drain `y`, with only M2's gate on it, and a second pole at `x`, where M1's 80/8 gate adds 2.7 pF. Its crossover near 14 MHz lay far above the pole at `x`, near 2.4 MHz, so the loop rang and held.

A 16/16 nMOS gate of 2 pF from `y` to `vss` now sets the dominant pole, and the same code change settles in about 10 us with `pr` moving by 40 mV. Figures are from a transient of the DAC alone on the bias block at tt, code 56 to 72.
