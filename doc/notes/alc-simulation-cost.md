# Simulation cost of the macro with the DAC drawn in

With the DAC drawn into `rx`, every channel bench simulates a flat extraction of 1,136 MOSFETs and 2,913 capacitors, against about 550 MOSFETs before. The benches slowed far more than the device count. `make channel` took 723 s in `.ci/run` on commit 04722cb, against 130 s on commit f9b27cc, and the trim's mismatch samples in the receiver's configuration finished at about 1.9 a minute on 8 cores, against 20 a minute before. At that rate the 120 samples alone take an hour, and the run was stopped there, so that commit has no completed CI run.

One pad sweep of the trim (13 points, code 8, tt, the deck of that run) shows where the time goes. ngspice took 156 Newton iterations and 14.2 s of device load time on the whole netlist. Without the DAC's elements it took the same 156 iterations and 1.5 s, and without any capacitor of the top cell 9.1 s. The DAC alone, extracted, disabled and swept with the same options, loads in 1.8 ms an iteration, so its devices cost about 25 times more an iteration inside the macro than on their own. The reason is not known yet. Looser tolerances (abstol 1e-12, vntol 1e-6) and a shunt on every node (`rshunt`) changed neither the iteration count nor the load time.

The same pad sweep with `.options klu` took 3.7 s in all, parse included, with the same currents to 6e-16 A, so most of the load time belongs to the default sparse solver's handling of the macro's matrix rather than to the devices. KLU cannot simply replace it. In a trim at tt with KLU tried first and the default solver after it, KLU's sweeps of codes 0, 8 and 15 landed on the false root of the poly model with `out` at -0.95 V that the state check refuses, the default solver then repeated them, and the trim took about half its former time, not a tenth. KLU also breaks `.noise`. Neither change is kept.

`lumen/sim.py` now leaves out every MOSFET whose four terminals lie on one net (256 in the macro, the arrays' dummies), which ngspice would evaluate for nothing. The pad sweep then took 15.1 s instead of 17.6 s standalone, with the same currents to 6e-16 A. That is far from enough.

Until the cause is found and the cost is cut by about ten times, the receiver's configuration cannot finish within the CI's budget.
