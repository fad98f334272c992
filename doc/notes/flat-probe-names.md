# Probes lost in the flat top cell

The first `pulse` run on the extracted top cell stopped at every start with `.nodeset syntax error` on the line that sets `v(xrx.xfvf.d)`. In one flat extraction of `rx`, Magic names a block's inner net after the instance and the label, so the FVF's `d` becomes `xfvf_d` and the trim array's `sense` becomes `xtrim_sense`. The hierarchical name `xrx.xfvf.d` no longer exists.

`lumen/sim.py` now detects a flat `rx` in the run's netlist and renames every probe of a block's inner net in the deck (`xrx.xfvf.d` to `xrx.xfvf_d`), and `lumen/figures.py` reads the records under the schematic names again, so one deck serves the schematic and the extracted macro. The first fix renamed only the deck's own lines and missed the nodesets in `benches/channel.inc`, which the deck includes, so the benches' includes are now written into the deck before the renaming. The nets that the benches probe are labelled in the block layouts (`d`, `sense`, `gz`, `rs`, `bot`) and the nets between blocks in the top cell.

The loop benches used to build the channel from its blocks so that they could cut the `g` line and the follower's feedback between two instances. A flat extraction has no instances to cut between, so `lumen.bench` now writes `rx_open` from the run's netlist, with the mirror's gates moved onto a net of their own and the follower's input gate likewise.

Figures from `signoff sim signoff/receiver.toml pulse --corner tt --samples 0` with the whole macro extracted: 498.09 kohm, the same as the core-extracted run.
