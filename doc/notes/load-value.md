# Load resistor off by 8%

The first channel gave 0.62 V at 1.14 uA, a load of 542 kohm instead of 500 kohm. The body length had been worked out from 2 kohm per square on the effective width, which leaves out the head resistance and the voltage term of the kit's model at these small voltages.

The segments were shortened from 12.25 to 11.3 um, and `pulse` reads 501 kohm at tt.

Figures are from the schematic, an operating point of the whole channel at tt and the `pulse` bench at tt.
