* Input-referred noise
.param code=8 test=0 iin=1u
.include spice/rx.spice
.include benches/corner.inc
.include benches/harness.inc
Vdd vdd 0 dc {vdd}

* photodiode at 1 uA, noiseless source
Ipd in 0 dc {iin} ac 1

* The kit's poly resistors are silent in .noise, so lumen.poly puts the
* thermal noise of each of their chains across its ends here
POLY_ELEMENTS

.control
set wr_singlescale
set wr_vecnames
op
let temp = v(temp_probe)
wrdata noise.op v(xrx.out_i) temp v(out) v(xrx.xtrim.sense) v(in) v(vdd)
POLY_VALUES
* one point a summary, so the integrated plot holds every device's share
noise v(out) Ipd dec 20 1 10k 1
print all > noise.groups
setplot previous
wrdata noise.spec inoise_spectrum
.endc
.end
