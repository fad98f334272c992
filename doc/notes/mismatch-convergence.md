# Operating point lost under mismatch

With mismatch on, 39 of 40 trim samples at tt stopped with a floating-point overflow in a power term. The operating point started from the all-zero guess, met a singular matrix at `sense`, and the poly resistor's voltage-coefficient expression ran away during gmin stepping.

The same runaway stopped the window bench and the linearity sweep at ss_cold without mismatch. It only appears under the ngspice settings that signoff uses (HSPICE compatibility, no model check), so a deck replayed by hand converged and hid it. Every simulation now sets `noopiter`, which starts the operating point with stepping instead of a plain Newton iteration, and the channel harness gives `.nodeset` hints for the main nodes. A global `rshunt` also cured it but changes the circuit, so it was not used.
