# Sink at the edge of triode

In the first channel the pedestal was 0.05 uA instead of 0.15 uA. The fold gate put `d` at 0.26 V while the 0.3 uA sink units need about 0.3 V, so the sink ran at the edge of triode and carried less than its mirror ratio.

The fold device was widened (8/1, weak inversion) and the `nc` diode lengthened to 80 um, which puts `d` near 0.45 V at tt and 0.4 V at ss_cold. The `window` bench prints `sink_margin_v` at every corner.

Figures are from the schematic, operating points of the whole channel at 1 uA, tt and ss_cold.
