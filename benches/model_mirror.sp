* Mirror at the channel's node voltages
Vdd vdd 0 dc {vdd}
* gate held through 1 kohm, drains held by the sources that read the currents
Vg gd 0 dc @vg@
Rg gd g 1k
Vin in 0 dc @vin@
Vout out_i 0 dc @vout@
Xdut vdd in g out_i mirror

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the output over the pad range
dc vout @from@ @to@ @step@
wrdata mirror_output.dc i(vout) i(vin)

* step the gate 1 mV either side for the current gain
dc vg @vg_low@ @vg_high@ 1m
wrdata mirror_gain.dc i(vout) i(vin)

* sweep the gate from far below its state to the supply for M1's large-signal law
dc vg @law_from@ @law_to@ 2m
wrdata mirror_law.dc i(vin)
.endc
