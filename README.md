# Athwart-Lumen

Athwart-Lumen is a photodiode receiver hard macro for the optical pulse channel of a wearable health chip on SKY130. It turns 0.1 to 1.2 uA of photodiode current into a voltage for an ADC with a 500 kohm transimpedance, from a 1.62 to 1.98 V supply and 0 to 70 C. Its transimpedance element is a PMOS current mirror whose output conductance is nulled by error-current transistors M3 and M4. They sense 2/9 of the output and inject a current into the mirror input, and M3 is a 4-bit array that a production trim sets once per part.

```
 photodiode -> in --- fvf --g--> mirror M1:M2 --> out_i --+--> follower --> out (ADC, 5 pF)
 (20 pF)       ^                                          +--> load 500 kohm (off in test mode)
               |                                          +<-> trim_pad <-> pad
               +--- trim_array M3, M4 <-- out * 2/9 <------------------------ out
 bias --> pb, pc, nb, nc, vf, vfr to the blocks           t[3:0], test from the trim register
```

The circuit is hand-written SPICE on the kit's devices, one block a file in `spice/`, with the top level `rx` in `spice/rx.spice`. Every block and the top cell are drawn (`layout/BLOCK.tcl`).

| Block | Ports | Contents | Layout |
|---|---|---|---|
| `bias` | vdd vss pb pc nb nc vf vfr | Weak-inversion beta multiplier (0.15 uA, PTAT) with start-up, PMOS cascode gate `pc`, NMOS reference `nb`, fold gate `nc`, follower gates `vf` and `vfr` from one resistor string | drawn |
| `fvf` | vdd vss in g vr pb pc nb nc vf vfr | Follower M1b (1.5 uA, well on `in`), fold device, sink, 0.6 uA fold source, cascoded cancel source, replica follower making `vr` (well on `vr`), 13.5 pF with a 75 kohm zero at `g` | drawn |
| `mirror` | vdd in g out_i | M1 and M2 as lvt 10/20 halves placed ABBA, with dummies | drawn |
| `trim_array` | vdd vss in vr out t0 t1 t2 t3 | Divider with `sense` at 2/9 of `out` (3 Mohm), M3 as 28 segments of 0.42/2.975 um with shorting switches and drivers, fixed M4 of 21 segments of 0.42/10 um | drawn |
| `load` | top vss en | 500 kohm res_xhigh_po in six 2.85/115.27 um segments, with a switch to ground | drawn |
| `follower` | vdd vss inp inn out pb | Two-stage Miller OTA with a PMOS-input folded-cascode first stage and a class-AB output stage | drawn |
| `trim_pad` | vdd vss out_i pad test load_en | Transmission gate from `out_i` to `pad`, `load_en` = not `test` | drawn |
| `rx` | vdd vss in out pad t0 t1 t2 t3 test | The channel | drawn, the top cell |

The bias block has two lines more than the first plan: `pc` for the PMOS cascodes and `vfr` for the replica follower's gate, 0.1 V above `vf`.

## Layout

Each block is drawn by a Magic script (`layout/BLOCK.tcl`) from the kit's device generators, and `layout/rx.tcl` places the seven blocks in the top cell `rx` and joins them with straight wires placed by coordinates, vertical on metal3 and horizontal on metal4, inside a vss and a vdd ring on metal2. It reads each block's outline and labels from its GDS (`layout/pins.py`), so a wire lands wherever the block's label lies. `make layout` writes the GDS of every block, and the GDS and the LEF of `rx` (written by Magic), into `build/layout/`.

Each block has its own configuration of kind analog (`signoff/BLOCK.toml`), which requires zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match against its SPICE subcircuit, and one row measured by a testbench that holds the block alone with its neighbours' loads. `signoff/rx.toml` does the same for the whole macro, checks its LEF, and holds the pulse transimpedance at tt on the flat extraction of `rx`. `signoff/receiver.toml` gives `rx` its layout, so every channel bench simulates one flat extraction of the whole macro (capacitance only), and each block's own extraction serves the model's block benches.

| Cell | Area (um2) | Row of its own configuration | Layout |
|---|---|---|---|
| `bias` | 6125 | Unit current after a supply ramp from zero inside its window (margin at least 0) | K-side units around the diode unit in a 3 x 3 array, PMOS units in one well, reference diodes in one row, reference resistor between dummies, two MIM filters |
| `fvf` | 8957 | Pedestal with its bias and a stand-in for M1, 0.05 to 0.25 uA | M1b and the replica in their own wells on `in` and `vr`, current units as arrays, four 20/20 gate capacitors |
| `mirror` | 1711 | Ratio error of M2 against M1 with equal drain voltages, at most 1% | D A B B A D in one row and one n-well, one gate line, equal drain wiring |
| `trim_array` | 1489 | Error-path current rises at every code step by at least 1% of code 0 | M3 in one row in code order from `vr`, switches beside their bit groups, one n-well on `vr`, divider as a matched row |
| `load` | 3257 | Resistance from `top` to vss, 375 to 625 kohm | Eight segments in one row, the end ones dummies, the switch under the bottom end |
| `follower` | 10119 | Phase margin with 5 pF and the divider, at least 55 degrees | Input pair as a common centroid with dummies, bottom mirror side by side, Miller MIM in four units |
| `trim_pad` | 121 | On-resistance to the pad at 1.2 uA, at most 5 kohm | Transmission gate and inverter in one row |
| `rx` | 44885 | Pulse transimpedance at tt, 450 to 550 kohm | 235 x 191 um, `in` on the left edge, `out` on the right, the digital pins, `pad` and `vdd` on the bottom |

The areas are the `CELL.area_um2` figures of `.ci/run` on commit 243760c. The seven blocks cover 31,760 um2 of the macro's 44,885 um2, and the rest holds the rings and the wiring channels. Pictures of the layouts are in `doc/layout_CELL.png`, written by `make pictures`. Extracted poly resistors keep their drawn lengths, so every bench scales them by the same temperature factor as the schematics (see Benches). The `wiring` bench reads the flat extraction and prints the capacitance that the top cell adds to `in`, `g`, `out_i` and `out` beyond the blocks' own extractions, and rows hold them to the floorplan's budgets.

| Net | Top-cell wiring (fF) | Whole net (fF) | Budget (fF) |
|---|---|---|---|
| `in` | 16.7 | 70.7 | 100 |
| `g` | 6.3 | 59.8 | 50 |
| `out_i` | 19.5 | 65.0 | 50 |
| `out` | 23.7 | 431.8 | 100 |

The whole-net figures add the blocks' own wiring, among it the mirror's gate line on `g` and the Miller capacitor's bottom plate on `out`. The budgets are for the top cell's wiring.

## Results

The figures below come from `.ci/run` on a clean clone of commit 243760c with an empty HOME, on 2026-12-26, at the three corners of `signoff/receiver.limits.toml` (tt at 1.8 V and 27 C, ss_cold at 1.62 V and 0 C with high passives, ff_hot at 1.98 V and 70 C with low passives). Every channel row was simulated on one flat extraction of the whole macro. The model row compares the model with those transistors, the logic rows come from the register's RTL in Icarus and the flow rows from the routed register. The yield rows used 40 fixed-seed mismatch samples at each of their corners. The table is that run's `build/signoff/receiver/spec/table.md`, written here by `python3 -m lumen.results`. Every configuration ended in SIGNOFF PASS, and the whole CI run took 13 minutes on 8 cores and 84.2 minutes of CPU time, 11.0 minutes of it in the channel's configuration.

<!-- results table: written by python3 -m lumen.results -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settled pulse transimpedance, 0.1 to 1.2 uA, typical | at least 450, at most 550 | 498.09 | kohm | tt | 498.09 | 498.09 | met |
| Settled pulse transimpedance, 0.1 to 1.2 uA | at least 375, at most 625 | 381.2 | kohm | ff_hot | 381.2 | 614.6 | met |
| Deviation from the best-fit line, 0.1 to 1.2 uA, after trim (% of full scale) | at most 0.3 | 0.17883 | % | ss_cold | 0.10979 | 0.17883 | met |
| Output current change, pad forced 0.1 to 0.7 V, 1 uA, after trim | at most 0.5 | 0.33226 | % | ss_cold | 0.15088 | 0.33226 | met |
| Output conductance at the trimmed code (positive output resistance) | at least 0 | 2.1781 | nS | ff_hot | 2.1781 | 4.926 | met |
| Output current change at the reset code, printed only | no limit | 0.17231 | % | tt | 0.095199 | 0.28939 | measured (stretch) |
| Output conductance at the reset code, printed only | no limit | 2.2041 | nS | tt | 0.97817 | 4.084 | measured (stretch) |
| Share of 40 mismatch samples that meet the flat row after the trim procedure | at least 0.95 | 1 |  | tt, mean of 40 samples | 1 | 1 | met |
| Output resistance of at least 1 Gohm after trim | at least 0, at most 1 | 3.4259 | nS | tt | 3.4259 | 3.4259 | missed (stretch) |
| Input-referred noise, 1 Hz to 10 kHz, 1 uA, photodiode shot noise excluded | at most 200 | 191.21 | pA | ff_hot | 151.94 | 191.21 | met |
| Input-referred noise goal | at most 150 | 191.21 | pA | ff_hot | 151.94 | 191.21 | missed (stretch) |
| -3 dB bandwidth at 1 uA with 20 pF | at least 100 | 112.2 | kHz | ff_hot | 112.2 | 128.64 | met |
| Overshoot of a 20% input step with 20 pF, worst code | at most 5 | 0.00057126 | % | ss_cold | 0.00013103 | 0.00057126 | met |
| Swing back past the final value after the first peak, worst code | at most 1 | 0.00016271 | % | tt | 0 | 0.00016271 | met |
| Follower phase margin with its 5 pF load | at least 55 | 68.309 | deg | ff_hot | 68.309 | 82.451 | met |
| Input-stage loop phase margin with 20 pF, 0.1 and 1.2 uA | at least 55 | 72.946 | deg | ss_cold | 72.946 | 81.769 | met |
| Bias current after a supply ramp from zero, as a share of its running value | at least 95 | 98.349 | % | ss_cold | 98.349 | 99.302 | met |
| Supply rejection at 1 kHz, 1 uA, with 20 pF | at least 40 | 48.32 | dB | ss_cold | 48.32 | 49.169 | met |
| Supply current at 1 uA of input | at most 12 | 10.22 | uA | tt | 10.22 | 10.22 | met |
| Model against transistors on the post-trim current change (percentage points) | at most 0.1 | 0.0041554 | pp | ss_cold | 0.001661 | 0.0041554 | met |
| Self-checking bench mismatches | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown output bits after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the trim register | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack, slow corner, 5% derate | at least 0 | 41.953 | ns | tt | 41.953 | 41.953 | met |
| Hold slack, slow corner, 5% derate | at least 0 | 1.6566 | ns | tt | 1.6566 | 1.6566 | met |
| Setup slack, fast corner, 5% derate | at least 0 | 43.963 | ns | tt | 43.963 | 43.963 | met |
| Hold slack, fast corner, 5% derate | at least 0 | 0.3926 | ns | tt | 0.3926 | 0.3926 | met |
| Overshoot of the rising full-scale edge, 0.1 to 1.2 uA with 20 pF, as a share of the step | at most 5 | 0.00041216 | % | ss_cold | 2.5098e-05 | 0.00041216 | met |
| Undershoot of the falling full-scale edge, 1.2 to 0.1 uA with 20 pF, as a share of the step | at most 5 | 0.99125 | % | ss_cold | 3.5997e-06 | 0.99125 | met |
| Lowest output over the full-scale pulse above the 85 mV floor of the follower window | at least 0 | 0.022949 | V | ss_cold | 0.022949 | 0.031852 | met |
| Time for the output to settle within 0.5% of the rising full-scale step, 0.1 to 1.2 uA with 20 pF | at most 20 | 11.05 | us | ss_cold | 8.6549 | 11.05 | met |
| Time for the output to settle within 0.5% of the falling full-scale step, 1.2 to 0.1 uA with 20 pF, the slew-limited edge | at most 20 | 15.13 | us | ss_cold | 12.649 | 15.13 | met |
| Settled pulse transimpedance, 0.1 to 1.2 uA, every one of 40 mismatch samples | at least 375, at most 625 | 622.03 | kohm | ss_cold sample 15 | 378.45 | 622.03 | met |
| Share of 40 mismatch samples whose reset code already meets the flat row, printed only | no limit | 1 |  | tt, mean of 40 samples | 0.95 | 1 | measured (stretch) |
| Top-cell wiring on in beyond the blocks' own extractions, beside the photodiode's 20 pF | at most 100 | 16.658 | fF | tt | 16.658 | 16.658 | met |
| Top-cell wiring on g beyond the blocks' own extractions, part of the input stage's compensation | at most 50 | 6.3209 | fF | tt | 6.3209 | 6.3209 | met |
| Top-cell wiring on out_i beyond the blocks' own extractions, which sets the pole at the load | at most 50 | 19.53 | fF | tt | 19.53 | 19.53 | met |
| Top-cell wiring on out beyond the blocks' own extractions, beside the 5 pF ADC load | at most 100 | 23.68 | fF | tt | 23.68 | 23.68 | met |
| Output at 0.1 uA above the 85 mV floor of the follower window | at least 0 | 0.027091 | V | tt | 0.027091 | 0.032302 | met |
| Output at 1.2 uA below the 0.86 V top of the follower window | at least 0 | 0.06928 | V | ss_cold | 0.06928 | 0.3234 | met |
| Follower error at both ends of the output range | at most 0.5 | 0.13182 | mV | ff_hot | 0.039599 | 0.13182 | met |
| M3 and M4 in triode at 1.2 uA with 70 mV to spare | at least 0 | 0.050869 | V | ss_cold | 0.050869 | 0.33597 | met |
| Output conductance of M1 against M2 at 1 uA | at most 4 | 1.4604 | nS | ss_cold | 0.26456 | 1.4604 | met |
| Sink above saturation at 1.2 uA | at least 0 | 0.13236 | V | ss_cold | 0.13236 | 0.14985 | met |
| Fold device above saturation at 1.2 uA | at least 0 | 0.38179 | V | ss_cold | 0.38179 | 0.78268 | met |
| Code at the array's pins after writing code 11 through the trim register, difference from 11 | at most 0 | 0 |  | tt | 0 | 0 | met |
| Test mode entered and left through the trim register, count of the two that failed | at most 0 | 0 |  | tt | 0 | 0 | met |
<!-- end of results table -->

The transimpedance moves with the poly load from 381 kohm (ff_hot, low sheet resistance, 70 C) to 615 kohm (ss_cold, high, 0 C). The two margins that the review of the drawn core named thin are these, before and on the whole extracted macro.

| Figure | Drawn core, commit 39599c8 | Whole macro extracted |
|---|---|---|
| Transimpedance over 40 samples at ss_cold (kohm) | 605.4 to 623.3, 0.27% inside 625 | 608.4 to 622.0, 0.47% inside 625 |
| Transimpedance over 40 samples at ff_hot (kohm) | 377.0 to 385.0, 0.5% inside 375 | 378.5 to 384.7, 0.92% inside 375 |
| Input noise at ff_hot (pA) | 189.1, with the load's thermal noise only | 191.2, with every poly resistor counted |

The wider gain window comes from the load redrawn at 2.85 um, whose mismatch fell from 0.15% to 0.10% (`doc/notes/load-layout.md`). The noise rose by 2.1 pA. The review of the drawn core found 1.6 pA of that in the thermal noise of the bias reference and `vf` string resistors, which the noise bench now counts, and the rest comes with the bias, load and follower extracted. The reset code alone meets the flat row in 40 of 40 samples at tt and ss_cold and in 38 of 40 at ff_hot, and the trimmed code in all 120. At the six crossings of the ranges every binding row is met on the whole extracted macro (`doc/crossings.md`).

## Trim

In test mode (`test` high) the load is off and a tester forces `pad` through its probe and reads the current at 1 uA of input. The procedure in `lumen/trim.py` measures codes 0 and 15 at 0.1 and 0.7 V, fits the array, and picks the highest code whose predicted output conductance stays at least 0.65 of the array's span inside the positive window. It then verifies the code with a 13-point sweep, judging the smallest local slope, and steps at most two codes. The guard band covers the drift of the null from 1.8 V and 27 C to the supply and temperature corners and the bend of the local slope along the sweep. Each part is trimmed once, at 1.8 V and 27 C, and the `trim` bench judges that frozen code at its corner.

```
python3 -m lumen.trim --records tests/cases/trim_code7.csv
```

reads a table of `code,vpad,ipad` records (lines that begin with `#` are comments) and prints the code and figures. The exit code tells the tester what to do with the part:

| Exit | Meaning |
|---|---|
| 0 | Trimmed. The figures are printed |
| 1 | Rejected: the array does not act, or no code leaves a positive output conductance and the flat row met. The reason goes to stderr |
| 2 | Records refused: missing, repeated, non-numeric, outside 0.5 to 2 uA, or more than 10% from their code's median |

At tt the drift of gout at the frozen code, from 1.8 V and 27 C, is +0.80 nS at 0 C, -0.98 nS at 70 C, +0.28 nS at 1.62 V and -0.25 nS at 1.98 V (the `drift_*_ns` figures of the `trim` bench at tt in `.ci/run` on commit 243760c, on the whole extracted macro).

### Trim through the register

The `register` bench writes the code the way a tester does, through the trim register, so that no source drives the array's pins. The bench compiles `rtl/trim_reg.sv` with Icarus into the run's folder and ngspice runs it through d_cosim (`simulation="ivlng"`). A kit buffer (`sky130_fd_sc_hd__buf_2` from the kit's transistor netlist) drives each of t0 to t3 and `test`. The tester's clk, sdi, latch and rst_n come through 1 kohm with 3 ns edges, the clock runs at 10 MHz in bursts of six cycles, and sdi moves at the falling edges. After a reset pulse the bench writes code 11 with `test` high, forces the pad through the probe's 1 kohm at 0.1 V and then 0.7 V with 1 uA of input, writes code 11 with `test` low and opens the tester's relay, so the pad floats. The transient lasts 200 us. Code 11 is written because a reversed bit order turns it into 13.

| Figure | Meaning |
|---|---|
| `code_arrived`, `code_arrived_normal` | Code at the pins t0 to t3, each against half the supply, after the latch into and out of test mode |
| `code_error` | Larger difference of the two codes from `code_written` (11) |
| `test_entered` | 1 when `test` is high at its pin and both pad currents lie in the tester's 0.5 to 2 uA band |
| `test_left` | 1 when `test` is low at its pin and `out` is back within 5 mV of its value before the test mode |
| `mode_error` | How many of `test_entered` and `test_left` are 0 |
| `ipad_low_ua`, `ipad_high_ua` | Pad current at 0.1 and 0.7 V, averaged over the last 5 us of each level |
| `pad_change_pct` | Change of the pad current from 0.1 to 0.7 V as a share of the current at 0.1 V, negative for a positive output resistance. It is left out when the test mode was not entered |
| `out_before_v`, `out_after_v` | `out` in normal mode before and after the test mode |

The rows `register_code` and `register_mode` require `code_error` and `mode_error` to be 0 at every corner. You run the bench with `signoff sim signoff/receiver.toml register --corner tt`. The figures below come from the `register` runs of `.ci/run` on commit 243760c, on the whole extracted macro.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `code_arrived`, `code_arrived_normal` | 11, 11 | 11, 11 | 11, 11 |
| `code_error` | 0 | 0 | 0 |
| `mode_error` | 0 | 0 | 0 |
| `ipad_low_ua` | 1.1289 | 1.0935 | 1.2019 |
| `ipad_high_ua` | 1.1279 | 1.0914 | 1.2016 |
| `pad_change_pct` | -0.086 | -0.194 | -0.021 |
| `out_before_v` | 0.5608 | 0.6687 | 0.4602 |
| `out_after_v` | 0.5600 | 0.6681 | 0.4593 |

At tt the two pad currents lie within 12 pA of a DC pad sweep of code 11 in test mode, so the transient has settled.

## Model

`lumen/model.py` holds the channel as its equations. The mirror gives its current gain A and the output conductance go2 of M2, and the trim array gives gm3 + gm4 at every code, referred to `sense`. The replica rail `vr` rises as the array draws less from it, by its source resistance R_vr, and the array's conductance g_vr from that rail gives back part of the error current, so

gout(code) = go2 - A r (gm3(code) + gm4) / (1 + g_vr R_vr)

with r = 2/9 the divider's tap. The pad current at 1 uA is a quadratic in the pad voltage about 0.4 V, with this slope and the bend of the same terms. The transimpedance is A RL / (1 + gout RL). The FVF loop is a pole pair and the follower one pole. The input-referred noise density is a white and a flicker term fitted to a `.noise` run of the input stage, plus the load's 4kT/RL referred through A.

Each parameter comes from a block testbench (`benches/model_*.sp`) that the `model` bench runs at the corner in hand, from the netlist that signoff gives it, so every block is characterised from its own extracted layout. The mirror and the array are held at the channel's own node voltages in test mode at 0.4 V, the FVF block draws a current from `vr` into `in` as the array does, and the load, the follower and the input stage run at 1 uA. The model is also a back end of `lumen/trim.py` (`model.ModelBackend`), so the same procedure trims a modelled part.

The `model` bench trims the part with transistors at 1.8 V and 27 C, sweeps the pad at the chosen code at the corner, and compares the signed change of the pad current from 0.1 to 0.7 V, model minus transistors, taking the magnitude only after the subtraction (`flat_error_pp`, at most 0.1 percentage point). The model's own trim, from block benches at 1.8 V and 27 C, is printed apart as `model_code`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `flat_error_pp` | 0.0017 | 0.0042 | 0.0018 |
| Signed change, transistors (%) | -0.233 | -0.332 | -0.151 |
| Signed change, model (%) | -0.231 | -0.328 | -0.149 |
| Code of the transistor trim, `model_code` | 5, 4 | 6, 6 | 5, 4 |
| gout at that code, model and transistors (least squares, nS) | 4.36, 4.38 | 5.99, 6.02 | 3.00, 3.03 |
| Model transimpedance (kohm) | 497.0 | 612.9 | 382.7 |
| Model bandwidth (kHz) | 128.1 | 125.9 | 117.5 |
| Model noise, 1 Hz to 10 kHz (pA) | 166.1 | 149.7 | 190.9 |

These come from the `model` runs of `.ci/run` on commit 243760c, with the transistors on the whole extracted macro and the model's block benches on each block's own extraction. Against the transistor benches of the same run, the model's bandwidth is 3% high at tt (124.8 kHz), 2% low at ss_cold (128.6 kHz) and 5% high at ff_hot (112.2 kHz), and its noise is within 2% (167.4, 151.9 and 191.2 pA). The model's noise holds the load's 4kT/RL but not the other poly resistors, which the noise bench counts. No row holds the bandwidth or the noise of the model (`doc/notes/model-poles.md`).

`make record` runs the `model` bench at the three corners and then a 4 s record on the model: 50 us pulses of 0.5 uA at 100 Hz on an ambient photocurrent that steps from 0.1 to 0.6 uA at 2 s, with the model's noise and the follower window. `doc/pulse_record.md` holds its table and `doc/plot_pulse_record.png` its plot.

## Trim register

The code and the test bit reach the channel from `trim_reg` (`rtl/trim_reg.sv`), a 5-bit serial register that the tester clocks at 10 MHz.

| Port | Direction | Function |
|---|---|---|
| `clk` | input | Shift clock, 10 MHz, rising edge |
| `rst_n` | input | Asynchronous reset, active low |
| `sdi` | input | Serial data, test bit first |
| `latch` | input | Applies the shifted word at a rising edge while high |
| `sdo` | output | Oldest bit of the shift register, for reading a word back |
| `trim[3:0]` | output | Code `t3` to `t0` for the trim array |
| `test` | output | Test mode, load off and pad connected |

A word is five bits, `{test, t3, t2, t1, t0}`. You change `sdi` on the falling edge of `clk` and the register takes it on the rising edge, so you send `test` first and `t0` last. While you shift, `trim` and `test` keep the word applied last. To apply the new word, hold `latch` high over one rising edge. On that edge the shift register is copied to the outputs and does not shift, so `sdi` is ignored. The word stays in the shift register, and the five bits that you see on `sdo` before each rising edge of the next word are that word, `test` first. Reset sets the shift register and the outputs to code 8 with `test` low, the code at which an untrimmed part runs. `rst_n` acts at once, and you should release it on a falling edge of `clk`.

The testbench `benches/logic/trim_reg_tb.sv` writes every code with `test` low and high and reads each word back through `sdo`. It checks on every falling edge that the outputs hold the latched word while the next one shifts in, and it compares them with a reference model that keeps the last five bits written. It then asserts reset between clock edges three bits into a word and checks the reset word on the outputs, on `sdo` and when read back. It prints `failures = N` and also counts a run that stops early or checks nothing as a failure. The reset test `benches/logic/trim_reg_reset_tb.sv` powers up with every input unknown, asserts reset, runs the clock with `sdi` and `latch` unknown, releases reset with the clock idle and prints `x_outputs = N`, the unknown output bits it saw. `python3 -m lumen.logic` compiles and runs both with Icarus Verilog.

`flow/run.sh FOLDER` takes the register through the stock OpenROAD flow on sky130hd in FOLDER, with `flow/config.mk` and `flow/trim_reg.sdc`. The flow repairs at two corners, the kit's `ss_n40C_1v60` and `ff_n40C_1v95` libraries, with a hold margin of 0.2 ns, and the platform's KLayout DRC deck then checks the final GDS. After the flow, `flow/slack.tcl` times each corner alone on the final database with the extracted parasitics. The constraints let inputs change up to 5 ns after the falling edge, give the outputs 20 ns before the next rising edge and 20 fF, and derate every delay by 5% (early 0.95, late 1.05). `python3 -m lumen.flow` runs the script in its run folder and reads the reports. It counts as violations the router's remaining DRC violations, the nets that break the antenna rule and the KLayout DRC items.

| Row | Figure | Result | Limit |
|---|---|---|---|
| `logic_bench` | `logic.failures` (696 checks) | 0 | at most 0 |
| `logic_reset` | `logic.x_outputs` | 0 | at most 0 |
| `flow_violations` | `flow.violations` | 0 | at most 0 |
| `setup_slow` | `flow.setup_slack_slow_ns` | 41.953 ns | at least 0 |
| `hold_slow` | `flow.hold_slack_slow_ns` | 1.657 ns | at least 0 |
| `setup_fast` | `flow.setup_slack_fast_ns` | 43.963 ns | at least 0 |
| `hold_fast` | `flow.hold_slack_fast_ns` | 0.393 ns | at least 0 |

These are the figures of `make logic` and `make flow` on 2026-12-25, which run `signoff sim signoff/receiver.toml logic --corner tt` and the same for `flow`, and `.ci/run` on commit 243760c gave the same. The logic bench took 2 s and the flow 63 s, on two cores. The register took 21 cells before the flow's buffers and hold repair. At both corners the worst setup path starts at `latch`, which changes half a period before the edge that takes it, and the worst hold path runs from the shift register into the output registers.

## Using it

You need ngspice with its Icarus shim (`ivlng`), Icarus Verilog, Magic, netgen, the sky130A kit under `$PDK_ROOT`, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout and `signoff`, the sign-off command that this project is judged by. Only a run whose last line is `SIGNOFF PASS` is signed off. Python 3.11 runs the trim procedure, the model, the figure computations and the benches' restarts, and `make test` makes its environment in `build/venv` from `requirements.txt`.

```
make test        # unit tests of the measurements, the benches' restarts and the trim procedure
make layout      # draw the seven blocks and the top cell rx, with its LEF, into build/layout
make channel     # pulse transimpedance and the trim of one part at tt, with its progress
make logic       # trim register testbench and reset test in Icarus Verilog
make flow        # trim register through the OpenROAD flow, with DRC and slack at both corners
make bench BENCH=step CORNER=ss_cold
make crossings   # shortest benches at the six crossings of the ranges, into doc/crossings.md
make record      # model bench at three corners and the long pulse record, into doc/pulse_record.md
make plots       # datasheet plots at tt into doc/plot_*.png, with their runs in doc/plots.md
make pictures    # layout pictures into doc/layout_*.png
```

`.ci/run` draws the layouts, makes the environment, runs the tests and then runs `signoff run` on every configuration in `signoff/`, printing the time of each and at the end its own wall and CPU time. What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Benches

Every bench is an ngspice deck in `benches/`, run by `python3 -m lumen.bench NAME`, and the figures come from `lumen/figures.py` and `lumen/measure.py`. The kit's poly resistor has false roots hundreds of volts out, so the command checks that every record holds the circuit's own state (`out`, `sense` and `in` inside the rails, `sense` at 2/9 of `out`) and solves the deck again from another start (gmin stepping, plain Newton, a smaller gmin, source stepping) until it does. The photodiode is a current source with 20 pF, trim and test inputs come through 1 kohm, the pad through the tester's 1 kohm probe, and the output carries 5 pF. Every bench scales the res_xhigh_po lengths by the kit model's own body coefficients (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6 about 25 C, with rs the corner's sheet resistance), which ngspice drops because the body's value is an expression (`benches/resistor_tc.inc`). The schematics carry the factor as `l={L*rtc}`, and `lumen/sim.py` writes it into every res_xhigh_po of an extracted netlist before the run, which `tests/test_resistor_tc.py` checks on the drawn load at 0 and 70 C. In a flat extraction of `rx` a block's inner net is named `xfvf_d` rather than `xfvf.d`, so the command renames the deck's probes of such nets, and the loop benches cut `rx_open` out of the run's own netlist (`doc/notes/flat-probe-names.md`). Block testbenches with poly resistors run through `python3 -m lumen.block DECK` for the same scaling.

| Bench | Figures |
|---|---|
| `pulse` | `gain_kohm`, settled output change over a 0.1 to 1.2 uA pulse of 50 us; `rise_overshoot_pct` and `fall_undershoot_pct` of the two full-scale edges as a share of the step; `rise_settle_us` and `fall_settle_us`, the time from each input edge until the output stays within 0.5% of its step; `out_min_v` and `floor_margin_v`, the lowest output and its margin above 85 mV |
| `linearity` | `dev_pct_fs`, largest deviation from the least-squares line over 0.1 to 1.2 uA after trim, as a share of the fitted span |
| `trim` | `code`, `flat_pct`, `gout_ns` (smallest local slope), `flat_ok`, the untrimmed figures and `untrimmed_ok` at code 8, all at the corner after a trim at 1.8 V and 27 C, and at tt the `drift_*_ns` figures |
| `noise` | `in_rms_pa` from 1 Hz to 10 kHz at 1 uA, with the thermal noise of every poly resistor chain (bias, `vf` string, divider, FVF zero, load) added in the bench as a resistor beside a negative one with `noisy=0`, which adds 4kT/R and no conductance (`lumen/poly.py`); `poly_pa`, their share; `load_kohm`; the device groups, by block where the netlist keeps the blocks apart (`--schematic`) and as one group on the flat extraction |
| `ac` | `f3db_khz` at 1 uA |
| `step` | `overshoot_pct` and `ringing_pct`, worst of both edges of a 1.0 to 1.2 uA step at every code |
| `follower` | `pm_deg`, loop opened at `inn` by double injection, at 0.1 and 1.2 uA |
| `fvf_loop` | `pm_deg`, loop opened at `g` by double injection, at 0.1 and 1.2 uA |
| `startup` | `started_pct`, bias current after a 1 us and a 1 ms supply ramp from zero against a forced start |
| `psrr` | `psrr_db` at 1 kHz and 1 uA |
| `power` | `idd_ua`, averaged from a transient after a supply ramp |
| `register` | `code_arrived` and `code_error` of code 11 written through the trim register, `test_entered`, `test_left` and `mode_error`, the pad currents and `pad_change_pct` in test mode (see Trim through the register) |
| `model` | `flat_error_pp`, model against transistors on the signed pad current change from 0.1 to 0.7 V at the transistor trim's code, with `model_code`, both sides' gout and the model's other figures (see Model) |
| `wiring` | `in_ff`, `g_ff`, `out_i_ff` and `out_ff`, the capacitance that the top cell's wiring adds to each net beyond the blocks' own extractions, and each net's whole capacitance |
| `window` | margins of the operating-point window at 0.1, 1 and 1.2 uA, go1 and go2 from a copy of the mirror block, thresholds and saturation voltages from kit devices, all held at the channel's node voltages |

The rows `trim_yield` and `untrimmed_yield` run the trim on 40 fixed-seed mismatch samples at each corner, and `function_mismatch` runs the pulse on 40 samples at ss_cold and ff_hot.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| The follower M1b's well on vdd instead of `in`, in the netlist and the layout alike | `tests/faults/follower_well_on_vdd.patch` | The `psrr` row of the channel: 33.9, 33.6 and 35.0 dB at tt, ss_cold and ff_hot on the whole extracted macro, from a `psrr` run of the patched copy |
| The bias tracks of `pc` and `nc` landed on each other's pin of the FVF in the top cell, as two swapped coordinates | `tests/faults/rx_bias_tracks_swapped.patch` | The top cell's LVS in `signoff/rx.toml`: the layout's `pc` and `nc` nets match neither schematic net |
| One M2 half's drain drawn on `in` instead of `out_i` | `tests/faults/mirror_drain_on_in.patch` | The mirror's LVS |
| The bit-0 segment of M3 shorted, in the netlist and the layout alike, so codes 2k and 2k + 1 inject the same current | `tests/faults/m3_bit0_shorted.patch` | The trim array's row `trim_array_steps`: the smallest step falls from 2.6% to 0 at its three corners. The model's gm3 + gm4 per code moves with it (41.83 nS at codes 0 and 1, 44.20 nS at codes 2 and 3, at tt), from a `model` run of the patched circuit |
| The trim register's outputs in reversed bit order, t0 with t3 and t1 with t2 | `tests/faults/trim_reg_bit_order.patch` | The `register_code` row: code 11 arrives as 13 (`code_error` 2) at tt, ss_cold and ff_hot, from a `register` run of the patched copy. `pad_change_pct` is then -0.027, -0.140 and +0.038 %, the last a negative output resistance |

## Documents

`doc/datasheet.md` is the user guide for an integrator, with the pins and their positions, the specification table of the last CI run, the whole macro against its schematic, the trim steps, the yield, the area and the curves. `doc/design_review.rst` holds the review findings and the run that covers each. `doc/pulse_record.md` holds the results of `make record`. `doc/crossings.md` holds the results of `make crossings`. `make plots` runs the linearity, trim, noise and step benches at tt through `signoff sim` into `build/plots/`, two at a time, draws `doc/plot_transfer.png`, `doc/plot_pad_current.png`, `doc/plot_noise.png` and `doc/plot_step.png` from their tables, and records the command, commit and netlists of each in `doc/plots.md`. `doc/notes/` holds a short note for each design failure met so far, with its cause and fix.
