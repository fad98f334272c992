# Pad sweep below the solver tolerance

The trim bench once stepped off the predicted code because the first point of the reset-code sweep read 6 nA high, 0.5% of the pad current. One sweep step changes the pad current by about 0.1 nA, while the default relative tolerance of 1e-3 allows about 1 nA.

Every deck that the trim and linearity benches write now sets `reltol=1e-6`, `abstol=1e-15` and `vntol=1e-9`, and the sweep is smooth to the last digit.

Figures are from the schematic, the `trim` bench at tt.
