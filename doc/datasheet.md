# Athwart-Lumen photodiode receiver

Athwart-Lumen turns the current of a photodiode into a voltage that an ADC can sample. It is meant for the optical pulse channel of a wearable health sensor on SKY130. A pulse of 0.1 to 1.2 uA gives an output of about 0.11 to 0.66 V at typical, through a 500 kohm transimpedance, and the whole channel draws about 10 uA from a 1.62 to 1.98 V supply with the ambient-light DAC disabled, as after reset, and 1.7 uA more at tt with it enabled, beyond the current that the DAC delivers into `in` (the window and power rows of the specification table below and the DAC's standing current in its table under Ambient-light cancellation, transistors of the whole extracted macro).

The transimpedance element is a PMOS current mirror. A flipped voltage follower holds the photodiode node `in` near 0.84 V and drives the mirror's gate, and the mirror's output current flows into a 500 kohm poly load. A follower buffers the load voltage for the ADC. The mirror's output conductance would make the output current depend on the output voltage, so two error-current devices, M3 and M4, sense 2/9 of the output and feed a current back into `in` that cancels it. M3 is a 4-bit array that you set once per part in production, so the trim procedure is part of the product.

```
 photodiode -> in --- fvf --g--> mirror M1:M2 --> out_i --+--> follower --> out (ADC, 5 pF)
 (20 pF)       ^ ^                                        +--> load 500 kohm (off in test mode)
               | |                                        +<-> trim_pad <-> pad
               | +--- trim_array M3, M4 <-- out * 2/9 <---------------------- out
               +----- alc, ambient-light DAC, 7 bits, 4.3 to 5.8 uA full scale
 bias --> pb, pc, nb, nc, vf, vfr to the blocks    t[3:0], test, alc_en, a[6:0] from the register
```

## Blocks

The circuit is hand-written SPICE on the kit's devices, one block a file in `spice/`, with the top level `rx` in `spice/rx.spice`. Every block and the top cell are drawn (see Layout and area).

| Block | Ports | Contents |
|---|---|---|
| `bias` | vdd vss pb pc nb nc vf vfr | Weak-inversion beta multiplier (0.15 uA, PTAT) with start-up, PMOS cascode gate `pc`, NMOS reference `nb`, fold gate `nc`, and the follower gates `vf` and `vfr` (0.1 V above `vf`, for the replica follower) from one resistor string |
| `fvf` | vdd vss in g vr pb pc nb nc vf vfr | Follower M1b (1.5 uA, well on `in`), fold device, sink, 0.6 uA fold source, cascoded cancel source, replica follower making `vr` (well on `vr`), 13.5 pF with a 75 kohm zero at `g` |
| `mirror` | vdd in g out_i | M1 and M2 as lvt 10/20 halves placed ABBA, with dummies |
| `trim_array` | vdd vss in vr out t0 t1 t2 t3 | Divider with `sense` at 2/9 of `out` (3 Mohm), M3 as 28 segments of 0.42/2.975 um with shorting switches and drivers, fixed M4 of 21 segments of 0.42/10 um |
| `load` | top vss en | 500 kohm res_xhigh_po in six 2.85/115.27 um segments, with a switch to ground |
| `follower` | vdd vss inp inn out pb | Two-stage Miller OTA with a PMOS-input folded-cascode first stage and a class-AB output stage |
| `trim_pad` | vdd vss out_i pad test load_en | Transmission gate from `out_i` to `pad`, `load_en` = not `test` |
| `alc` | vdd vss in en a0 to a6 pb | Ambient-light DAC: 127 current units of three lvt 0.5/20 in series, binary weighted into `in` through series switches and cascodes, copied from a 32-unit reference diode that carries Vgs over R of its own self-biased reference (1.3 uA), off with `en` low |
| `rx` | vdd vss in out pad t0 t1 t2 t3 test alc_en a0 to a6 | The channel, the top cell |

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
| `alc_en` | input | Ambient-light DAC enabled when high, CMOS level, from the trim register |
| `a0` to `a6` | input | DAC code, `a0` the least significant bit, CMOS levels, from the trim register |

The macro is 419 by 191 um, and every pin lies on its outline. The supplies are full-height metal4 stripes at both side edges, `in` leaves the left edge and `out` the right edge on metal3, and `pad`, `t0` to `t3`, `test`, `alc_en` and `a0` to `a6` leave the bottom edge on metal4. Integration gives the LEF's pin shapes and how a digital flow places and powers the macro. Keep digital lines away from `in` on the left edge, because `in` carries the photodiode's current unamplified.

![Layout of the macro](layout_rx.png)

## Trim register

The trim register `trim_reg` is delivered as synthesizable SystemVerilog (`rtl/trim_reg.sv`), a 13-bit serial register. It holds the trim code and the test mode, which the tester writes in production, and the code and enable of the ambient-light DAC, which the host writes in use. You place it with your own logic and connect `trim[3:0]`, `test`, `alc_en` and `alc[6:0]` to the macro's pins `t3` to `t0`, `test`, `alc_en` and `a6` to `a0`.

| Port | Direction | Function |
|---|---|---|
| `clk` | input | Shift clock, up to 10 MHz, rising edge |
| `rst_n` | input | Asynchronous reset, active low, to the reset word below |
| `sdi` | input | Serial data, `alc_en` first and `t0` last |
| `latch` | input | Applies the shifted word at a rising edge of `clk` while high |
| `sdo` | output | Oldest bit of the shift register, the word's top bit, to read a word back |
| `trim[3:0]` | output | Trim code to `t3` to `t0` |
| `test` | output | Test mode to `test`, which switches the load off and connects `pad` |
| `alc_en` | output | DAC enable to `alc_en` |
| `alc[6:0]` | output | DAC code to `a6` to `a0`, `alc[0]` the least significant bit |

The word is `{alc_en, alc[6:0], test, trim[3:0]}`, and you send it most significant bit first.

| Word bits | Field | Reset value |
|---|---|---|
| 12 | `alc_en` | 0, DAC off |
| 11 to 5 | `alc[6:0]` | 0 |
| 4 | `test` | 0, normal mode |
| 3 to 0 | `trim[3:0]` | 8 |

You change `sdi` on the falling edge of `clk` and the register takes it on the rising edge, so a word takes 13 clock cycles to shift and one more to apply. While you shift, the outputs keep the word applied last. To apply the new word, hold `latch` high over one rising edge. On that edge the shift register is copied to the outputs and does not shift, so `sdi` is ignored. The word stays in the shift register, and the 13 bits that you see on `sdo` before each rising edge of the next word are that word, `alc_en` first.

Reset sets the shift register and the outputs to the reset word, 13'b0_0000000_0_1000 (0x0008). That is trim code 8, the code at which an untrimmed part runs, with `test` low and the DAC off at code 0. `rst_n` acts at once, and you should release it on a falling edge of `clk`. A change of the DAC code alone still rewrites the whole word, so you send the trim code and `test` again with it. The register's testbenches, its flow and its timing are described in `doc/verification.md`.

## Integration

You place `rx` as a hard macro of class BLOCK from its LEF and merge its GDS into your final layout. `make layout` writes both (`build/layout/rx.lef` and `build/layout/rx.gds`), the LEF by Magic from the same top cell. The pins below are the LEF's, with the origin at the macro's lower-left corner.

| Pin | Direction | Use | Layer | Shape and position (um) |
|---|---|---|---|---|
| `vss` | INOUT | GROUND | metal4 | Two stripes, x = 0 to 2 and 417 to 419, full height |
| `vdd` | INOUT | POWER | metal4 | Two stripes, x = 3 to 5 and 414 to 416, full height |
| `in` | INPUT | ANALOG | metal3 | Left edge, centred at y = 90.78, 0.6 wide, x = 0 to 6.84 |
| `out` | OUTPUT | ANALOG | metal3 | Right edge, centred at y = 86.02, 0.6 wide, x = 412.66 to 419 |
| `alc_en`, `a0` to `a6` | INPUT | SIGNAL | metal4 | Bottom edge, centred at x = 152.26, 155.02, 157.78, 161.46, 164.22, 167.90, 170.66 and 174.34, 0.4 wide, y = 0 to 6.04 |
| `t3`, `t2`, `t1`, `t0` | INPUT | SIGNAL | metal4 | Bottom edge, centred at x = 228.62, 235.06, 237.82 and 240.58, 0.4 wide, y = 0 to 6.04 |
| `test` | INPUT | SIGNAL | metal4 | Bottom edge, centred at x = 278.30, 0.4 wide, y = 0 to 6.04 |
| `pad` | INOUT | ANALOG | metal4 | Bottom edge, centred at x = 283.82, 0.4 wide, y = 0 to 6.04 |

Each pin is reached along its layer's routing direction on sky130hd (metal3 horizontal, metal4 vertical), and its centre lies on the platform's track of its layer measured from the macro's origin (metal3 at 0.34 um plus a multiple of 0.68 um, metal4 at 0.46 um plus a multiple of 0.92 um). The pins therefore stay on your tracks when you place the macro in R0 with its origin x a multiple of 0.92 um and its origin y a multiple of 0.68 um from the die's origin. The bottom pins are at least three metal4 tracks apart. Only R0 has been run.

### Power grid

Each supply is two metal4 stripes over the sides of the macro's own metal2 rings, `vss` at the outside and `vdd` inside it, joined to the rings every 5 um. The macro has no metal5, so the horizontal metal5 straps of a stock grid cross all four stripes wherever the macro lands, and the platform's macro grid drops a via stack from metal5 to metal4 at each crossing. On sky130hd the straps are 1.6 um wide every 27.2 um for each net, which gives every stripe about seven connections. The platform's global connections match only `VDD`, `VPWR`, `VSS` and `VGND`, so you must add the macro's own before the grid is built, as `flow/chip/pdn.tcl` does:

```
add_global_connection -net {VDD} -inst_pattern {^u_rx$} -pin_pattern {^vdd$} -power
add_global_connection -net {VSS} -inst_pattern {^u_rx$} -pin_pattern {^vss$} -ground
```

In the integration run below the macro's supplies share one net with the standard cells. A chip should give `vdd` a supply of its own, because the receiver's supply rejection (the `psrr` row, at least 40 dB at 1 kHz) is all that stands between the logic's supply noise and the output.

### Halo and free layers

The LEF obstructs metal1 to metal4 where the macro holds metal on them, which is metal2 over the whole macro and metal3 and metal4 over all of it except the pins and the free margins beside the stripes. Metal5 is free over the macro and must stay free of your own wiring, because the grid's straps must cross the stripes there. Keep signal routes off the macro on every layer. In the integration run no signal wire crosses the macro's outline except to reach a pin.

The platform's macro grid keeps a halo of 2 um around the macro, and the run sets `MACRO_PLACE_HALO` to 2 um to match it. A standard-cell row beside the macro that is narrower than 14 um gets no tap cells, so leave either no row or a wide one. The run leaves 30.8 um on the left and 18.4 um on the right. Its origin x of 38.64 um also keeps the core grid's metal4 straps below the macro at least 1.96 um from every bottom pin. In a trial with the origin at x = 30.36 um the grid drew a narrowed strap beside the macro and reported seven crossings without a via (PDN-0110), so read the grid's log for that warning when you move the macro.

### Analog nets

`in`, `out` and `pad` must each be a plain wire from the macro pin to its destination, with no standard cell on it. `in` is the photodiode's cathode, held near 0.84 V by the input stage with 20 pF on it, and the signal is its current of 0.1 to 1.2 uA. A buffer there would hold the node at a logic level and feed the receiver its own leakage and switching charge. `out` is an analog voltage of 0.085 to 0.86 V for an ADC, which a buffer would turn into a logic level, and `pad` is the tester's analog path in test mode. The stock flow buffers every port of a design unless `DONT_BUFFER_PORTS` is set, and no violation count shows a buffer on an analog net. The integration run therefore sets `DONT_BUFFER_PORTS = 1`, marks the three nets with `set_dont_touch`, places each die pin in line with its macro pin, and counts the standard-cell pins on every net that reaches an analog pin of the macro.

### Integration run

`make chip` runs the `integration` bench of CI (`python3 -m lumen.integration`). It takes the stock OpenROAD flow on sky130hd through a top `rx_chip` (`flow/chip/rx_chip.sv`) that holds `trim_reg` and `rx`, the macro as a black box read from its LEF and its GDS merged into the final layout. The register's `trim[0]` to `trim[3]` and `test` drive `t0` to `t3` and `test`, and `in`, `out` and `pad` are pins of the 300 by 280 um die. `flow/chip/macro.tcl` places the macro in R0, refuses it if a pin lands off its track, and places the analog die pins. The run is repeated with the macro's origin at (38.64, 40.80) um and at (38.64, 54.40) um, 13.6 um apart (half the metal5 strap pitch), so that the straps cross the stripes at different heights. The figures below come from the `integration` run of `.ci/run` on commit f9b27cc, on the macro's LEF and GDS.

| Figure | Origin (38.64, 40.80) um | Origin (38.64, 54.40) um | Row, limit |
|---|---|---|---|
| Router DRC violations | 0 | 0 | `integration_route_drc`, at most 0 |
| Nets that break the antenna rule | 0 | 0 | `integration_antenna`, at most 0 |
| KLayout DRC items of the merged GDS (platform deck) | 0 | 0 | `integration_klayout_drc`, at most 0 |
| Macro pins left unconnected, the supplies included | 0 | 0 | `integration_unconnected`, at most 0 |
| Standard-cell pins on nets of the analog pins | 0 | 0 | `integration_analog_cells`, at most 0 |
| Pins read back from the LEF with another use or direction | 0 | 0 | `integration_lef_types`, at most 0 |

Each analog net is one straight wire from its die pin to its macro pin (`in` and `out` on metal3, `pad` on metal4), and every supply stripe receives seven via stacks from the metal5 straps at both positions. The picture shows the routed chip with the macro at its lower position, the metal5 straps across it and the register below its bottom pins.

![Integration run with the macro at its lower position](layout_chip.png)

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Input current | 0.1 to 1.2 uA, photodiode of 20 pF |
| Output load | 5 pF |
| Trim | Once per part, at 1.8 V and 27 C |

## Specification

Every row below is judged at the three corners of the specification unless the row names its own, and its Status column says whether it holds: tt (1.8 V, 27 C, typical passives), ss_cold (ss, 1.62 V, 0 C, high passives) and ff_hot (ff, 1.98 V, 70 C, low passives). The source column says what made each figure. "Transistors, macro extracted" means the whole channel in ngspice from one flat extraction of the drawn macro, wiring capacitance included. Rows marked as stretch are goals that are printed and gate nothing.

The table is the `spec/table.md` of `.ci/run` on a clean clone of commit dda1691 with an empty HOME, on 2026-12-26, the last whole CI run, in which the receiver's configuration ended in SIGNOFF OPEN with the DAC's noise row its only open item. The yield and mismatch rows used 40 fixed-seed mismatch samples at each of their corners.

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
| Overshoot of the rising full-scale edge, 0.1 to 1.2 uA with 20 pF, as a share of the step | at most 5 | 0.00041247 | % | ss_cold | transistors, macro extracted | 2.1498e-05 | 0.00041247 | met |
| Undershoot of the falling full-scale edge, 1.2 to 0.1 uA with 20 pF, as a share of the step | at most 5 | 0.97829 | % | ss_cold | transistors, macro extracted | 3.6268e-06 | 0.97829 | met |
| Lowest output over the full-scale pulse above the 85 mV floor of the follower window | at least 0 | 0.022957 | V | ss_cold | transistors, macro extracted | 0.022957 | 0.031965 | met |
| Time for the output to settle within 0.5% of the rising full-scale step, 0.1 to 1.2 uA with 20 pF | at most 20 | 11.079 | us | ss_cold | transistors, macro extracted | 8.6109 | 11.079 | met |
| Time for the output to settle within 0.5% of the falling full-scale step, 1.2 to 0.1 uA with 20 pF, the slew-limited edge | at most 20 | 15.144 | us | ss_cold | transistors, macro extracted | 12.651 | 15.144 | met |
| Settled pulse transimpedance, 0.1 to 1.2 uA, every one of 40 mismatch samples | at least 375, at most 625 | 379.23 | kohm | ff_hot sample 31 | transistors, macro extracted | 379.23 | 620.73 | met |
| Share of 40 mismatch samples whose reset code already meets the flat row, printed only | no limit | 1 |  | tt, mean of 40 samples | transistors, macro extracted | 0.975 | 1 | measured (stretch) |
| Top-cell wiring on in beyond the blocks' own extractions, beside the photodiode's 20 pF | at most 100 | 33.385 | fF | tt | extracted layout | 33.385 | 33.385 | met |
| Top-cell wiring on g beyond the blocks' own extractions, part of the input stage's compensation | at most 50 | 6.8068 | fF | tt | extracted layout | 6.8068 | 6.8068 | met |
| Top-cell wiring on out_i beyond the blocks' own extractions, which sets the pole at the load | at most 50 | 19.745 | fF | tt | extracted layout | 19.745 | 19.745 | met |
| Top-cell wiring on out beyond the blocks' own extractions, beside the 5 pF ADC load | at most 100 | 25.457 | fF | tt | extracted layout | 25.457 | 25.457 | met |
| Output at 0.1 uA above the 85 mV floor of the follower window | at least 0 | 0.027083 | V | tt | transistors, macro extracted | 0.027083 | 0.032363 | met |
| Output at 1.2 uA below the 0.86 V top of the follower window | at least 0 | 0.069325 | V | ss_cold | transistors, macro extracted | 0.069325 | 0.32336 | met |
| Follower error at both ends of the output range | at most 0.5 | 0.13166 | mV | ff_hot | transistors, macro extracted | 0.039606 | 0.13166 | met |
| M3 and M4 in triode at 1.2 uA with 70 mV to spare | at least 0 | 0.052248 | V | ss_cold | transistors, macro extracted | 0.052248 | 0.33548 | met |
| Output conductance of M1 against M2 at 1 uA | at most 4 | 1.4773 | nS | ss_cold | transistors, macro extracted | 0.26365 | 1.4773 | met |
| Sink above saturation at 1.2 uA | at least 0 | 0.13229 | V | ss_cold | transistors, macro extracted | 0.13229 | 0.15003 | met |
| Fold device above saturation at 1.2 uA | at least 0 | 0.38181 | V | ss_cold | transistors, macro extracted | 0.38181 | 0.78257 | met |
| Code at the array's pins after writing code 11 through the trim register, difference from 11 | at most 0 | 0 |  | tt | transistors, macro extracted, with the RTL in Icarus | 0 | 0 | met |
| Test mode entered and left through the trim register, count of the two that failed | at most 0 | 0 |  | tt | transistors, macro extracted, with the RTL in Icarus | 0 | 0 | met |
| DAC code at the macro's pins a0 to a6 after writing code 10 through the trim register, largest difference from the code written | at most 0 | 0 |  | tt | transistors, macro extracted, with the RTL in Icarus | 0 | 0 | met |
| DAC enabled and disabled through the trim register, count of the two that failed at the alc_en pin | at most 0 | 0 |  | tt | transistors, macro extracted, with the RTL in Icarus | 0 | 0 | met |
| DAC current into in at full code, through the whole channel held at its output by a servo | at least 4 | 4.3419 | uA | ss_cold | transistors, macro extracted | 4.3419 | 5.7808 | met |
| Largest step of the DAC's current between neighbouring codes, through the whole channel, every code built from the bit currents | at most 0.07 | 0.045535 | uA | ff_hot | transistors, macro extracted | 0.034296 | 0.045535 | met |
| Largest DNL over every code, the DAC on the channel's bias with in held at 0.84 V | at most 0.5 | 0.1129 | LSB | ss_cold | transistors, DAC and bias extracted | 0.0079632 | 0.1129 | met |
| Every step of the DAC's current rises, 1 when monotonic | at least 1 | 1 |  | tt | transistors, DAC and bias extracted | 1 | 1 | met |
| Largest DNL over every code, built from the bit currents of each of 40 mismatch samples | at most 0.5 | 0.28558 | LSB | ss_cold sample 27 | transistors, DAC and bias extracted | 0.022546 | 0.28558 | met |
| Every step of the DAC's current rises in each of 40 mismatch samples | at least 1 | 1 |  | ss_cold sample 1 | transistors, DAC and bias extracted | 1 | 1 | met |
| Current into in from the disabled DAC at code 0 and at full code, read at a source that only the DAC's output meets | at most 1 | 0.020545 | nA | ff_hot | transistors, DAC and bias extracted | 0.0097885 | 0.020545 | met |
| Current that the enabled DAC at code 0 adds to in against the disabled DAC, through the whole channel | at most 1 | 0.015149 | nA | ff_hot | transistors, macro extracted | 0.011618 | 0.015149 | met |
| Supply current that the enabled DAC draws at code 0 beyond what it delivers into in | at most 2 | 1.97 | uA | ff_hot | transistors, macro extracted | 1.4583 | 1.97 | met |
| Supply current that the enabled DAC draws at full code beyond what it delivers into in | at most 2 | 1.9603 | uA | ff_hot | transistors, macro extracted | 1.4528 | 1.9603 | met |
| Lowest dark output above the 85 mV floor, with 0, 2 and 4 uA of ambient light cancelled by the host rule | at least 0 | 0.02702 | V | tt | transistors, macro extracted | 0.02702 | 0.032224 | met |
| Highest output under a 1.0 uA pulse below the 0.86 V top, with 0, 2 and 4 uA of ambient light cancelled by the host rule | at least 0 | 0.058085 | V | ss_cold | transistors, macro extracted | 0.058085 | 0.31078 | met |
| Change of the transimpedance of a 1.0 uA pulse with 4 uA of ambient light cancelled, against none | at most 0.5 | 0.20527 | % | ss_cold | transistors, macro extracted | 0.13249 | 0.20527 | met |
| The DAC's share of the input noise at full code, 1 Hz to 10 kHz, its reference resistor counted, 1.25 times the shot noise of 4 uA | at most 141 | 208.28 | pA | ff_hot | transistors, macro extracted | 151.91 | 208.28 | missed |
| The DAC's noise at full code against the shot noise of its full-scale current, printed only | at most 1 | 1.5302 |  | ff_hot | transistors, macro extracted | 1.288 | 1.5302 | missed (stretch) |
| Input-referred noise at 1 uA with the DAC enabled at code 0, held to the specification's noise row | at most 200 | 191.22 | pA | ff_hot | transistors, macro extracted | 152.02 | 191.22 | met |
| FVF loop phase margin with the DAC at full code and the ambient light that it cancels | at least 55 | 72.876 | deg | ss_cold | transistors, macro extracted | 72.876 | 81.699 | met |
| Time for the output to settle within 0.5% of its step after a 16-code change of the DAC, both ways, with the ambient light that the new code cancels | at most 50 | 29.788 | us | ff_hot | transistors, macro extracted | 27.32 | 29.788 | met |
| Distance of the output outside the 0.085 to 0.86 V window once settled after the code change | at most 0 | 0 | V | tt | transistors, macro extracted | 0 | 0 | met |
| Code change of the DAC, model against transistors: difference of the times to settle within 0.5% of the step after a change from code 111 to 127 with the ambient light that code 127 cancels | at most 5 | 1.8579 | us | ss_cold | model and transistors | 1.1261 | 1.8579 | met |
| Integration run, router DRC violations at the worse of two macro positions | at most 0 | 0 |  | tt | stock flow with the macro's LEF and GDS | 0 | 0 | met |
| Integration run, nets that break the antenna rule at the worse of two macro positions | at most 0 | 0 |  | tt | stock flow with the macro's LEF and GDS | 0 | 0 | met |
| Integration run, KLayout DRC items of the merged GDS at the worse of two macro positions | at most 0 | 0 |  | tt | stock flow with the macro's LEF and GDS | 0 | 0 | met |
| Integration run, macro pins left unconnected, the supplies included, at the worse of two macro positions | at most 0 | 0 |  | tt | stock flow with the macro's LEF and GDS | 0 | 0 | met |
| Integration run, standard-cell pins on the nets of the macro's analog pins at the worse of two macro positions | at most 0 | 0 |  | tt | stock flow with the macro's LEF and GDS | 0 | 0 | met |
| Integration run, macro pins read back from the LEF with the wrong use or direction | at most 0 | 0 |  | tt | stock flow with the macro's LEF and GDS | 0 | 0 | met |
<!-- end of results table -->

## Bring-up

On a new part, measure these three figures first, at 1.8 V and room temperature and before any trim. The register's reset gives code 8 with `test` low. A source meter on `in` can stand in for the photodiode, sinking the current out of `in`. The expected values are from the specification table's run (transistors, macro extracted).

| Measurement | Conditions | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Dark output | 0.1 uA out of `in`, the dark phase at the channel's lowest input, normal mode | 0.112 V | 0.115 V | 0.117 V | `window` (`out_low_v`) |
| Pad current in test mode | Code 11 and `test` high written through the register, 1 uA out of `in`, `pad` forced through 1 kohm at 0.1 V and at 0.7 V | 1.129 and 1.128 uA | 1.094 and 1.091 uA | 1.202 and 1.202 uA | `register` (`ipad_low_ua`, `ipad_high_ua`) |
| Supply current | 1 uA out of `in`, normal mode | 10.22 uA | not run | not run | `power` (`idd_ua`, limit 12 uA at tt) |

The `window` bench reads the load node, which `out` follows within 0.13 mV (`window_follower` row).

A dark output near the expected value shows that the bias has started, the input stage holds `in` (near 0.836 V at 1 uA and tt) and the follower drives `out`. A pad current within a few percent of the input current shows that the register reaches the macro and that test mode switches the load off. A supply current far above 10 uA points to a part that has not started properly, or to a short.

## Trim

A part is trimmed once, at 1.8 V and 27 C, with 1 uA of light or of bench current at `in`.

1. Write each code with `test` high through the trim register and latch it. The load is then off and `pad` is connected to the mirror output.
2. At each of the 16 codes, force `pad` from 0.1 to 0.7 V in 13 steps of 50 mV through a probe of about 1 kohm, and read the pad current at each step.
3. Run the procedure on these 208 records. It fits the array to the slopes of codes 0 and 15 between 0.1 and 0.7 V, predicts the highest code whose output conductance stays at least 0.65 of the array's span inside the positive side, and judges that code over all 13 steps by its smallest local slope. It moves at most two codes, down while the output conductance is negative, and up while the current change is over 0.5% and the code above keeps the output conductance positive.
4. Write the chosen code with `test` low and latch it. Store the code in your non-volatile memory and write it again after every reset, because reset gives code 8.

The guard band of 0.65 of the span covers the drift of the null from 1.8 V and 27 C to the supply and temperature corners, and the bend of the local slope along the sweep. At tt the output conductance at the frozen code drifts by +0.80 nS at 0 C, -0.98 nS at 70 C, +0.28 nS at 1.62 V and -0.25 nS at 1.98 V (the `drift_*_ns` figures of the `trim` bench at tt in `.ci/run` on commit 243760c, on the whole extracted macro). The `trim` bench judges the code frozen at 1.8 V and 27 C at each corner, which is how the specification's flat and output conductance rows are measured.

The procedure is `lumen/trim.py`. From a table of records it prints the code and its figures, for example:

```
python3 -m lumen.trim --records tests/cases/trim_code7.csv
```

The table has the header `code,vpad,ipad`, one record a line, the pad current in A out of the pad. Lines that begin with `#` are comments, and the order of the records does not matter. The exit code tells the tester what to do with the part.

| Exit | Meaning |
|---|---|
| 0 | Trimmed. The code, `flat_pct` and `gout_ns` are printed |
| 1 | Rejected. The array does not act, or no code leaves a positive output conductance and a current change of at most 0.5%. The reason goes to stderr |
| 2 | Records refused. A record is missing, repeated, not a number, outside 0.5 to 2 uA, or more than 10% from the median of its code |

A rejected part must not ship, because its output resistance is negative or its current change is over the limit at some point of the output range. The `register` bench writes a code through the trim register as a tester does and checks that it arrives at the array's pins (`doc/verification.md`).

## Ambient-light cancellation

The DAC `alc` sources a current of 0 to 127 steps into `in`. Each bit's units feed a plain-pMOS series switch and an lvt cascode whose drain is `in`, and the switch opens the units' drains rather than their gates. The units copy a 32-unit reference diode, which carries the current of the DAC's own reference. That reference holds the Vgs of a weak-inversion nMOS across a poly resistor (1.36 uA at tt) and biases the nMOS from eight units of its own diode, so none of the bias line's noise reaches it. A 20 nA copy of `pb` starts it. With `alc_en` low the reference and every switch are off, whatever the code, and the DAC adds no current to `in`. The locked rows of the specification table are all judged with the DAC disabled, as after reset.

The average step is 34.2 to 45.5 nA over the corners and the largest 34.5 to 45.6 nA, under the 0.07 uA that the host's band needs, and full scale is 4.34 to 5.78 uA, so 7 bits are needed for at least 4 uA at every corner. The poly resistor's fall with temperature offsets most of the fall of Vgs, which holds full scale to -13% and +16% of its typical value. Its current at every code comes from the `alc_dnl` bench, which holds the DAC on the channel's bias with `in` at 0.84 V, and its current through the whole channel from the `alc` bench, which holds the channel's output with a servo on the photodiode and builds every code from the bit currents. The DAC's rows are in the full table of Specification, from the CI run that it names, and every figure of this section comes from the nominal runs of that CI run at the three corners unless it names another.

The table gives the DAC's current into `in` at code 0, at each bit alone and at full code, from the `alc_dnl` bench on the extracted DAC and bias blocks with `in` held at 0.84 V.

| Code | tt (uA) | ss_cold (uA) | ff_hot (uA) |
|---|---|---|---|
| 0 | 0.0000 | 0.0000 | 0.0000 |
| 1 | 0.0393 | 0.0343 | 0.0456 |
| 2 | 0.0785 | 0.0686 | 0.0911 |
| 4 | 0.1570 | 0.1371 | 0.1821 |
| 8 | 0.3140 | 0.2740 | 0.3643 |
| 16 | 0.6273 | 0.5475 | 0.7285 |
| 32 | 1.2552 | 1.0939 | 1.4569 |
| 64 | 2.5100 | 2.1859 | 2.9136 |
| 127 | 4.9825 | 4.3415 | 5.7821 |

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest step (uA), `alc_dnl` | 0.0398 | 0.0345 | 0.0456 |
| Largest DNL (LSB), monotonic, `alc_dnl` | 0.031, yes | 0.113, yes | 0.008, yes |
| Current into `in` disabled, at code 0 and full code (nA), `alc_dnl` | 0.014 | 0.010 | 0.021 |
| Full scale through the whole macro (uA), `alc` | 4.983 | 4.342 | 5.781 |
| Added at code 0 against disabled (nA), `alc` | 0.014 | 0.012 | 0.015 |
| Standing current at code 0 and at full code (uA), `alc` | 1.684, 1.677 | 1.458, 1.453 | 1.970, 1.960 |
| Code held by the host rule at 2 and 4 uA of ambient light, `alc_window` | 48, 99 | 55, 114 | 41, 85 |
| Lowest dark output and highest output under the pulse over 0, 2 and 4 uA (V), `alc_window` | 0.112, 0.668 | 0.115, 0.802 | 0.117, 0.549 |
| Transimpedance change, 4 uA cancelled against none (%), `alc_window` | 0.14 | 0.21 | 0.13 |
| FVF loop phase margin at full code (deg), `alc_loop` | 77.7 | 72.9 | 81.7 |
| Settling after a 16-code change, down and up (us), `alc_settle` | 28.3, 27.9 | 27.3, 27.1 | 29.8, 29.5 |

At the crossings of the ranges (`doc/crossings.md`), the `alc` bench gave no value at ss_cold_rlow and sf_cold, where every start of its servoed sweep landed on a false root of the poly model, and at fs_cold, with low passives, the DAC's standing current is 2.05 uA at code 0 and 2.04 uA at full code, 2.5% over its 2 uA row. Those crossings stay listed there.

![DAC current and DNL at tt](plot_alc.png)

The DAC costs noise. At full code its share of the input noise is over the 141 pA row at every corner, and that row stays open in `signoff/pending`, with three recorded attempts in `doc/attempts/alc-noise.md`. The reference diode's noise reaches the output multiplied by the copy ratio, and the reference resistor's thermal noise adds to it, while the 2 uA standing-current row holds the reference current down. Expect the input noise to rise with the ambient light that the DAC cancels, as below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Input noise at 1 uA, DAC enabled at code 0 (pA) | 167.4 | 152.0 | 191.2 |
| Input noise at 1 uA above full scale, DAC at full code (pA) | 241.3 | 214.9 | 282.7 |
| The DAC's share at full code (pA) | 173.9 | 151.9 | 208.3 |
| Shot noise of the full-scale current (pA), and the ratio | 126.3, 1.38 | 117.9, 1.29 | 136.1, 1.53 |

A code change disturbs the reference line through the units' gate charge, which the reference diode recovers in about 10 us, so the output after a 16-code change settles in 27 to 30 us, against 9 to 15 us for a full-scale pulse edge. Enable the DAC once and leave it on, because its reference needs about 75 us to start from `alc_en` (a transient of the DAC alone on the bias block, at tt and ss_cold).

## Ambient-light code rule

The DAC `alc` sources current into `in`, so that the mirror carries the pulse and a small residual while the DAC carries the ambient light. Your controller sets the DAC's code once per pulse period from the output in the dark phase. Read `out` at the end of the dark phase, pass the reading and the present code to the rule, and write the code that it returns through the trim register at the start of the next period, so that the change settles during that period's dark phase. The rule is `lumen/ambient.py` (`ambient.next_code`), which the model's pulse record runs as well.

| Dark-phase reading | Move of the code |
|---|---|
| Inside the band, 0.14 to 0.20 V | None |
| Inside the window but outside the band | (reading - 0.17 V) / 43.75 mV, rounded, at least one code and at most 16 |
| At or above 0.86 V | 16 codes up |
| At or below 0.085 V | 16 codes down |

The top of the band leaves a 1.0 uA pulse at 625 kohm 35 mV under the top of the output window. Its floor lies 23 mV above the highest dark output with 0.1 uA through the mirror (0.117 V at ff_hot, see Bring-up), so the mirror keeps at least 0.1 uA of residual. The rule divides by 43.75 mV a code, the largest step allowed at any corner (0.07 uA) at 625 kohm, so a move never carries the output past the far side of the band, and the band is wider than one step, so a code inside it always exists. A move of at most 16 codes (about 1 uA) settles within the dark phase. A clipped reading says only on which side the output lies, so the rule then takes the full 16 codes.

At code 127 a reading still above the band means that the ambient light is more than the DAC can cancel, and the rule says so (`out_of_range`). At code 0 a reading below the band is the normal state in the dark, and the code stays at 0. The rule refuses a reading that is not a number or lies outside the supply, and a code that is not an integer from 0 to 127.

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

`lumen/model.py` holds the channel as the equations of its blocks. The mirror gives its current gain A and the output conductance go2 of M2, and the trim array gives gm3 + gm4 at every code, referred to `sense`. The replica rail `vr` rises as the array draws less from it, by its source resistance R_vr, and the array's conductance g_vr from that rail gives back part of the error current, so

gout(code) = go2 - A r (gm3(code) + gm4) / (1 + g_vr R_vr)

with r = 2/9 the divider's tap. The pad current at 1 uA is a quadratic in the pad voltage about 0.4 V, with this slope and the bend of the same terms. The transimpedance is A RL / (1 + gout RL). The FVF loop is a pole pair and the follower one pole. The input-referred noise density is a white and a flicker term fitted to a `.noise` run of the input stage, plus the load's 4kT/RL referred through A. The model is also a back end of `lumen/trim.py` (`model.ModelBackend`), so it can stand in for the tester and the same procedure trims a modelled part.

Each parameter comes from a block testbench (`benches/model_*.sp`) that the `model` bench runs at the corner in hand, from the netlist that signoff gives it, so every block is characterised from its own extracted layout. The mirror and the array are held at the channel's own node voltages in test mode at 0.4 V, the FVF block draws a current from `vr` into `in` as the array does, and the load, the follower and the input stage run at 1 uA.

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

`make record` runs the `model` bench at the three corners and then a 4 s record on the model, with 50 us pulses of 0.5 uA at 100 Hz on an ambient photocurrent that steps from 0.1 to 0.6 uA at 2 s, with the model's noise and the follower window. It keeps every pulse inside the output window at the three corners. The pulse gain falls across the ambient step by 0.03% at ff_hot to 0.10% at ss_cold. Without the noise the fall is 0.02% to 0.09%, so most of it comes from the bend of the output conductance along the output range, and you should expect it when the ambient light moves the output's baseline. The pulse-to-pulse spread from noise is 0.07% to 0.09%. The figures come from `make record` on commit dda1691 (`doc/pulse_record.md`), from the model with its parameters taken from the extracted blocks, the DAC's included.

For large signals, such as a change of the DAC code, the model runs the input stage as a loop in time (`model.InputStage`). `in` drives `g` through the pole pair fitted to the response of `g`, M1's current follows `g` by a gate sweep of the mirror block, and `g` moves no faster than the slews measured on 2 uA input edges of the input-stage block. The loop saturates where `g` reaches its slew, so the excess current charges the photodiode's 20 pF and `in` moves. When the DAC sources more than the photodiode sinks, M1 turns off, `g` goes to the supply, `in` rises until the DAC's cascodes give way, and the output sits at the window's floor until the mirror recovers. The DAC enters with its current at every code, its full-code current against v(in) and its noise at full code, from `benches/model_alc.sp`, which holds `in` at the channel's voltage, takes `pb` from the bias block and puts a noise source beside each poly resistor. A code change moves the gate charge of the units whose switches change onto the reference line `pr`, and every unit that is on then carries the line's error until the reference diode recovers it, in about 10 us. The model takes that transient from the same block bench, which records the DAC's current over a change from code 111 to 127 and back, and scales it by the units switched and by the new code's current (`model.alc_change_current`). The chain from `g` to `out_i` and the follower are linear sections after the loop, and the output is clipped to the window of 0.085 to 0.86 V.

The `model` bench prints these figures beside the others. `alc_settle_us` is the time for the output to settle within 0.5% of its step after the code goes from 111 to 127 with the ambient light that code 127 cancels. `model.code_change` returns the first 200 us of that output as well, so that a transistor run of the same event can be set beside it. The bench also runs the block's input edges on the loop and prints how far `g` and `in` stray from the transistors, and it prints the settling of the full-scale pulse's edges, which the `pulse` rows measure on transistors.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Slew of `g` up and down (V/us) | 0.052, 0.101 | 0.049, 0.091 | 0.066, 0.106 |
| Largest difference of `g` and of `in` from the transistors over the input edges (mV) | 23, 31 | 126, 58 | 21, 20 |
| Full-scale pulse, rising edge settled, model and transistors (us) | 7.1, 8.7 | 7.2, 11.1 | 7.8, 9.1 |
| Full-scale pulse, falling edge settled, model and transistors (us) | 15.1, 12.7 | 14.8, 15.1 | 15.1, 12.8 |
| `alc_settle_us`, 16 codes (us) | 13.2 | 13.7 | 12.8 |
| DAC full scale (uA) | 4.76 | 4.15 | 5.52 |
| DAC noise at full code, 1 Hz to 10 kHz, and its ratio to the shot noise of its current (pA) | 178, 1.44 | 155, 1.35 | 214, 1.61 |

The model's figures come from `signoff sim signoff/receiver.toml model --corner CORNER --samples 0` on commit fa51bfa with the changes that added the DAC, and the transistors' from the specification table's run. At ss_cold the transistors' `g` overshoots its final value by 0.17 V after the falling 2 uA edge and the loop's by 0.06 V, which gives the 126 mV. The DAC's noise is the model's white and flicker fit, which lies 3.5% above the spectrum's own integral at tt (172 pA). It counts the thermal noise of the DAC's reference resistor, which the kit's res_xhigh_po does not make in a `.noise` run. Without that resistor the spectrum integrates to 146 pA at tt (1.18 times the shot noise). No row holds these figures.

![Long pulse record on the model](plot_pulse_record.png)

The record then steps the ambient light from 0.1 to 4 uA and back, with the code set between pulses by the host's rule (see Ambient-light code rule). After the step up, 5 to 9 pulses are lost, the first ones because the output clips and the last ones while the code approaches the band, and after the step down 5 to 8, while the DAC still sources more than the photodiode sinks. The settled gain with 4 uA cancelled is within 0.06% of the gain without ambient light, and the pulse-to-pulse spread of the 1.0 uA pulses is 0.045% to 0.055% (`doc/pulse_record.md`).

![Ambient-light steps on the model](plot_ambient_record.png)

## Full-scale settling

A full-scale pulse from 0.1 to 1.2 uA and back settles to 0.5% of its step in the times below, from the `pulse` rows of the specification table's run. The falling edge is the slower, because the gate `g` slews up on the 0.6 uA fold source. A project row holds both at 20 us at every corner.

| Edge | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rising (us) | 8.61 | 11.08 | 9.03 |
| Falling (us) | 12.65 | 15.14 | 12.79 |

## Whole macro against its schematic

At tt the small-signal figures of the flat extraction of the drawn macro and of the schematics alone differ by at most 1.6%, and the full-scale settling is 6 to 11% slower on the extracted macro. The extracted column comes from the specification table's run, and the schematic column from `signoff sim signoff/receiver.toml BENCH --corner tt --schematic --samples 0` on commit 243760c, whose schematics and benches are those of the table's run.

| Figure | Schematic | Macro extracted |
|---|---|---|
| Transimpedance (kohm) | 498.08 | 498.09 |
| Input noise, 1 Hz to 10 kHz (pA) | 167.46 | 167.35 |
| -3 dB bandwidth (kHz) | 126.75 | 124.77 |
| Input-stage loop phase margin (deg) | 77.77 | 77.76 |
| Follower phase margin (deg) | 74.70 | 75.87 |
| Supply rejection at 1 kHz (dB) | 49.59 | 48.97 |
| Supply current (uA) | 10.13 | 10.22 |
| Full-scale settling, rising and falling (us) | 7.79, 11.95 | 8.66, 12.65 |

The wiring slows the full-scale edges most. The capacitance that the top cell's wiring adds to each net is given under Layout and area.

## Layout and area

Each block is drawn by a Magic script (`layout/BLOCK.tcl`) from the kit's device generators. `layout/rx.tcl` places the eight blocks in the top cell `rx` and joins them with straight wires placed by coordinates, vertical on metal3 and horizontal on metal4, inside a vss and a vdd ring on metal2. Full-height metal4 stripes over the sides of the rings are the macro's supply pins (see Integration). It reads each block's outline and labels from its GDS (`layout/pins.py`), so a wire lands wherever the block's label lies. `make layout` writes the GDS of every block, and the GDS and the LEF of `rx` (both written by Magic), into `build/layout/`.

| Cell | Area (um2) | Layout |
|---|---|---|
| `bias` | 6125 | K-side units around the diode unit in a 3 x 3 array, PMOS units in one well, reference diodes in one row, reference resistor between dummies, two MIM filters |
| `fvf` | 8957 | M1b and the replica in their own wells on `in` and `vr`, current units as arrays, four 20/20 gate capacitors |
| `mirror` | 1711 | D A B B A D in one row and one n-well, one gate line, equal drain wiring |
| `trim_array` | 1489 | M3 in one row in code order from `vr`, switches beside their bit groups, one n-well on `vr`, divider as a matched row |
| `load` | 3257 | Eight segments in one row, the end ones dummies, the switch under the bottom end |
| `follower` | 10119 | Input pair as a common centroid with dummies, bottom mirror side by side, Miller MIM in four units |
| `trim_pad` | 121 | Transmission gate and inverter in one row |
| `alc` | 29853 | 181 x 165 um. The 127 bit units, the 32 reference-diode units, the 8 bias units and 8 spares in one array of 5 by 35 cells with dummy cells at every edge, bit 0 at the centre and every other group in pairs mirrored through it, the reference beside the array, the switches and cascodes along the edge where `in` leaves |
| `rx` | 80029 | 419 x 191 um, the DAC at the left beside `in`, `out` on the right, the digital pins and `pad` on the bottom, the supply stripes at both side edges |

The areas are the `CELL.area_um2` figures of the specification table's run, measured on the drawn layouts. The eight blocks cover 61,613 um2, and the supply rings and the wiring channels take the rest. The DAC is three times the 10,000 um2 that the plan gave it, because its 175 cells of three 0.5/20 devices each are drawn at the kit's spacing and the array's height sets the macro's, so the macro is 80,029 um2 against the plan's budget of about 60,000 um2. The trim register took 21 standard cells before buffering in the OpenROAD flow on a 60 by 60 um die.

The top cell's wiring adds capacitance to the four sensitive nets beyond the blocks' own extractions. The `wiring` bench reads it from the flat extraction, and its rows hold it to the floorplan's budgets. The figures are that bench's in the specification table's run. Against the macro's first views (commit 243760c: 16.7, 6.3, 19.5 and 23.7 fF), the metal3 ends of `in` and `out` over the supply rings add 1.2 and 1.8 fF, and `g` gains 1.0 fF, most of it to vdd.

| Net | Top-cell wiring (fF) | Whole net (fF) | With the DAC: top-cell wiring, whole net (fF) | Budget (fF) |
|---|---|---|---|---|
| `in` | 17.9 | 71.9 | 33.4, 100.6 | 100 |
| `g` | 7.3 | 60.7 | 6.8, 60.2 | 50 |
| `out_i` | 19.6 | 65.1 | 19.7, 65.2 | 50 |
| `out` | 25.5 | 435.1 | 25.5, 435.1 | 100 |

The column with the DAC comes from `signoff sim signoff/receiver.toml wiring --corner tt --samples 0` on commit ae3c312. `in` now runs as one straight metal4 line across the DAC to its cascodes, which adds 15.5 fF, and the DAC's own bus and cascode drains bring the whole net to 100.6 fF beside the photodiode's 20 pF.

The whole-net figures add the blocks' own wiring, among it the mirror's gate line on `g` and the Miller capacitor's bottom plate on `out`. The budgets are for the top cell's wiring only.

The pictures below show the blocks at their own scales, drawn by `make pictures` from the GDS that `make layout` writes. The macro's picture is under Pins.

![Layout of the bias](layout_bias.png)
![Layout of the FVF](layout_fvf.png)
![Layout of the mirror](layout_mirror.png)
![Layout of the trim array](layout_trim_array.png)
![Layout of the load](layout_load.png)
![Layout of the follower](layout_follower.png)
![Layout of the trim pad](layout_trim_pad.png)
![Layout of the DAC](layout_alc.png)

## Curves

The curves below come from `make plots` at tt on the whole extracted macro, on the circuit of commit 243760c. It runs the linearity, trim, noise and step benches through `signoff sim` into `build/plots/`, two at a time, draws the plots from their tables, and records the command, commit and netlists of each in `doc/plots.md`.

![Transfer curve and its deviation from the best-fit line](plot_transfer.png)

The transfer curve at the trimmed code 5 deviates from its best-fit line by at most 0.110% of full scale, and the line's slope is 497.7 kohm.

![Pad current against pad voltage at several codes](plot_pad_current.png)

In test mode the pad current falls with the pad voltage at low codes (positive output resistance) and rises at code 15 (negative). The trim procedure chose code 5, at which the current changes by 0.233% peak to peak from 0.1 to 0.7 V.

![Input-referred noise spectrum](plot_noise.png)

The input-referred noise at 1 uA is 167.4 pA rms from 1 Hz to 10 kHz at code 8, with the thermal noise of every poly resistor counted. The spectrum flattens near 1.5 pA/sqrt(Hz) above about 1 kHz, and that floor gives most of the figure. The dashed line is the load's own 4kT/RL (495 kohm), one of the poly terms that the bench adds, because the kit's poly resistor is silent in ngspice's noise analysis.

![Response to a 20% input step at several codes](plot_step.png)

A step from 1.0 to 1.2 uA and back settles without ringing at every code, with at most 0.00013% overshoot at tt.
