* Input-referred noise
.param code=8 test=0 iin=1u
.include spice/rx.spice
.include benches/corner.inc
.include benches/harness.inc
Vdd vdd 0 dc {vdd}

* photodiode at 1 uA, noiseless source
Ipd in 0 dc {iin} ac 1

.control
set wr_singlescale
set wr_vecnames
op
let iload = @m.xrx.xload.xmsw.msky130_fd_pr__nfet_01v8[id]
let temp = v(temp_probe)
wrdata noise.op v(xrx.out_i) iload temp v(out) v(xrx.xtrim.sense) v(in) v(vdd)
* one point a summary, so the integrated plot holds every device's share
noise v(out) Ipd dec 20 1 10k 1
print all > noise.groups
setplot previous
wrdata noise.spec inoise_spectrum
.endc
.end
