# Bias row against a window that moves with the corner

The bias row judges the current of one pb unit at the end of a supply ramp from 0 V (`benches/block_bias.sp`), so that a wrong XRb, a broken common centroid or a start-up that does not fire fails it. The first row held the unit current under a fixed 0.19 uA and failed at ff_hot with 0.232 uA, although the channel works there.

The pedestal is about 0.9 of a unit (0.1395 uA against 0.1545 uA at tt, 0.0972 against 0.1116 at ss_cold, 0.2239 against 0.2320 at ff_hot), so the 0.05 to 0.25 uA pedestal window of `signoff/fvf.toml` keeps the unit between 0.06 and 0.25 uA at every corner. The 12 uA supply limit applies at 1.8 V and 27 C only. There the channel drew 10.13 uA with the unit at 0.1545 uA, 11.73 uA with XRb at 50 um and 8.99 uA with XRb at 70 um, about 51 uA for each uA of unit current, so the unit must stay under 0.19 uA. At ff_hot the channel draws 14.2 uA, which no row limits.

The deck now prints `unit_margin_ua`, the distance of the unit current from the nearer edge of its window, with a ceiling of 0.19 uA at 1.8 V and 27 C and 0.25 uA elsewhere, and the row asks for at least 0. With XMS1 taken out of the schematic the unit carried 7e-7 uA after the supply ramp, and the row failed.

| Corner | Unit (uA) | Margin (uA) | vfr - vf (mV) |
|---|---|---|---|
| tt | 0.1541 | 0.0359 | 111.4 |
| ss_cold | 0.1116 | 0.0516 | 99.5 |
| ff_hot | 0.2320 | 0.0180 | 129.3 |

The table is from the extracted block in `signoff run signoff/bias.toml`, and the schematic gives the same figures within 0.1%. The pedestals are from `block_fvf` on the schematic. The supply currents are from the `power` bench on the schematic channel at tt and ff_hot, with XRb's length edited in a copy of the run's netlist for the two extra points.
