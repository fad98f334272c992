# Athwart-Lumen photodiode receiver

Athwart-Lumen turns the current of a photodiode into a voltage that an ADC can sample. It is meant for the optical pulse channel of a wearable health sensor on SKY130. A pulse of 0.1 to 1.2 uA gives an output of about 0.11 to 0.66 V at typical, through a 500 kohm transimpedance, and the whole channel draws about 10 uA from a 1.62 to 1.98 V supply (the window and power rows of the specification table below, transistors of the whole extracted macro).

The transimpedance element is a PMOS current mirror. A flipped voltage follower holds the photodiode node `in` near 0.84 V and drives the mirror's gate, and the mirror's output current flows into a 500 kohm poly load. A follower buffers the load voltage for the ADC. The mirror's output conductance would make the output current depend on the output voltage, so two error-current devices, M3 and M4, sense 2/9 of the output and feed a current back into `in` that cancels it. M3 is a 4-bit array that you set once per part in production, so the trim procedure is part of the product.

```
 photodiode -> in --- fvf --g--> mirror M1:M2 --> out_i --+--> follower --> out (ADC, 5 pF)
 (20 pF)       ^                                          +--> load 500 kohm (off in test mode)
               |                                          +<-> trim_pad <-> pad
               +--- trim_array M3, M4 <-- out * 2/9 <------------------------ out
 bias --> pb, pc, nb, nc, vf, vfr to the blocks           t[3:0], test from the trim register
```

## Pins

The analog macro `rx` has these pins.

| Pin | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V |
| `vss` | supply | Ground, also the substrate |
| `in` | input | Photodiode cathode. The node is held near 0.84 V, and the photodiode's anode goes to `vss` |
| `out` | output | Output voltage for the ADC, 0.085 to 0.86 V, for a load of up to 5 pF |
| `pad` | analog | Test pad. In test mode it connects to the mirror output, and the tester forces it and reads its current |
| `t0` to `t3` | input | Trim code, CMOS levels, from the trim register |
| `test` | input | Test mode when high. The load is switched off and `pad` is connected |

The macro is 235 by 191 um. Every pin lies on the outline, and `make layout` writes its LEF (`build/layout/rx.lef`) beside its GDS. The positions below are the pin shapes of that LEF, with the origin at the lower-left corner.

| Pin | Edge | Layer | Position (um) |
|---|---|---|---|
| `in` | left | metal4 | y = 90.83 |
| `out` | right | metal4 | y = 85.90 |
| `vss` | bottom | metal2 | x = 0 to 25.3, the outer ring |
| `vdd` | bottom | metal3 | x = 15.0, from the inner ring |
| `t3`, `t2`, `t1`, `t0` | bottom | metal3 | x = 44.56, 50.92, 54.10, 56.26 |
| `test` | bottom | metal3 | x = 94.00 |
| `pad` | bottom | metal3 | x = 99.41 |

A vss ring on metal2 runs along the outline and a vdd ring 3 um inside it, so you can also reach either supply on any side. The top cell's own wires use metal3 and metal4 over the blocks, and the four MIM capacitors use metal3 and metal4 inside the bias and the follower, so you must not route over the macro on metal3 or metal4. Keep digital lines away from `in` on the left edge, because `in` carries the photodiode's current unamplified.

![Layout of the macro](layout_rx.png)

The trim register `trim_reg` is delivered as synthesizable SystemVerilog (`rtl/trim_reg.sv`). You place it with your own logic and connect `trim[3:0]` and `test` to the macro's pins of the same names.

| Port | Direction | Function |
|---|---|---|
| `clk` | input | Shift clock, up to 10 MHz, rising edge |
| `rst_n` | input | Asynchronous reset, active low, to code 8 with `test` low |
| `sdi` | input | Serial data, `test` first and `t0` last |
| `latch` | input | Applies the shifted word at a rising edge of `clk` while high |
| `sdo` | output | Oldest bit of the shift register, to read a word back |
| `trim[3:0]` | output | Trim code to `t3` to `t0` |
| `test` | output | Test mode to `test` |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Input current | 0.1 to 1.2 uA, photodiode of 20 pF |
| Output load | 5 pF |
| Trim | Once per part, at 1.8 V and 27 C |

## Specification

Every row below holds at the three corners of the specification unless the row names its own: tt (1.8 V, 27 C, typical passives), ss_cold (ss, 1.62 V, 0 C, high passives) and ff_hot (ff, 1.98 V, 70 C, low passives). The source column says what made each figure. "Transistors, macro extracted" means the whole channel in ngspice from one flat extraction of the drawn macro, wiring capacitance included. Rows marked as stretch are goals that are printed and gate nothing.

The table is the `spec/table.md` of `.ci/run` on a clean clone of commit 243760c with an empty HOME, on 2026-12-26. The yield and mismatch rows used 40 fixed-seed mismatch samples at each of their corners.

<!-- results table: written by python3 -m lumen.results -->
| Row | Limit | Worst | Unit | Where | Source | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| Settled pulse transimpedance, 0.1 to 1.2 uA, typical | at least 450, at most 550 | 498.09 | kohm | tt | transistors, macro extracted | 498.09 | 498.09 | met |
| Settled pulse transimpedance, 0.1 to 1.2 uA | at least 375, at most 625 | 381.2 | kohm | ff_hot | transistors, macro extracted | 381.2 | 614.6 | met |
| Deviation from the best-fit line, 0.1 to 1.2 uA, after trim (% of full scale) | at most 0.3 | 0.17883 | % | ss_cold | transistors, macro extracted | 0.10979 | 0.17883 | met |
| Output current change, pad forced 0.1 to 0.7 V, 1 uA, after trim | at most 0.5 | 0.33226 | % | ss_cold | transistors, macro extracted | 0.15088 | 0.33226 | met |
| Output conductance at the trimmed code (positive output resistance) | at least 0 | 2.1781 | nS | ff_hot | transistors, macro extracted | 2.1781 | 4.926 | met |
| Output current change at the reset code, printed only | no limit | 0.17231 | % | tt | transistors, macro extracted | 0.095199 | 0.28939 | measured (stretch) |
| Output conductance at the reset code, printed only | no limit | 2.2041 | nS | tt | transistors, macro extracted | 0.97817 | 4.084 | measured (stretch) |
| Share of 40 mismatch samples that meet the flat row after the trim procedure | at least 0.95 | 1 |  | tt, mean of 40 samples | transistors, macro extracted | 1 | 1 | met |
| Output resistance of at least 1 Gohm after trim | at least 0, at most 1 | 3.4259 | nS | tt | transistors, macro extracted | 3.4259 | 3.4259 | missed (stretch) |
| Input-referred noise, 1 Hz to 10 kHz, 1 uA, photodiode shot noise excluded | at most 200 | 191.21 | pA | ff_hot | transistors, macro extracted | 151.94 | 191.21 | met |
| Input-referred noise goal | at most 150 | 191.21 | pA | ff_hot | transistors, macro extracted | 151.94 | 191.21 | missed (stretch) |
| -3 dB bandwidth at 1 uA with 20 pF | at least 100 | 112.2 | kHz | ff_hot | transistors, macro extracted | 112.2 | 128.64 | met |
| Overshoot of a 20% input step with 20 pF, worst code | at most 5 | 0.00057126 | % | ss_cold | transistors, macro extracted | 0.00013103 | 0.00057126 | met |
| Swing back past the final value after the first peak, worst code | at most 1 | 0.00016271 | % | tt | transistors, macro extracted | 0 | 0.00016271 | met |
| Follower phase margin with its 5 pF load | at least 55 | 68.309 | deg | ff_hot | transistors, macro extracted | 68.309 | 82.451 | met |
| Input-stage loop phase margin with 20 pF, 0.1 and 1.2 uA | at least 55 | 72.946 | deg | ss_cold | transistors, macro extracted | 72.946 | 81.769 | met |
| Bias current after a supply ramp from zero, as a share of its running value | at least 95 | 98.349 | % | ss_cold | transistors, macro extracted | 98.349 | 99.302 | met |
| Supply rejection at 1 kHz, 1 uA, with 20 pF | at least 40 | 48.32 | dB | ss_cold | transistors, macro extracted | 48.32 | 49.169 | met |
| Supply current at 1 uA of input | at most 12 | 10.22 | uA | tt | transistors, macro extracted | 10.22 | 10.22 | met |
| Model against transistors on the post-trim current change (percentage points) | at most 0.1 | 0.0041554 | pp | ss_cold | model and transistors | 0.001661 | 0.0041554 | met |
| Self-checking bench mismatches | at most 0 | 0 |  | tt | RTL in Icarus | 0 | 0 | met |
| Unknown output bits after reset | at most 0 | 0 |  | tt | RTL in Icarus | 0 | 0 | met |
| Routing and DRC violations of the trim register | at most 0 | 0 |  | tt | routed register | 0 | 0 | met |
| Setup slack, slow corner, 5% derate | at least 0 | 41.953 | ns | tt | routed register | 41.953 | 41.953 | met |
| Hold slack, slow corner, 5% derate | at least 0 | 1.6566 | ns | tt | routed register | 1.6566 | 1.6566 | met |
| Setup slack, fast corner, 5% derate | at least 0 | 43.963 | ns | tt | routed register | 43.963 | 43.963 | met |
| Hold slack, fast corner, 5% derate | at least 0 | 0.3926 | ns | tt | routed register | 0.3926 | 0.3926 | met |
| Overshoot of the rising full-scale edge, 0.1 to 1.2 uA with 20 pF, as a share of the step | at most 5 | 0.00041216 | % | ss_cold | transistors, macro extracted | 2.5098e-05 | 0.00041216 | met |
| Undershoot of the falling full-scale edge, 1.2 to 0.1 uA with 20 pF, as a share of the step | at most 5 | 0.99125 | % | ss_cold | transistors, macro extracted | 3.5997e-06 | 0.99125 | met |
| Lowest output over the full-scale pulse above the 85 mV floor of the follower window | at least 0 | 0.022949 | V | ss_cold | transistors, macro extracted | 0.022949 | 0.031852 | met |
| Time for the output to settle within 0.5% of the rising full-scale step, 0.1 to 1.2 uA with 20 pF | at most 20 | 11.05 | us | ss_cold | transistors, macro extracted | 8.6549 | 11.05 | met |
| Time for the output to settle within 0.5% of the falling full-scale step, 1.2 to 0.1 uA with 20 pF, the slew-limited edge | at most 20 | 15.13 | us | ss_cold | transistors, macro extracted | 12.649 | 15.13 | met |
| Settled pulse transimpedance, 0.1 to 1.2 uA, every one of 40 mismatch samples | at least 375, at most 625 | 622.03 | kohm | ss_cold sample 15 | transistors, macro extracted | 378.45 | 622.03 | met |
| Share of 40 mismatch samples whose reset code already meets the flat row, printed only | no limit | 1 |  | tt, mean of 40 samples | transistors, macro extracted | 0.95 | 1 | measured (stretch) |
| Top-cell wiring on in beyond the blocks' own extractions, beside the photodiode's 20 pF | at most 100 | 16.658 | fF | tt | extracted layout | 16.658 | 16.658 | met |
| Top-cell wiring on g beyond the blocks' own extractions, part of the input stage's compensation | at most 50 | 6.3209 | fF | tt | extracted layout | 6.3209 | 6.3209 | met |
| Top-cell wiring on out_i beyond the blocks' own extractions, which sets the pole at the load | at most 50 | 19.53 | fF | tt | extracted layout | 19.53 | 19.53 | met |
| Top-cell wiring on out beyond the blocks' own extractions, beside the 5 pF ADC load | at most 100 | 23.68 | fF | tt | extracted layout | 23.68 | 23.68 | met |
| Output at 0.1 uA above the 85 mV floor of the follower window | at least 0 | 0.027091 | V | tt | transistors, macro extracted | 0.027091 | 0.032302 | met |
| Output at 1.2 uA below the 0.86 V top of the follower window | at least 0 | 0.06928 | V | ss_cold | transistors, macro extracted | 0.06928 | 0.3234 | met |
| Follower error at both ends of the output range | at most 0.5 | 0.13182 | mV | ff_hot | transistors, macro extracted | 0.039599 | 0.13182 | met |
| M3 and M4 in triode at 1.2 uA with 70 mV to spare | at least 0 | 0.050869 | V | ss_cold | transistors, macro extracted | 0.050869 | 0.33597 | met |
| Output conductance of M1 against M2 at 1 uA | at most 4 | 1.4604 | nS | ss_cold | transistors, macro extracted | 0.26456 | 1.4604 | met |
| Sink above saturation at 1.2 uA | at least 0 | 0.13236 | V | ss_cold | transistors, macro extracted | 0.13236 | 0.14985 | met |
| Fold device above saturation at 1.2 uA | at least 0 | 0.38179 | V | ss_cold | transistors, macro extracted | 0.38179 | 0.78268 | met |
| Code at the array's pins after writing code 11 through the trim register, difference from 11 | at most 0 | 0 |  | tt | transistors, macro extracted, with the RTL in Icarus | 0 | 0 | met |
| Test mode entered and left through the trim register, count of the two that failed | at most 0 | 0 |  | tt | transistors, macro extracted, with the RTL in Icarus | 0 | 0 | met |
<!-- end of results table -->

## Trim

A part is trimmed once, at 1.8 V and 27 C, with 1 uA of light or of bench current at `in`.

1. Write each code with `test` high through the trim register and latch it. The load is then off and `pad` is connected to the mirror output.
2. At each of the 16 codes, force `pad` from 0.1 to 0.7 V in 13 steps of 50 mV through a probe of about 1 kohm, and read the pad current at each step.
3. Run the procedure on these 208 records. It fits the array to the slopes of codes 0 and 15 between 0.1 and 0.7 V, predicts the highest code whose output conductance stays at least 0.65 of the array's span inside the positive side, and judges that code over all 13 steps by its smallest local slope. It moves at most two codes, down while the output conductance is negative, and up while the current change is over 0.5% and the code above keeps the output conductance positive.
4. Write the chosen code with `test` low and latch it. Store the code in your non-volatile memory and write it again after every reset, because reset gives code 8.

The procedure is `lumen/trim.py`. From a table of records it prints the code and its figures:

```
python3 -m lumen.trim --records records.csv
```

The table has the header `code,vpad,ipad`, one record a line, the pad current in A out of the pad. Lines that begin with `#` are comments, and the order of the records does not matter.

| Exit | Meaning |
|---|---|
| 0 | Trimmed. The code, `flat_pct` and `gout_ns` are printed |
| 1 | Rejected. The array does not act, or no code leaves a positive output conductance and a current change of at most 0.5%. The reason goes to stderr |
| 2 | Records refused. A record is missing, repeated, not a number, outside 0.5 to 2 uA, or more than 10% from the median of its code |

A rejected part must not ship, because its output resistance is negative or its current change is over the limit at some point of the output range.

## Transimpedance over temperature

The load is a res_xhigh_po resistor, and the transimpedance follows it. The kit's model gives its body a temperature coefficient (tc1 = -1.47e-3 - 5e-7 rs per C, tc2 = 2.7e-6 per C squared, about 25 C, with rs the sheet resistance of 2000 ohm per square at typical) that ngspice drops, so every bench of this macro scales the poly lengths itself. By that model the transimpedance moves with temperature as follows, at a fixed sheet resistance.

| Temperature | Change from 27 C |
|---|---|
| 0 C | +6.9% |
| 27 C | 0 |
| 70 C | -10.1% |

This is -0.25% per C near 27 C. With the sheet resistances of the corners the change is -9.5% at 70 C (1700 ohm per square, ff_hot) and +7.3% at 0 C (2300 ohm per square, ss_cold). The corner figures in the table include it. If your ADC reference does not track the poly, you must calibrate the gain at your operating temperature or measure the temperature.

## Yield

The rows with 40 fixed-seed mismatch samples at each corner give the yield, from the same run as the specification table.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trimmed parts that meet the flat row and keep a positive output resistance | 40 of 40 | 40 of 40 | 40 of 40 |
| Parts whose reset code 8 already meets the flat row (untrimmed) | 40 of 40 | 40 of 40 | 38 of 40 |
| Transimpedance over the samples (kohm) | not run | 608.4 to 622.0 | 378.5 to 384.7 |

The transimpedance stays inside 375 to 625 kohm in every sample, by 0.47% at ss_cold and 0.92% at ff_hot. These two corners put the load's sheet resistance and temperature at opposite ends, and the spread within a corner (sigma 0.4 to 0.6%) comes mostly from the mismatch of M1 against M2. A system that needs a tighter gain must calibrate it.

## Model

`lumen/model.py` describes the channel with the equations of its blocks, fitted to block testbenches at the corner in hand. It gives the output conductance per code, gout(code) = go2 - A r (gm3(code) + gm4) / (1 + g_vr R_vr), the pad current, the transimpedance, the loop poles and the noise density, and it can stand in for the tester in the trim procedure. At the code that the transistor trim chose, it agrees with the transistors on the signed current change from 0.1 to 0.7 V within 0.0042 percentage point at the worst corner, ss_cold (limit 0.1), in the specification table's run. Its bandwidth lies within 5% of the transistors' at the three corners, and its noise within 2%.

A 4 s record on the model, with pulses of 0.5 uA at 100 Hz and an ambient photocurrent that steps from 0.1 to 0.6 uA halfway, keeps every pulse inside the output window at the three corners. The pulse gain falls across the ambient step by 0.03% at ff_hot to 0.10% at ss_cold. Without the noise the fall is 0.02% to 0.09%, so most of it comes from the bend of the output conductance along the output range, and you should expect it when the ambient light moves the output's baseline. The pulse-to-pulse spread from noise is 0.07% to 0.09%. The figures come from `make record` on commit ad120c8 (`doc/pulse_record.md`), from the model with its parameters taken from the extracted core.

![Long pulse record on the model](plot_pulse_record.png)

## Full-scale settling

A full-scale pulse from 0.1 to 1.2 uA and back settles to 0.5% of its step in the times below, from the `pulse` rows of the specification table's run. The falling edge is the slower, because the gate `g` slews up on the 0.6 uA fold source. A project row holds both at 20 us at every corner.

| Edge | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rising (us) | 8.65 | 11.05 | 9.07 |
| Falling (us) | 12.65 | 15.13 | 12.78 |

## Whole macro against its schematic

At tt the small-signal figures of the flat extraction of the drawn macro and of the schematics alone differ by at most 1.6%, and the full-scale settling is 6 to 11% slower on the extracted macro. The extracted column comes from the specification table's run, and the schematic column from `signoff sim signoff/receiver.toml BENCH --corner tt --schematic --samples 0` on the same commit.

| Figure | Schematic | Macro extracted |
|---|---|---|
| Transimpedance (kohm) | 498.08 | 498.09 |
| Input noise, 1 Hz to 10 kHz (pA) | 167.46 | 167.35 |
| -3 dB bandwidth (kHz) | 126.75 | 124.78 |
| Input-stage loop phase margin (deg) | 77.77 | 77.76 |
| Follower phase margin (deg) | 74.70 | 75.87 |
| Supply rejection at 1 kHz (dB) | 49.59 | 48.96 |
| Supply current (uA) | 10.13 | 10.22 |
| Full-scale settling, rising and falling (us) | 7.79, 11.95 | 8.65, 12.65 |

The wiring slows the full-scale edges most. The top cell adds 16.7 fF to `in`, 6.3 fF to `g`, 19.5 fF to `out_i` and 23.7 fF to `out` beyond the blocks' own wiring (the `wiring` rows, budgets 100, 50, 50 and 100 fF).

## Area

The macro's drawn area is the `rx.area_um2` figure of the specification table's run, and the blocks' areas are the `area_um2` figures of their own configurations in the same run.

| Cell | Area (um2) |
|---|---|
| Bias | 6125 |
| FVF input stage | 8957 |
| Mirror M1:M2 | 1711 |
| Trim array M3, M4 and divider | 1489 |
| Load | 3257 |
| Follower | 10119 |
| Trim pad | 121 |
| Macro `rx`, 235 x 191 um | 44885 |

The blocks cover 31,760 um2, and the supply rings and the wiring channels take the rest, inside the floorplan's budget of about 50,000 um2. The trim register took 21 standard cells before buffering in the OpenROAD flow on a 60 by 60 um die.

## Curves

The curves below come from `make plots` at tt on the whole extracted macro, on the circuit of commit 243760c. `doc/plots.md` names the command behind each.

![Transfer curve and its deviation from the best-fit line](plot_transfer.png)

The transfer curve at the trimmed code 5 deviates from its best-fit line by at most 0.110% of full scale, and the line's slope is 497.7 kohm.

![Pad current against pad voltage at several codes](plot_pad_current.png)

In test mode the pad current falls with the pad voltage at low codes (positive output resistance) and rises at code 15 (negative). The trim procedure chose code 5, at which the current changes by 0.233% peak to peak from 0.1 to 0.7 V.

![Input-referred noise spectrum](plot_noise.png)

The input-referred noise at 1 uA is 167.4 pA rms from 1 Hz to 10 kHz at code 8, with the thermal noise of every poly resistor counted. The spectrum flattens near 1.5 pA/sqrt(Hz) above about 1 kHz, and that floor gives most of the figure. The dashed line is the load's own 4kT/RL (495 kohm), one of the poly terms that the bench adds, because the kit's poly resistor is silent in ngspice's noise analysis.

![Response to a 20% input step at several codes](plot_step.png)

A step from 1.0 to 1.2 uA and back settles without ringing at every code, with at most 0.00013% overshoot at tt.

![Layout of the bias](layout_bias.png)
![Layout of the FVF](layout_fvf.png)
![Layout of the mirror](layout_mirror.png)
![Layout of the trim array](layout_trim_array.png)
![Layout of the load](layout_load.png)
![Layout of the follower](layout_follower.png)
![Layout of the trim pad](layout_trim_pad.png)

The blocks are shown at their own scales, written by `make pictures` from the GDS that `make layout` draws. The macro's picture is under Pins.
