# Bias held off by its own cascode gate

With the supply ramped from 0 V, the beta multiplier started but the channel drew 2 uA instead of 6 uA. The PMOS cascode gate `pc` was made by a diode fed from NMOS units on `nb`, while `nb` came from PMOS units cascoded by `pc`. With `pc` at vdd and `nb` at ground both stayed there, which is a second stable state.

The `pc` diode is now fed by a copy of the core's NMOS diode on `nm`, so `pc` comes up with the core and no longer waits for `nb`. The `power` and `startup` benches ramp the supply from zero with every node at 0 V and would show the fault again.

Figures are from the schematic, `power` bench at tt.
