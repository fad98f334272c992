# Block testbenches lost the temperature scaling

The load's testbench printed 496.2 kohm at 0 C and 496.5 kohm at 70 C at tt, where its own first run had printed 530.2 and 446.4 kohm. The bias schematic had gained `.param rtc=1`, which LVS needs to read its `l={L*rtc}` lengths, and the load, follower and FVF testbenches included `spice/bias.spice` after `benches/corner.inc`. ngspice keeps the last definition of a parameter, so `rtc` stayed 1 at every temperature, and with it every poly length of those decks, the extracted load's too. The rows still passed at every corner, because their limits are wide.

The three decks now include the schematics first, `benches/corner.inc` says why, and `tests/test_netlist.py` refuses a deck that includes a schematic after it. The channel benches were not affected, because `lumen/sim.py` puts the netlist ahead of the scaling.

Figures from `signoff sim signoff/load.toml block_load --corner tt` before and after, on the extracted load.
