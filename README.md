# Athwart-Lumen

Athwart-Lumen is a photodiode receiver hard macro for the optical pulse channel of a wearable health chip on SKY130. It turns 0.1 to 1.2 uA of photodiode current into a voltage for an ADC with a 500 kohm transimpedance, from a 1.62 to 1.98 V supply and 0 to 70 C. Its transimpedance element is a PMOS current mirror whose output conductance is nulled by error-current transistors M3 and M4. They sense 2/9 of the output and inject a current into the mirror input, and M3 is a 4-bit array that a production trim sets once per part through a small serial trim register. A 7-bit current DAC at the input, which the chip's controller sets through the same register between pulses, cancels up to 4 uA of ambient light, so the mirror carries only the pulse and a small residual.

```
 photodiode -> in --- fvf --g--> mirror M1:M2 --> out_i --+--> follower --> out (ADC, 5 pF)
 (20 pF)       ^ ^                                        +--> load 500 kohm (off in test mode)
               | |                                        +<-> trim_pad <-> pad
               | +--- trim_array M3, M4 <-- out * 2/9 <---------------------- out
               +----- alc, ambient-light DAC, 7 bits, 4.3 to 5.8 uA full scale
 bias --> pb, pc, nb, nc, vf, vfr to the blocks    t[3:0], test, alc_en, a[6:0] from the register
```

## Results

The table holds the rows of the specification (`signoff/receiver.limits.toml`) from `.ci/run` on a clean clone of commit dda1691 with an empty HOME, on 2026-12-26, at tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high passives) and ff_hot (1.98 V, 70 C, low passives). The Source column says what made each figure, and "transistors, macro extracted" is the whole channel in ngspice on one flat extraction of the drawn macro, the ambient-light DAC included and disabled. The yield rows used 40 fixed-seed mismatch samples at each of their corners. In that run the receiver's configuration ended in SIGNOFF OPEN, with one open item of the project's own, the DAC's noise share at full code (`signoff/pending`), and every other configuration in SIGNOFF PASS except the follower block's, whose loop deck reached a false root of the poly model at tt; the commit after it runs the block benches outside ngspice's HSPICE compatibility mode, and every block configuration then ended in SIGNOFF PASS when run alone. The run took 44 minutes on 8 cores and 229.6 minutes of CPU time, over its budget of 30 minutes and 180 minutes (`doc/notes/alc-simulation-cost.md`). Only a run whose last line is SIGNOFF PASS is signed off. The project's own rows, the DAC's among them, are in the full table of `doc/datasheet.md`.

<!-- results table: written by python3 -m lumen.results -->
| Row | Limit | Worst | Unit | Where | Source | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| Settled pulse transimpedance, 0.1 to 1.2 uA, typical | at least 450, at most 550 | 498.09 | kohm | tt | transistors, macro extracted | 498.09 | 498.09 | met |
| Settled pulse transimpedance, 0.1 to 1.2 uA | at least 375, at most 625 | 381.19 | kohm | ff_hot | transistors, macro extracted | 381.19 | 614.63 | met |
| Deviation from the best-fit line, 0.1 to 1.2 uA, after trim (% of full scale) | at most 0.3 | 0.17894 | % | ss_cold | transistors, macro extracted | 0.10979 | 0.17894 | met |
| Output current change, pad forced 0.1 to 0.7 V, 1 uA, after trim | at most 0.5 | 0.32966 | % | ss_cold | transistors, macro extracted | 0.15369 | 0.32966 | met |
| Output conductance at the trimmed code (positive output resistance) | at least 0 | 2.2466 | nS | ff_hot | transistors, macro extracted | 2.2466 | 4.8807 | met |
| Output current change at the reset code, printed only | no limit | 0.1723 | % | tt | transistors, macro extracted | 0.098336 | 0.28661 | measured (stretch) |
| Output conductance at the reset code, printed only | no limit | 2.204 | nS | tt | transistors, macro extracted | 1.0539 | 4.0357 | measured (stretch) |
| Share of 40 mismatch samples that meet the flat row after the trim procedure | at least 0.95 | 1 |  | tt, mean of 40 samples | transistors, macro extracted | 1 | 1 | met |
| Output resistance of at least 1 Gohm after trim | at least 0, at most 1 | 3.4257 | nS | tt | transistors, macro extracted | 3.4257 | 3.4257 | missed (stretch) |
| Input-referred noise, 1 Hz to 10 kHz, 1 uA, photodiode shot noise excluded | at most 200 | 191.2 | pA | ff_hot | transistors, macro extracted | 151.94 | 191.2 | met |
| Input-referred noise goal | at most 150 | 191.2 | pA | ff_hot | transistors, macro extracted | 151.94 | 191.2 | missed (stretch) |
| -3 dB bandwidth at 1 uA with 20 pF | at least 100 | 112.44 | kHz | ff_hot | transistors, macro extracted | 112.44 | 128.27 | met |
| Overshoot of a 20% input step with 20 pF, worst code | at most 5 | 0.00057446 | % | ss_cold | transistors, macro extracted | 0.00012354 | 0.00057446 | met |
| Swing back past the final value after the first peak, worst code | at most 1 | 0.00015657 | % | tt | transistors, macro extracted | 0 | 0.00015657 | met |
| Follower phase margin with its 5 pF load | at least 55 | 68.137 | deg | ff_hot | transistors, macro extracted | 68.137 | 82.732 | met |
| Input-stage loop phase margin with 20 pF, 0.1 and 1.2 uA | at least 55 | 72.936 | deg | ss_cold | transistors, macro extracted | 72.936 | 81.701 | met |
| Bias current after a supply ramp from zero, as a share of its running value | at least 95 | 98.323 | % | ss_cold | transistors, macro extracted | 98.323 | 99.291 | met |
| Supply rejection at 1 kHz, 1 uA, with 20 pF | at least 40 | 48.444 | dB | ss_cold | transistors, macro extracted | 48.444 | 49.175 | met |
| Supply current at 1 uA of input | at most 12 | 10.22 | uA | tt | transistors, macro extracted | 10.22 | 10.22 | met |
| Model against transistors on the post-trim current change (percentage points) | at most 0.1 | 0.0044489 | pp | ss_cold | model and transistors | 0.0014632 | 0.0044489 | met |
| Self-checking bench mismatches | at most 0 | 0 |  | tt | RTL in Icarus | 0 | 0 | met |
| Unknown output bits after reset | at most 0 | 0 |  | tt | RTL in Icarus | 0 | 0 | met |
| Routing and DRC violations of the trim register | at most 0 | 0 |  | tt | routed register | 0 | 0 | met |
| Setup slack, slow corner, 5% derate | at least 0 | 41.575 | ns | tt | routed register | 41.575 | 41.575 | met |
| Hold slack, slow corner, 5% derate | at least 0 | 1.7052 | ns | tt | routed register | 1.7052 | 1.7052 | met |
| Setup slack, fast corner, 5% derate | at least 0 | 43.882 | ns | tt | routed register | 43.882 | 43.882 | met |
| Hold slack, fast corner, 5% derate | at least 0 | 0.4107 | ns | tt | routed register | 0.4107 | 0.4107 | met |
<!-- end of results table -->

## Using it

You need ngspice with its Icarus shim (`ivlng`), Icarus Verilog, Magic, netgen, the sky130A kit under `$PDK_ROOT`, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Python 3.11 and `signoff`, the sign-off command that this project needs. Only a run whose last line is `SIGNOFF PASS` is signed off. The targets make the Python environment `build/venv` from `requirements.txt` and draw the layouts that they read, so both commands work on a fresh clone.

```
make test        # unit tests in build/venv
make channel     # the main job: pulse transimpedance and the trim of one part at tt
```

| Target | What it does |
|---|---|
| `make layout` | Draws the eight blocks and the top cell `rx`, with its LEF, into `build/layout` |
| `make bench BENCH=step CORNER=ss_cold` | Runs one bench at one corner |
| `make logic` | Trim register testbench and reset test in Icarus Verilog |
| `make flow` | Trim register through the OpenROAD flow, with DRC and slack at both corners |
| `make chip` | The macro beside its register through the stock flow at two positions, the integration run |
| `make signoff` | `signoff run signoff/receiver.toml`, every check of the channel |
| `make crossings` | Shortest benches at the six crossings of the ranges, into `doc/crossings.md` |
| `make record` | Model bench at three corners and the long pulse record, into `doc/pulse_record.md` |
| `make plots` | Datasheet plots at tt into `doc/plot_*.png`, with their runs in `doc/plots.md` |
| `make pictures` | Layout pictures into `doc/layout_*.png`, the chip of the integration run included |
| `make clean` | Removes `build` and `spec` |

## Where things are

| Path | Contents |
|---|---|
| `spice/` | Schematics, one block a file, with the top level in `spice/rx.spice` |
| `layout/` | Magic scripts of the blocks and the top cell |
| `rtl/` | The trim register `trim_reg.sv`, which also holds the DAC's code and enable |
| `benches/` | ngspice decks and the register's testbenches |
| `flow/` | OpenROAD flow of the trim register, and in `flow/chip/` the integration run of the macro beside it |
| `lumen/` | Trim procedure, the host's ambient-light rule (`ambient.py`), model, bench harness and figure computations |
| `signoff/` | Sign-off configurations, the specification and `pending` |
| `tests/` | Unit tests, their recorded cases and the planted faults |
| `doc/datasheet.md` | User guide: blocks, pins, trim register, full results table, trim, model, layout, area and curves |
| `doc/verification.md` | Configurations, benches, the register's logic and flow, margins, planted faults and CI |
| `doc/design_review.rst` | Review findings and the run that covers each |
| `doc/crossings.md`, `doc/pulse_record.md`, `doc/plots.md` | Results of `make crossings`, `make record` and `make plots` |
| `doc/notes/` | A short note for each design failure met so far, with its cause and fix |
| `doc/attempts/` | Three recorded attempts at each row still missed, with its analysis |
