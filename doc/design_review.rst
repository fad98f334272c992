Design review findings
======================

The plan was reviewed twice before and during the first circuit, and the
first circuit was reviewed once more. Every finding below was worked as a
concrete case. The first twelve (R) come from the review of the plan. The
four S findings come from a second reading of the plan and the specification
and were each checked with the shortest simulation that shows them. The nine
C findings come from the review of the first circuit at its corners, at six
crossings of the ranges and under mismatch. The figures in the failing cases of R1 to
R12 are the reviewers' hand estimates for the plan. Those of S1 to S3 come from
schematic simulations of this circuit: pad sweeps of the whole channel in test
mode at 1 uA, at 1.8 V and 27 C and at the corners' supply and temperature.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An FVF loop crossing over near 180 kHz with its ``in`` pole at 300 kHz
       rings at ff_hot and 1.2 uA once the poles at ``out_i`` and the follower
       are counted.
     - Fatal
     - Crossover near 140 kHz with a series zero (80 kohm with the 8.1 pF at
       ``g``) near the ``in`` pole. The margin is taken at 0.1 and 1.2 uA.
     - ``fvf_loop`` and ``step`` (every code) at three corners
   * - R2
     - A follower or error device with its well on vdd moves ``in`` with the
       supply through the body effect, which alone costs the supply rejection
       row at ss_cold.
     - Serious
     - Wells of M1b, the replica, M3, M4 and the array switches sit on their
       own sources (``in`` or ``vr``).
     - ``psrr`` at three corners, LVS of the drawn ``fvf`` and ``trim_array``,
       and the planted fault ``follower_well_on_vdd`` (``psrr``)
   * - R3
     - The top of the output range is 0.81 to 0.86 V at ss_cold with the
       pedestal at its maximum, above a 0.8 V follower window.
     - Serious
     - Follower and output window 0.085 to 0.86 V.
     - ``window`` (``out_high_margin_v``) and ``linearity`` at three corners
   * - R4
     - M3 gated by the full output leaves triode at 0.55 V and turns off near
       0.65 V at ss_cold, so the null is lost at the top of the sweep.
     - Fatal
     - M3 and M4 sense a third of the output through a res_xhigh_po divider,
       as minimum-width lvt stacks.
     - ``window`` (``triode_margin_v``), ``trim`` and ``linearity``
   * - R5
     - Plain-VT M1 and M2 leave ``g`` too low for a cascoded sink at ss_cold.
     - Fatal
     - Folded FVF through a common-gate fold device, lvt M1 and M2.
     - ``window`` (``sink_margin_v``, ``fold_margin_v``)
   * - R6
     - M1 just above saturation has about 108 nS of output conductance against
       M2's few nS, and the supply rejection drops to 24 dB.
     - Serious
     - M1's source-drain voltage is set by conductance, so that go1 and go2
       differ by at most 4 nS.
     - ``window`` (``go_difference_ns``) and ``psrr`` at three corners, and
       at six crossings by ``make crossings`` (C2)
   * - R7
     - At ff_hot and 0.1 uA the output is 85 mV, below the input range of an
       NMOS-input or PMOS-on-NMOS-mirror follower.
     - Serious
     - PMOS-input folded-cascode first stage.
     - ``window`` (``follower_error_mv``) and ``linearity`` at ff_hot
   * - R8
     - A follower crossing over at 1 MHz reaches only 54 to 56 degrees at
       ff_hot with its 5 pF load.
     - Serious
     - Crossover near 400 kHz with at least 65 degrees.
     - ``follower`` at three corners
   * - R9
     - A 1.4 uA sink at L = 20 um and its 1:5.6 reference alone reach 276 pA
       of input noise.
     - Fatal
     - Current sources budgeted by current over L squared, references sized
       against their mirror ratio.
     - ``noise`` at three corners, device groups printed
   * - R10
     - The load resistor is silent in .noise, so its 18 pA is missing.
     - Minor
     - The noise bench adds 4kT/RL at the corner temperature with RL from the
       operating point and prints the term apart.
     - ``noise``, and a test of the term on 500 kohm at 27 C
   * - R11
     - No bench drives the array through the trim register, so a reversed bit
       order would ship a wrong code while every row passes.
     - Serious
     - A channel bench writes its codes only through the register, with a
       planted reversed-bit fault.
     - ``register`` (``register_code``, ``register_mode``) at three corners,
       and the planted fault ``tests/faults/trim_reg_bit_order.patch``
   * - R12
     - Model and transistors trimming apart can pick neighbouring codes and
       disagree by more than the model row allows.
     - Serious
     - The model is judged at the code the transistor trim chose, and its
       own choice from a trim of the modelled part is printed apart.
     - ``model`` at three corners (``flat_error_pp`` at the transistors'
       code, ``model_code`` printed)
   * - S1
     - A part trimmed once at 1.8 V and 27 C keeps its code over supply and
       temperature. Trimming afresh at every corner hides that drift. In this
       circuit gout moves by about -1.1 nS from 1.8 V and 27 C to ff_hot.
     - Serious
     - The ``trim`` and ``linearity`` benches trim at 1.8 V and 27 C at the
       corner's process and mismatch, freeze the code and judge at the
       corner's supply and temperature. The procedure aims a guard band into
       the positive window.
     - ``trim`` (``flat``, ``rout_positive``, ``trim_yield``) at three corners
   * - S2
     - A least-squares slope can be positive while part of the sweep has
       negative output resistance. Here the local slope bends by about 1.5 nS
       across 0.1 to 0.7 V, because the triode gm of M3 and M4 falls as
       ``sense`` rises.
     - Serious
     - gout is the smallest local slope over the 13-point sweep for the row,
       ``flat_ok`` and the verify step. The least-squares slope only feeds
       the code prediction.
     - ``trim`` (``gout_ns``), procedure tests with a curved case
   * - S3
     - ngspice drops the poly resistor's temperature coefficient (about
       -2.5e-3 per C), so bias, load and divider run up to 11% off at 70 C in
       every simulation.
     - Serious
     - Every res_xhigh_po length is scaled by 1 - 2.5e-3 (T - 27 C) in every
       bench, the frozen trim code is judged with it, and the window is
       rechecked.
     - Every bench at three corners, ``window``
   * - S4
     - A model that compares unsigned flatness passes with the wrong sign of
       gout.
     - Serious
     - The model row subtracts the signed current changes between 0.1 and
       0.7 V before taking the magnitude.
     - ``model`` at three corners, and ``tests/test_model.py`` (sign of the
       change against the sign of gout)
   * - C1
     - A full-scale pulse (0.1 to 1.2 uA and back) overshoots 31.5% at tt and
       36.8% at ss_cold, and ``out`` falls to 14 mV after the falling edge,
       below the follower's 85 mV floor. ``gain_kohm`` reads only settled
       values.
     - Serious
     - The falling edge was the slew of ``g``, whose only pull-up was the
       0.3 uA fold source. It now has 0.6 uA, with the cancel source two
       units smaller, so power and pedestal are unchanged. The rising edge
       was the follower, see ``doc/notes/follower-class-ab.md``.
     - ``pulse`` rows ``pulse_rise_overshoot``, ``pulse_fall_undershoot`` and
       ``pulse_floor`` at three corners, and at six crossings
   * - C2
     - At the crossings ``window_go`` reaches 9.3 nS and ``window_triode``
       is -3 mV (sf, 1.62 V, 0 C).
     - Serious
     - Sense tap at 2/9 of ``out``, mirror halves 10/20, ``vf`` string 99 um,
       M3 and M4 segments half as long.
     - ``window`` at three corners, ``make crossings`` (``doc/crossings.md``)
   * - C3
     - The trimmed output conductance is no nearer zero than the reset
       code's, the reset code fails only at ff_hot under mismatch, and the
       guard band keeps the 1 Gohm stretch row out of reach.
     - Serious
     - The untrimmed yield and the drift of gout at the frozen code are
       printed. The drift was not reduced, so the guard band stays at 0.65.
     - ``untrimmed_yield`` at three corners over 40 samples, ``trim``
       figures ``drift_*_ns`` at tt
   * - C4
     - The transimpedance margin has no mismatch run.
     - Serious
     - A row of the project's configuration holds every one of 40 samples.
     - ``function_mismatch`` at ss_cold and ff_hot
   * - C5
     - A record with a truncated exponent is accepted and moves the code.
     - Serious
     - Currents outside 0.5 to 2 uA, or more than 10% from their code's
       median, are refused.
     - ``tests/test_trim.py`` with ``trim_bad_exponent.csv`` and
       ``trim_bad_spread.csv``
   * - C6
     - A part that no code trims exits 0.
     - Minor
     - Exit 1 with the reason. Garbled records exit 2.
     - ``tests/test_trim.py`` with the ``trim_reject_*`` cases
   * - C7
     - The tester forces the pad with an ideal source.
     - Minor
     - 1 kohm in series, the current read at the source.
     - ``trim``, ``linearity``, ``tests/test_trim.py``
   * - C8
     - The retry that approaches a false operating point in 1 mV steps sets
       CI's tail at 18 to 25 minutes.
     - Serious
     - A false point is solved alone from its neighbour's full state first,
       then approached in 10 mV and 1 mV steps. The step deck stops at a
       false operating point before its transient
       (``doc/notes/step-false-root.md``).
     - CI's printed time per configuration (the whole CI run took 9.2
       minutes on 8 cores on commit a7a1565, with the model, register,
       logic and flow benches added)
   * - C9
     - The ``window`` bench reads devices by instance name, which extraction
       renumbers.
     - Serious
     - go1 and go2 from a copy of the mirror block, thresholds and
       saturation voltages from kit devices, all held at the channel's node
       voltages. ``d`` and ``sense`` are labelled in the layouts.
     - ``window`` on the extracted core at three corners

Review of the drawn core
------------------------

The channel with its core drawn was run again, and the plan for the whole
macro, ambient-light cancellation and precision was read against the landed
netlists. D1 to D4 come from those runs. E5 is the reviewer's hand estimate
for the plan. The runs named below are those of ``.ci/run`` on commit
243760c, on one flat extraction of the whole macro, unless the row names
another.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The kit's res_xhigh_po is silent in ``.noise``, so the noise figure
       held only the load's 4kT/RL. With the bias reference and ``vf``
       string counted, the input noise rose from 164.9 to 167.4 pA at tt and
       from 189.1 to 190.7 pA at ff_hot.
     - Serious
     - The ``noise`` bench finds every poly chain of the channel in the
       schematics (bias, ``vf`` string, divider, FVF zero, load) and puts a
       resistor of its value beside a negative one with ``noisy=0`` across
       its ends, in the bench only. ``poly_pa`` prints their share.
     - ``noise`` at three corners (167.4, 151.9 and 191.2 pA, of which 34.0,
       33.3 and 36.1 pA poly), ``tests/test_poly.py`` (one kit resistor alone
       within 2% of 4kT/R)
   * - D2
     - Extracted poly resistors keep their drawn lengths and lose the
       temperature scaling that the schematics get, which would move the
       transimpedance at ss_cold and ff_hot by about 10%.
     - Serious
     - ``lumen/sim.py`` writes ``l={L*rtc}`` into every res_xhigh_po of the
       run's netlist, for the channel benches and, through ``lumen.block``,
       for the block testbenches.
     - ``function`` and ``function_mismatch`` on the extracted macro,
       ``tests/test_resistor_tc.py`` (the drawn load within 0.02% of its
       schematic at 0 and 70 C, and 6 to 11% off without the scaling)
   * - D3
     - No figure showed how long a full-scale pulse takes to settle. The
       falling edge is a slew of ``g`` on the fold source.
     - Minor
     - The ``pulse`` bench prints ``rise_settle_us`` and
       ``fall_settle_us`` to 0.5% of the step, and project rows hold both
       at 20 us.
     - ``pulse_rise_settle`` and ``pulse_fall_settle`` at three corners
       (8.65 to 11.05 us rising, 12.65 to 15.13 us falling)
   * - D4
     - The transimpedance under mismatch kept 0.27% to its limit at ss_cold
       and 0.5% at ff_hot, and the noise 5.5% at ff_hot.
     - Serious
     - The README prints both margins before and on the whole extracted
       macro. The load drawn at 2.85 um lowered its mismatch from 0.15% to
       0.10%.
     - ``function_mismatch`` (608.4 to 622.0 kohm at ss_cold, 378.5 to 384.7
       kohm at ff_hot, 0.47% and 0.92% inside the limits) and ``noise``
       (191.2 pA at ff_hot, 4.4% inside 200 pA)
   * - E5
     - The 40,000 um2 budget does not close once the rings, the wiring
       channels and the DAC are counted, and the kit's generator cannot
       draw the load at 2 um.
     - Minor
     - An area budget of about 50,000 um2 from the floorplan. The load is
       drawn at 2.85 um, 115.27 um a segment, within 0.004% of the old
       load's resistance at every corner.
     - ``rx.area_um2`` (44,885 um2), LVS of ``load`` and ``rx``,
       ``load_resistance`` at three corners

Review of the macro drawn whole
-------------------------------

The macro drawn whole was run again on a clean clone, its LEF was read back
by the flow's OpenROAD, the README's main command was run in that clone, and
the stock flow was tried once with the macro beside its register. F1 to F7
come from those runs. G4 and G5 come from a reading of the plan's views
against the platform's technology LEF, power grid and flow scripts, and
their figures are estimates that the integration run checks. The runs named
below are those of ``.ci/run`` on commit f9b27cc, unless the row names
another.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - OpenROAD read every pin of ``rx.lef`` as SIGNAL INPUT, so a power
       grid could not find the supplies and the timer took ``out`` for a
       load.
     - Serious
     - Every port of the top cell gets its direction and use in
       ``layout/rx.tcl`` (``doc/notes/macro-views.md``).
     - ``integration_lef_types`` (every pin read back with its use and
       direction at both positions), and the planted fault
       ``rx_vdd_use_signal``, which that row catches
   * - F2
     - ``vdd`` was a 1 by 3.9 um metal3 tab and ``vss`` a 25 um piece of the
       metal2 ring, and the LEF obstructed metal2 over the whole macro and
       metal3 and metal4 over nearly all of it.
     - Serious
     - Each supply is two full-height metal4 stripes over the sides of its
       ring, joined to the ring every 5 um and exposed as the pin, with no
       metal5 in the macro.
     - ``integration_unconnected`` (every stripe reached by the grid's
       metal5 straps at both positions)
   * - F3
     - ``make channel`` stopped at the system Python's missing scipy where
       the environment was built, and at the missing ``bias.gds`` on a
       fresh clone.
     - Serious
     - ``make channel`` and ``make test`` build the environment and the
       layouts they read, and every target that calls ``signoff`` puts the
       environment first on PATH.
     - ``.ci/run``, which runs ``make channel`` first on its clean clone
       (130 s on commit f9b27cc, in a clone with an empty HOME)
   * - F4
     - The README was 284 lines, most of it reference material.
     - Minor
     - The README keeps the design, its results and its commands. The
       register, the trim, the model and the layout moved to the datasheet,
       and the benches, the faults and CI to ``doc/verification.md``.
     - Reading it (88 lines)
   * - F5
     - ``lumen/area.py`` was used only by its own test.
     - Minor
     - Removed with its test.
     - -
   * - F6
     - The trim picks code 5 at tt (3.43 nS, flat 0.233%) where the reset
       code gives 2.20 nS and 0.172%, because the guard band for drift makes
       the typical part worse than an untrimmed one.
     - Serious
     - Not built yet. The precision step reduces the drift at its cause and
       then the guard band.
     - The ``trim`` figures and ``rout_stretch`` print it at every run
       (3.43 nS at tt, a stretch row)
   * - F7
     - A trial of the stock flow with the macro stopped in global routing
       (GRT-0116, overflow on metal3 and metal4), because the macro's pins
       were stubs against their layers' routing directions inside full
       obstructions.
     - Serious
     - ``in`` and ``out`` on metal3 at the side edges and the bottom pins on
       metal4, each centred on a track of its layer and at least three
       tracks from the next.
     - ``integration_route_drc`` and ``integration_unconnected`` at two
       positions
   * - G4
     - A supply band along the macro's width would lie parallel to the
       grid's metal5 straps, a metal4 ring would cut ``in`` and ``out``, and
       the platform's global connections do not name ``vdd`` and ``vss``.
     - Serious
     - Vertical supply stripes, no metal4 ring, the integration run's own
       global connections (``flow/chip/pdn.tcl``), and two macro positions
       13.6 um apart.
     - ``integration_unconnected`` at both positions (7 via stacks from
       metal5 on each stripe at each)
   * - G5
     - The stock flow buffers a design's ports unless told not to, so a
       standard-cell buffer could drive the photodiode's 20 pF while every
       violation count reads zero.
     - Serious
     - ``DONT_BUFFER_PORTS = 1``, ``set_dont_touch`` on ``in``, ``out`` and
       ``pad``, and a count of the standard-cell pins on every net of an
       analog pin of the macro.
     - ``integration_analog_cells`` at both positions

The first integration run also found 10 items of the platform's KLayout
deck in the macro, at narrow straps on the MIM plates of the follower and
the bias (``doc/notes/huge-metal-joints.md``). The straps are now 3.2 um
wide, and ``integration_klayout_drc`` holds the merged GDS at zero.

Review of the ambient-light cancellation
----------------------------------------

E1, E2 and E4 come from the review of the plan's part on ambient-light
cancellation, as hand estimates. The runs named below are those of
``.ci/run`` on commit dda1691, on one flat extraction of the whole macro
with the DAC drawn into it, at the three corners, unless the row names
another.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With 0.125 uA steps the dark output can only be placed to within 1.5
       steps (117 mV at 623 kohm), wider than the 90 mV band that a 1.1 uA
       pulse leaves in the output window at ss_cold.
     - Serious
     - 7 bits, with steps of 32.8 to 43.4 nA over the corners and at least
       4 uA full scale, and a host rule that aims the dark output at a band
       of 0.14 to 0.20 V for a pulse of 1.0 uA (``lumen/ambient.py``).
     - ``alc_step`` and ``alc_full_scale`` (largest steps of 34.3 to 45.5 nA and full scale 4.34 to 5.78 uA through the whole macro), ``alc_window_low`` and
       ``alc_window_high`` with 0, 2 and 4 uA cancelled by the rule
       (dark outputs at least 0.112 V and pulse outputs at most 0.802 V, 27 and 58 mV inside the window), at three corners
   * - E2
     - An ambient step of 3.9 uA clips the output, and the code change that
       follows acts as a falling edge 3.5 times the full-scale pulse. A
       model without slew or clipping shows a clean record.
     - Serious
     - The rule moves at most 16 codes a dark phase and takes the full 16
       codes on a clipped reading. The model slews ``g`` on the fold source
       and clips the output window, and the long record counts the pulses
       lost after each ambient step.
     - ``alc_settle`` on transistors, 111 to 127 and back (27.1 to 29.8 us), the
       ``model`` bench's transistor run of the same change against the model
       (``model_alc_settle``: the model within 1.1 to 1.9 us of the transistors), and ``make record`` (5 to 9 pulses lost after the step from 0.1 to 4 uA and 5 to 8 after the step back, on commit dda1691, in ``doc/pulse_record.md``)
   * - E4
     - A DAC copied from a reference at ratio N brings about (1 + 2N) times
       its units' noise, and meeting the shot noise of 4 uA would need more
       standing current than the power row leaves.
     - Serious
     - An enable bit, off at reset, turns the DAC and its own reference off.
       The reference is a Vgs over R of its own, biased from its own diode,
       so the bias line's noise stays out. The units are switched in series
       at their drains, because steering them to a dump node would make the
       whole full scale standing current at code 0.
     - ``alc_standing_code0`` and ``alc_standing_full`` (1.45 to 1.97 uA; 2.05 uA at the fs_cold crossing with low passives, listed in ``doc/crossings.md``), the locked
       ``power`` row with the DAC disabled, and ``alc_noise`` (173.9, 151.9 and 208.3 pA at tt, ss_cold and ff_hot),
       which stays open in ``signoff/pending`` with three attempts in
       ``doc/attempts/alc-noise.md``
