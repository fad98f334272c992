# Simulation cost of the macro with the DAC drawn in

With the DAC drawn into `rx`, every channel bench simulates a flat extraction of 1,136 MOSFETs and 2,913 capacitors, against about 550 MOSFETs before. The benches slowed far more than the device count. `make channel` took 723 s in `.ci/run` on commit 04722cb, against 130 s on commit f9b27cc, and the trim's mismatch samples in the receiver's configuration finished at about 1.9 a minute on 8 cores, against 20 a minute before. The receiver's configuration then took 6,134 s, and the CI did not finish within its two hours.

## Causes

Three causes were found, each by running one deck of the trim bench (a pad sweep of 13 points) by hand with `rusage all`.

**The kit's MOSFET subcircuits.** Each kit MOSFET is a subcircuit that holds all its binned model cards, and one card parameter, `swx_nrds`, depends on the instance's width. ngspice copies every card for every instance and then looks the copies up again, so its parse grows with the square of the device count: 250, 500 and 1,000 copies of one pfet took 2.1, 7.0 and 27.6 s. One pad sweep of the macro spent 15 s of its 31 s in "subckt and param expansion", 29 s of 44 s with mismatch on.

Fix: `lumen/kitfets.py` writes every kit MOSFET inside a subcircuit as an M line on a family of cards, one family for each device type and `swx_nrds` value, with only the bins that its instances use. The instance line keeps the kit's own threshold expression with the sizes put in, mismatch draw included. The parse fell to 0.2 to 0.3 s. On the pad sweep at tt the pad currents agree with the kit's subcircuits to 1e-14 A at every point, and the trim at tt on the extracted macro gave the same code and figures to six digits. Only the order of the mismatch draws changes, so a mismatch sample is another sample of the same distribution.

**HSPICE compatibility mode.** signoff's start-up file sets `ngbehavior=hsa`, and in that mode ngspice solves every point of a dc sweep as a fresh operating point from the nodesets. The channel needs a full set of nodesets to reach its operating point without gmin stepping, and ngspice holds nodesets at about 70 ms an iteration on the macro's 5,089 equations (the kit's MOSFETs carry three inner body nodes each). The same pad sweep took 13.6 s in that mode and 4.7 s without it, 156 and 265 iterations. With fewer nodesets the fresh solves fall back to gmin stepping at every point (84 nodesets: 11,429 iterations). The receiver's configuration therefore adds `unset ngbehavior` to the start-up file (`[spice] init`). The pulse bench at tt gave the same figures to every printed digit in both modes, and the trim at ss_cold the same code and figures to four digits.

**The first points of a sweep.** Outside that mode a sweep continues each point from the last, yet the channel's plain Newton solve fails at every point that takes a state vector that no point has written yet: with ngspice's default maxord of 2 the second and third points, each of which then costs about a hundred iterations of a fresh operating point. With `maxord=1`, which bears only on a transient's integration, only the second point fails (the count follows maxord: 121, 227 and 439 iterations for a 5-point sweep at maxord 1, 2 and 6). The cause inside ngspice was not found. Sweep decks without a transient set `maxord=1` (`lumen.sim.DC_ORDER`), which took the pad sweep from 265 to 155 iterations with the same currents.

Also, a new Simulator starts its first sweep from the last valid state of its process rather than from the harness's thirteen nodesets: the judging of a trimmed part at the corner and the drift runs then start near their solution. At tt, whose supply and temperature are the tester's, the judging takes the tester's own sweeps instead of running them again (`lumen.bench.corner_backend`).

**Transient steps.** The step, pulse, register and DAC-settling benches ran with the longest time step at their print step, 20 to 50 ns, which put 2,600 to 11,000 points on records that are flat for most of their length. The step bench now caps the step at 100 ns, the DAC-settling bench at 100 ns and the register bench at 200 ns (its logic edges are breakpoints), and ngspice's truncation-error control still shortens the step at every edge. A uniform cap of 100 ns read the undershoot of the pulse's falling edge at ss_cold 7% low (0.908% against 0.976%), because the trough fell between points, so the pulse bench keeps 50 ns for 20 us after each edge, through a grid of breakpoints from two pulse sources that drive only a resistor each, and takes up to 200 ns elsewhere. The figures before and after, from the same decks: pulse at ss_cold, undershoot 0.976% and 0.978%, rise settling 11.073 and 11.079 us, fall settling 15.140 and 15.144 us, floor margin 22.98 and 22.96 mV, in 21.4 s and 9.3 s; pulse at tt 498.09 kohm both, rise settling 8.640 and 8.611 us; step at ss_cold, worst overshoot 0.000576% and 0.000574%; DAC settling at ff_hot 29.788 us both; the register bench at tt, the same codes and pad currents.

**A failing mismatch sample.** Outside the compatibility mode, an overflow of the poly body's expression can end in another operator than the power (`Error: 0, -inf out of range for -`), which `lumen.sim` refused as an ngspice failure, so two trim samples at ss_cold failed in CI. Such a message is now let through like the power's when ngspice names a poly body (`brbody`) on the next line, and the state check still judges every point.

**A part that no start reached at ss_cold.** In the next CI run one trim sample at ss_cold (sample 34 of the mismatch draws after the kit MOSFETs were rewritten) still failed: its sweeps at the corner's 1.62 V and 0 C, started from its state at the tester's 1.8 V and 27 C, landed on the poly model's false root with `out` at -0.97 V at every point, by plain Newton, gmin stepping and the supply ramp alike. `lumen.sim.checked_sweep` now tries, after plain continuation, a walk of the first point from the start state's supply and temperature to the deck's in four steps, each solved from the state before. That sample then trimmed to code 7 and judged 0.313% at the corner, in 34 s.

## What did not help

Looser tolerances (abstol 1e-12, vntol 1e-6), a shunt on every node (`rshunt`), device bypass, tighter pivoting and more iterations a point (`itl2` up to 1,000) changed neither the failing points nor the load time. `.options klu` fails at the same points as the default solver and breaks `.noise`. `lumen/sim.py` leaves out every MOSFET whose four terminals lie on one net (512 in the macro, the arrays' dummies).

## Measured

| Run | Before | After |
|---|---|---|
| pad sweep at tt, one deck (hand run, no compatibility mode) | 30.8 s, 1,976 iterations | 3.8 s, 155 iterations |
| pad sweep at tt with mismatch, sample 5 (hand run, no compatibility mode) | 43.9 s | 14.3 s (kit MOSFETs rewritten only) |
| `make channel` in `.ci/run` | 723 s (commit 04722cb) | 305 s (commit 0888e3a) |
| `.ci/run`, CPU time | run stopped past two hours (commit 04722cb) | 331 min (commit 0888e3a, before the transient steps, the tester's sweeps reused at tt and the poly overflow let through); 211.8 min (commit a690e31, with `make crossings` at low priority beside it); 229.6 min (commit dda1691, with `make record` beside it) |

## Where it stands

The CI run on commit dda1691 took 44 minutes and 229.6 minutes of CPU time, against a budget of 30 minutes on 8 cores and 180 minutes, so the cost is not yet within budget. In its receiver configuration the trim's 123 runs took about 74 minutes of the run's time, the pulse bench's 83 runs 25, the step bench 18 and the model bench 14. A trim sample costs 28 to 45 s: its first sweep, without a start state, and its first sweep at the corner's supply and temperature each take 8 to 16 s of gmin stepping and fresh operating points, and every other sweep 3 to 4 s, of which about 2.5 s is ngspice's start (the kit's model files, the setup of 5,089 equations and the nodesets) rather than iterations. The failing second point of every dc sweep (above) costs about a hundred iterations each time. Those are the next places to cut.

In that run the follower block's loop deck at tt reached the poly model's false root in HSPICE compatibility mode with the kit MOSFETs written as plain devices, though not outside that mode nor with the kit's subcircuits, so the block configurations also leave that mode (`signoff/include/corners.toml`); each of them then ended in SIGNOFF PASS when run alone.
