# Operating points of the whole channel with the DAC

Every operating point of the whole channel with the DAC in it takes gmin stepping, also inside a dc sweep that continues from the point before, and costs about 8 s, against about 2 s without the DAC. The first current bench took 137 points, one `op` each, and ran past ngspice's 600 s limit. Its first servo had its sign backwards and no bound, so the search landed on states with `in` at -4.7 V or +4 V, and each sweep that started afresh now and then found a false root of the poly resistor model (at code 32, `in` at 1.57 V and `out` at 2.95 V).

The `alc` bench now takes one sweep of `Valc_select`, which sets code 0, each bit alone and full code in nine points that continue from one another, under a servo bounded to -11.5 to 18.5 uA with 3 mA/V of gain, and builds every other code from the bit currents. Full code checks the superposition (0.045 nA at tt). Every code is swept on the DAC alone in the `alc_dnl` bench, which agrees with the bit currents to 1e-7 nA. The `alc_window` bench gives each operating point a guess at the residual that the code leaves, after a guess at the bare 0.1 uA landed on `out` at -0.94 V at every start.
