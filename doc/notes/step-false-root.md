# Step bench stuck on a false root

At tt the step deck of code 7 found a false root of the poly resistor model at its first start (gmin stepping), with `out` at 2.96 V. The 120 us transient then ran from that point until the 600 s limit of `lumen/sim.py`, and only the next start solved the code, in 11 s. Every run of the step bench at tt lost about 10 minutes this way, in CI too.

The deck now solves the operating point first and checks it as the record check does (`out` inside the rails, `sense` at 2/9 of `out`). On a false root it prints an error and stops before the transient, so `lumen.bench` goes on to the next start at once. The transient still solves its own operating point from the same start, and the record is still checked afterwards. The bench at tt took 3 min 18 s after the change against about 13 min before, with the same figures (worst overshoot 4.04e-05 % at code 0).

The comparison in the deck uses ngspice's `gt`, `lt` and `or`, because `>` in a `let` line of a control block is taken as output redirection into a file.
