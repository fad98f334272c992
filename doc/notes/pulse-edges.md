# Full-scale pulse edges

A full-scale pulse (0.1 to 1.2 uA and back, 20 pF at `in`, `pulse` bench) overshot by 31.5% of the step on the rising edge at tt and undershot by 13.5% on the falling edge, where `out` fell to 44 mV, below the follower's 85 mV floor. At ss_cold the figures were 36.8%, 15.7% and 14 mV. The settled transimpedance, the only figure a row read, was right.

## Falling edge

When the input drops, M1 keeps sourcing the old current until `g` has risen by about 0.2 V. The FVF can pull `g` down with most of the sink current, but up only with the fold source, 0.3 uA into about 12 pF. While `g` slewed for about 8 us, the surplus of M1 charged the photodiode's 20 pF, `in` rose by 60 mV, and returning that charge drove `g` past its final value. Four fold-source units (0.6 uA) in place of two remove the undershoot at tt and leave 2.6% at ss_cold. The cancel source lost two units, so M1b runs at 1.5 uA instead of 1.8 uA, and the pedestal, the sink and the supply current are unchanged. The lower M1b current moves the pole at `in` down by a sixth. The compensation at `g` was retuned with the wider mirror (four 20/20 gates and a 75 kohm zero) and keeps 70 degrees or more at every corner.

A class-AB pull-up of `g` was tried first: a comparator between `d` and a copy of it biased at a sixth of the fold device's current density turned on a PMOS into `g` once the fold device cut off. It pulled `g` to the supply, and the pedestal-sized current that is left to pull `g` back down when M1 is off took 15 us to recover. A larger fold source and sink instead of the cancel trade cost the noise row, because the sink reference's noise grows with its mirror ratio.

## Rising edge

The rising edge was the follower's (`doc/notes/follower-class-ab.md`).

## Rows

The `pulse` bench prints the overshoot and undershoot of both edges as a share of the step and the lowest `out` over the record, held by the project's rows `pulse_rise_overshoot`, `pulse_fall_undershoot` (at most 5%) and `pulse_floor` (at least 85 mV) at every corner. With both fixes the extracted channel gives at most 1.4% on the falling edge (ss_cold) and nothing measurable on the rising edge, and `out` stays 20 mV or more above the floor.

Figures are from the `pulse` bench at tt, ss_cold and ff_hot: the first two paragraphs on the schematic, the last on the extracted core.
