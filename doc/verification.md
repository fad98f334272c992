# Verification of Athwart-Lumen

The receiver is judged by `signoff`, the project's sign-off command, on the configurations in `signoff/`. Only a run whose last line is `SIGNOFF PASS` is signed off. What is not met or not built yet is listed in `signoff/pending`, a row for each item.

## Configurations

`signoff/receiver.toml` holds the channel. It includes the specification, `signoff/receiver.limits.toml` (a locked copy that must not be edited), and adds the project's own rows on the full-scale pulse, the mismatch, the wiring, the operating-point window, the trim register and the integration run. It gives `rx` its layout, so every channel bench simulates one flat extraction of the whole macro (capacitance only), and each block's own extraction serves the model's block benches.

Each block also has its own configuration of kind analog (`signoff/BLOCK.toml`). It requires zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match against the block's SPICE subcircuit, and one row measured by a testbench that holds the block alone with its neighbours' loads. `signoff/rx.toml` does the same for the whole macro and also checks its LEF.

| Configuration | Row |
|---|---|
| `signoff/bias.toml` | Unit current after a supply ramp from zero inside its window (margin at least 0) |
| `signoff/fvf.toml` | Pedestal with its bias and a stand-in for M1, 0.05 to 0.25 uA |
| `signoff/mirror.toml` | Ratio error of M2 against M1 with equal drain voltages, at most 1% |
| `signoff/trim_array.toml` | Error-path current rises at every code step by at least 1% of code 0 |
| `signoff/load.toml` | Resistance from `top` to vss, 375 to 625 kohm |
| `signoff/follower.toml` | Phase margin with 5 pF and the divider, at least 55 degrees |
| `signoff/trim_pad.toml` | On-resistance to the pad at 1.2 uA, at most 5 kohm |
| `signoff/alc.toml` | Largest DNL of the DAC current into `in` at 0.84 V over its 127 steps, at most 0.5 LSB |
| `signoff/rx.toml` | Pulse transimpedance at tt, 450 to 550 kohm, on the flat extraction of `rx` |

Block testbenches with poly resistors run through `python3 -m lumen.block DECK`, which applies the same temperature scaling as the channel benches.

## Benches

Every channel bench is an ngspice deck in `benches/`, run by `python3 -m lumen.bench NAME`, and its figures are computed by `lumen/figures.py` and `lumen/measure.py`. signoff runs each bench's command with the `python3` that is first on PATH, so the make targets put `build/venv/bin` first.

The photodiode is a current source with 20 pF. The trim and test inputs come through 1 kohm, the pad through the tester's 1 kohm probe, and the output carries 5 pF.

The kit's poly resistor has false roots hundreds of volts out. The command therefore checks that every record holds the circuit's own state (`out`, `sense` and `in` inside the rails, `sense` at 2/9 of `out`), and solves the deck again from another start until it does: gmin stepping, plain Newton, a smaller gmin, and source stepping.

ngspice drops the temperature coefficients of the res_xhigh_po body, because the body's value is an expression. Every bench therefore scales the res_xhigh_po lengths by the kit model's own coefficients (`benches/resistor_tc.inc`, with the coefficients given in the datasheet under Transimpedance over temperature). The schematics carry the factor as `l={L*rtc}`, and `lumen/sim.py` writes it into every res_xhigh_po of an extracted netlist before the run, because extracted poly resistors keep their drawn lengths. `tests/test_resistor_tc.py` checks this on the drawn load at 0 and 70 C, so `make test` draws the load first.

In a flat extraction of `rx` an inner net of a block is named `xfvf_d` rather than `xfvf.d`. The command renames the deck's probes of such nets, and the loop benches cut `rx_open` out of the run's own netlist (`doc/notes/flat-probe-names.md`).

| Bench | Figures |
|---|---|
| `pulse` | `gain_kohm`, settled output change over a 0.1 to 1.2 uA pulse of 50 us. `rise_overshoot_pct` and `fall_undershoot_pct` of the two full-scale edges as a share of the step. `rise_settle_us` and `fall_settle_us`, the time from each input edge until the output stays within 0.5% of its step. `out_min_v` and `floor_margin_v`, the lowest output and its margin above 85 mV |
| `linearity` | `dev_pct_fs`, largest deviation from the least-squares line over 0.1 to 1.2 uA after trim, as a share of the fitted span |
| `trim` | `code`, `flat_pct`, `gout_ns` (smallest local slope), `flat_ok`, the untrimmed figures and `untrimmed_ok` at code 8, all at the corner after a trim at 1.8 V and 27 C, and at tt the `drift_*_ns` figures |
| `noise` | `in_rms_pa` from 1 Hz to 10 kHz at 1 uA, with the thermal noise of every poly resistor chain (bias, `vf` string, divider, FVF zero, load). Each is added in the bench as a resistor beside a negative one with `noisy=0`, which adds 4kT/R and no conductance (`lumen/poly.py`). Also `poly_pa`, their share, `load_kohm`, and the device groups, by block where the netlist keeps the blocks apart (`--schematic`) and as one group on the flat extraction |
| `ac` | `f3db_khz` at 1 uA |
| `step` | `overshoot_pct` and `ringing_pct`, worst of both edges of a 1.0 to 1.2 uA step at every code |
| `follower` | `pm_deg`, loop opened at `inn` by double injection, at 0.1 and 1.2 uA |
| `fvf_loop` | `pm_deg`, loop opened at `g` by double injection, at 0.1 and 1.2 uA |
| `startup` | `started_pct`, bias current after a 1 us and a 1 ms supply ramp from zero against a forced start |
| `psrr` | `psrr_db` at 1 kHz and 1 uA |
| `power` | `idd_ua`, averaged from a transient after a supply ramp |
| `register` | `code_arrived` and `code_error` of code 11 written through the trim register, `test_entered`, `test_left` and `mode_error`, the pad currents and `pad_change_pct` in test mode (see Trim through the register) |
| `model` | `flat_error_pp`, model against transistors on the signed pad current change from 0.1 to 0.7 V at the transistor trim's code, with `model_code`, both sides' gout and the model's other figures (datasheet, Model) |
| `wiring` | `in_ff`, `g_ff`, `out_i_ff` and `out_ff`, the capacitance that the top cell's wiring adds to each net beyond the blocks' own extractions, and each net's whole capacitance, read from the extracted netlists by `python3 -m lumen.wiring` without a simulation |
| `integration` | The macro beside its register through the stock flow at two positions (datasheet, Integration). For each position, `route_drc` (the router's remaining DRC violations), `antenna_nets`, `klayout_drc` (items of the platform's KLayout deck on the merged GDS), `unconnected_pins` (macro pins whose net's wiring does not reach the pin, a supply counted unless every one of its stripes gets a via from metal5), `analog_cell_pins` (standard-cell pins on a net that reaches an analog pin of the macro) and `lef_type_errors` (pins read back from the LEF with another use or direction than the datasheet's), each with the position's name, and then the worse of the two under the plain name |
| `alc` | The DAC through the whole channel, with a servo on the photodiode that holds `out` within a few mV of 0.16 V, so that the photodiode takes what the DAC adds to `in`. One sweep sets code 0, each bit alone and full code, disabled and enabled, and every other code is built from the bit currents. `fs_ua`, `lsb_ua`, `step_max_ua`, `step_min_ua`, `dnl_lsb`, `monotonic`, `code0_na` (enabled at code 0 against disabled), `off_na` (disabled at full code against code 0), `standing_code0_ua` and `standing_full_ua` (supply current beyond the current delivered and beyond the disabled DAC's), and `superposition_na` (full code against the sum of its bits) |
| `alc_dnl` | The DAC on the bias block with `in` held at 0.84 V by a source that only the DAC meets. Every code in one sweep, and each bit alone to print `superposition_na`. `fs_ua`, `step_max_ua`, `dnl_lsb`, `monotonic`, `off_na` (the disabled DAC's own current into `in` at code 0 and at full code) and the code table `alc_codes.csv`. A mismatch sample takes the bits only and builds every code from them |
| `alc_window` | The host rule (`lumen/ambient.py`) on the whole channel at 0.1 uA of photodiode current plus 0, 2 and 4 uA of ambient light. It starts from the code that the DAC's own currents predict and moves as the rule says until the rule holds the code, reading each dark output with a 1.0 uA pulse on top. `code_*`, `phases_*`, `dark_*_v`, `pulse_*_v`, `gain_*_kohm`, `out_low_margin_v`, `out_high_margin_v` and `gain_change_pct` (4 uA cancelled against none) |
| `alc_noise` | The `noise` deck with the DAC enabled at full code and the photodiode at full scale plus 1 uA, and again at code 0 and 1 uA. `dac_full_pa`, the DAC's share as the difference in noise power between the two runs, because a flat extraction keeps no block names on its devices, `shot_full_pa`, `dac_shot_ratio`, `total_full_pa` and `total_code0_pa` |
| `alc_loop` | The `fvf_loop` deck with the DAC at full code and its full-scale current as ambient light, `pm_deg` |
| `alc_settle` | Transients of a code change from 111 to 127 and back, 10 ns for all bits, with the photodiode at the full-scale current plus 0.2 uA. `fall_settle_us` and `rise_settle_us` to 0.5% of the step, `settle_us` the worse, and `excursion_v`, the distance outside the output window once settled |
| `window` | Margins of the operating-point window at 0.1, 1 and 1.2 uA, go1 and go2 from a copy of the mirror block, thresholds and saturation voltages from kit devices, all held at the channel's node voltages |

The rows `trim_yield` and `untrimmed_yield` run the trim on 40 fixed-seed mismatch samples at each corner, and `function_mismatch` runs the pulse on 40 samples at ss_cold and ff_hot.

You run one bench at one corner with `make bench BENCH=step CORNER=ss_cold`, which calls `signoff sim signoff/receiver.toml BENCH --corner CORNER`. `make channel` runs the `pulse` bench and the `trim` bench of one part at tt.

## Unit tests

`make test` makes `build/venv` from `requirements.txt`, draws the load and runs the unit tests in `tests/` with pytest. They cover the measurements, the benches' restarts, the netlist handling, the model with its large-signal loop and the DAC, the ambient-light code rule, the register and flow readers, the plots and the trim procedure, on recorded cases in `tests/cases/`.

## Trim through the register

The `register` bench writes the code the way a tester does, through the trim register, so that no source drives the array's pins. It compiles `rtl/trim_reg.sv` with Icarus into the run's folder, and ngspice runs it through d_cosim (`simulation="ivlng"`). A kit buffer (`sky130_fd_sc_hd__buf_2` from the kit's transistor netlist) drives each of t0 to t3, `test`, `alc_en` and a0 to a6. The tester's clk, sdi, latch and rst_n come through 1 kohm with 3 ns edges, the clock runs at 10 MHz in bursts of 14 cycles, one 13-bit word and its latch, and sdi moves at the falling edges. Besides trim code 11 and the test mode, the bench writes DAC code 10 with `alc_en` high and then disables the DAC, and reads `alc_en` and a0 to a6 at the pins (`alc_code_error`, `alc_enable_error`).

After a reset pulse the bench writes code 11 with `test` high, and forces the pad through the probe's 1 kohm at 0.1 V and then 0.7 V with 1 uA of input. It then writes code 11 with `test` low and opens the tester's relay, so the pad floats. The transient lasts 200 us. Code 11 is written because a reversed bit order turns it into 13.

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

The rows `register_code` and `register_mode` require `code_error` and `mode_error` to be 0 at every corner. You run the bench with `signoff sim signoff/receiver.toml register --corner tt`. The figures below come from the `register` runs of `.ci/run` on commit f9b27cc, on the whole extracted macro.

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

## Trim register logic and flow

The testbench `benches/logic/trim_reg_tb.sv` writes every trim code with `test` low and high and every DAC code with `alc_en` low and high, walks a one and a zero through the 13 bits, and reads each word back through `sdo`. On every falling edge it checks that the outputs hold the latched word while the next one shifts in, and it compares them with a reference model that keeps the last 13 bits written. It then asserts reset between clock edges three bits into a word, and checks the reset word on the outputs, on `sdo` and when read back. It prints `failures = N`, and it also counts a run that stops early or checks nothing as a failure.

The reset test `benches/logic/trim_reg_reset_tb.sv` powers up with every input unknown, asserts reset, runs the clock with `sdi` and `latch` unknown, releases reset with the clock idle, and prints `x_outputs = N`, the unknown output bits it saw. `python3 -m lumen.logic` compiles and runs both with Icarus Verilog.

`flow/run.sh FOLDER` takes the register through the stock OpenROAD flow on sky130hd in FOLDER, with `flow/config.mk` and `flow/trim_reg.sdc`. The flow repairs at two corners, the kit's `ss_n40C_1v60` and `ff_n40C_1v95` libraries, with a hold margin of 0.2 ns, and the platform's KLayout DRC deck then checks the final GDS. After the flow, `flow/slack.tcl` times each corner alone on the final database with the extracted parasitics. The constraints let inputs change up to 5 ns after the falling edge, give the outputs 20 ns before the next rising edge and 20 fF, and derate every delay by 5% (early 0.95, late 1.05). `python3 -m lumen.flow` runs the script in its run folder and reads the reports. It counts as violations the router's remaining DRC violations, the nets that break the antenna rule and the KLayout DRC items.

| Row | Figure | Result | Limit |
|---|---|---|---|
| `logic_bench` | `logic.failures` (13,920 checks, from the `logic` run of the grown register) | 0 | at most 0 |
| `logic_reset` | `logic.x_outputs` | 0 | at most 0 |
| `flow_violations` | `flow.violations` | 0 | at most 0 |
| `setup_slow` | `flow.setup_slack_slow_ns` | 41.953 ns | at least 0 |
| `hold_slow` | `flow.hold_slack_slow_ns` | 1.657 ns | at least 0 |
| `setup_fast` | `flow.setup_slack_fast_ns` | 43.963 ns | at least 0 |
| `hold_fast` | `flow.hold_slack_fast_ns` | 0.393 ns | at least 0 |

These are the figures of `make logic` and `make flow` on 2026-12-25, which run `signoff sim signoff/receiver.toml logic --corner tt` and the same for `flow`, and `.ci/run` on commit 243760c gave the same. The logic bench took 2 s and the flow 63 s, on two cores. The register took 21 cells before the flow's buffers and hold repair. At both corners the worst setup path starts at `latch`, which changes half a period before the edge that takes it, and the worst hold path runs from the shift register into the output registers.

## Integration run

`python3 -m lumen.integration [FOLDER]` copies the macro's LEF and GDS from `build/layout` into a folder for each position and runs `flow/run.sh` with `flow/chip/config.mk` at both positions at once, each on two cores with `OR_SEED = 1`. After the platform's KLayout DRC, `flow/chip/pins.tcl` reads the final database and writes one line for each macro pin: its use and direction as OpenROAD read them from the LEF, its net, how many of its shapes the net's wiring reaches, and the standard-cell pins on the net. The bench refuses a report that it cannot read, a macro that did not land at its origin, and any step of the flow that fails. It prints that the analog and digital supplies share one net in this run. The rows `integration_route_drc`, `integration_antenna`, `integration_klayout_drc`, `integration_unconnected`, `integration_analog_cells` and `integration_lef_types` hold the worse position of each figure at zero. `make chip` runs the same bench outside CI into `build/chip`.

## Margins of the whole macro

The transimpedance moves with the poly load from 381 kohm (ff_hot, low sheet resistance, 70 C) to 615 kohm (ss_cold, high sheet resistance, 0 C), in the specification table of `.ci/run` on commit f9b27cc. The review of the drawn core named two margins thin. They are given below for the drawn core and for the whole extracted macro of that run.

| Figure | Drawn core, commit 39599c8 | Whole macro extracted, commit f9b27cc |
|---|---|---|
| Transimpedance over 40 samples at ss_cold (kohm) | 605.4 to 623.3, 0.27% inside 625 | 608.4 to 622.0, 0.47% inside 625 |
| Transimpedance over 40 samples at ff_hot (kohm) | 377.0 to 385.0, 0.5% inside 375 | 378.5 to 384.7, 0.92% inside 375 |
| Input noise at ff_hot (pA) | 189.1, with the load's thermal noise only | 191.2, with every poly resistor counted |

The wider gain window comes from the load redrawn at 2.85 um, whose mismatch fell from 0.15% to 0.10% (`doc/notes/load-layout.md`). The noise rose by 2.1 pA. The review of the drawn core found 1.6 pA of that in the thermal noise of the bias reference and `vf` string resistors, which the noise bench now counts, and the rest comes with the bias, load and follower extracted. In the same run the reset code alone meets the flat row in 40 of 40 samples at tt and ss_cold and in 38 of 40 at ff_hot, and the trimmed code in all 120.

`make crossings` runs the shortest benches at the six crossings of the ranges, and every binding row is met there on the whole extracted macro (`doc/crossings.md`).

## Planted faults

Each fault is a patch in `tests/faults/`. The `faults` check of a configuration plants it in a copy of the project, redraws the layouts it touches with the entry's `build` command, and requires the check in the last column to fail there while it passes on the project itself.

| Fault | Patch | Caught by |
|---|---|---|
| The follower M1b's well on vdd instead of `in`, in the netlist and the layout alike | `tests/faults/follower_well_on_vdd.patch` | The `psrr` row of the channel: 33.9, 33.6 and 35.0 dB at tt, ss_cold and ff_hot on the whole extracted macro, from a `psrr` run of the patched copy |
| The bias tracks of `pc` and `nc` landed on each other's pin of the FVF in the top cell, as two swapped coordinates | `tests/faults/rx_bias_tracks_swapped.patch` | The top cell's LVS in `signoff/rx.toml`. The layout's `pc` and `nc` nets match neither schematic net |
| One M2 half's drain drawn on `in` instead of `out_i` | `tests/faults/mirror_drain_on_in.patch` | The mirror's LVS |
| The bit-0 segment of M3 shorted, in the netlist and the layout alike, so codes 2k and 2k + 1 inject the same current | `tests/faults/m3_bit0_shorted.patch` | The trim array's row `trim_array_steps`. The smallest step falls from 2.6% to 0 at its three corners. The model's gm3 + gm4 per code moves with it (41.83 nS at codes 0 and 1, 44.20 nS at codes 2 and 3, at tt), from a `model` run of the patched circuit |
| The two `vdd` stripes of the top cell given the use of a signal pin, as when the stripe list's use column is copied from the signal ports | `tests/faults/rx_vdd_use_signal.patch` | The `integration_lef_types` row: `lef_type_errors` is 1 at both positions, from an integration run of the patched copy. The grid still joins `vdd` by its name, so `unconnected_pins` stays 0 and only the types read back show the slip |
| The trim register's outputs in reversed bit order, t0 with t3 and t1 with t2 | `tests/faults/trim_reg_bit_order.patch` | The `register_code` row. Code 11 arrives as 13 (`code_error` 2) at tt, ss_cold and ff_hot, from a `register` run of the patched copy. `pad_change_pct` is then -0.027, -0.140 and +0.038 %, the last a negative output resistance |
| The DAC's code taken one place low in the trim register's word, so each DAC bit drives the next one up | `tests/faults/trim_reg_alc_bits.patch` | The `register_alc_code` row. Code 10 arrives as 20 at the pins (`alc_code_error` 10) at tt, from a `register` run of the patched copy, while the trim code and test mode still arrive |
| Bit 6 of the DAC given 32 units instead of 64, in the netlist and the layout alike, as if its group had been given bit 5's size | `tests/faults/alc_msb_half.patch` | The DAC's row `alc_dnl` in `signoff/alc.toml`: 42.4 LSB at code 64 and a falling step at its three corners. The current per code that the model takes from its DAC block bench moves with it. In an `alc_dnl` run of the patched copy at tt, which holds the DAC on the bias block with `in` at 0.84 V as that block bench does, code 64 gives 1.201 uA instead of 2.400 uA and full code 3.565 uA instead of 4.762 uA, under the 4 uA of `alc_full_scale` |

## Continuous integration

`.ci/run` checks the tools of the machine image, the kit and OpenROAD-flow-scripts. It then removes `build/layout` and `build/venv` and runs `make channel` first, so that the main job must draw the layouts and make the Python environment by itself as on a new clone, and prints the time it took. Then it runs `make test`, and `signoff run` on every configuration in `signoff/`, printing the time of each. At the end it prints `signoff/pending` and its own wall and CPU time.

On commit f9b27cc, in a clone with an empty HOME, every configuration ended in SIGNOFF PASS. `make channel` took 130 s, and the whole run took 17 minutes on 8 cores and 95.1 minutes of CPU time, 13.6 minutes of it in the channel's configuration. The `integration` bench took 74 s there, and the three planted faults of the channel, one of them an integration run, 104 s. The trim's 120 mismatch samples keep every core busy for the first 6 minutes, and the `step` bench, which starts after them, sets the tail of the channel's configuration.

On commit 04722cb, with the DAC drawn into the macro, `.ci/run` was stopped in the receiver's configuration after 30 minutes, and a later run of that commit took 6,134 s in the receiver's configuration alone. The causes and the changes that brought the run back within its time are in `doc/notes/alc-simulation-cost.md`. On commit dda1691, in a clone with an empty HOME, the receiver's configuration ended in SIGNOFF OPEN with the DAC's noise row as its only open item, the follower block's configuration failed (its loop deck at tt reached the poly model's false root in HSPICE compatibility mode, with the kit MOSFETs written as plain devices), and every other configuration ended in SIGNOFF PASS. `make channel` took 276 s, the receiver's configuration 1,947 s, and the whole run 44 minutes and 229.6 minutes of CPU time, against a budget of 30 minutes on 8 cores and 180 minutes. The next commit runs the block configurations outside that mode, and each of them then ended in SIGNOFF PASS when run alone (`signoff run signoff/NAME.toml`); no whole CI run covers that commit yet.

After a CI run, `python3 -m lumen.results build/signoff/receiver/spec/table.md --readme README.md --datasheet doc/datasheet.md` writes the run's table into both documents between their markers. The datasheet gets every row with its Source column, and the README only the rows whose text appears in `signoff/receiver.limits.toml`.
