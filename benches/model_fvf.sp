* Input stage, mirror and the stages after them, response and noise
* The error path is left out, because it only adds its conductance against
* out, which the model carries as gout, and its capacitance at in.
Vdd vdd 0 dc {vdd}
Cpd in 0 20p
Ipd in 0 dc 1u ac 1
Xbias vdd 0 pb pc nb nc vf vfr bias
Xfvf vdd 0 in g vr pb pc nb nc vf vfr fvf
Xmirror vdd in g out_i mirror

* next stages of out_i as in the channel: load switched on, follower with
* the ADC load, trim pad off, and the wire loads between the blocks
Vtest testd 0 dc 0
Rtest testd test 1k
Xload out_i 0 load_en load
Xfollower vdd 0 out_i out out pb follower
Xpad vdd 0 out_i pad test load_en trim_pad
Cpad pad 0 1p
Cadc out 0 5p
Cwouti out_i 0 40f
Cwout out 0 60f

* current from the replica rail into in, as the error path passes it
Irail vr in dc @rail@

* input edges for the slew of g, off in the other analyses
Islew in 0 dc 0 pwl(@slew_pwl@)
.nodeset v(in)=0.84 v(g)={vdd-0.7} v(vr)=0.93 v(pb)={vdd-0.73} v(pc)={vdd-0.98}
.nodeset v(nb)=0.87 v(nc)=1.05 v(xfvf.d)=0.43 v(vf)=0.56 v(vfr)=0.67 v(out_i)=0.56 v(out)=0.56

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point with the load
op
wrdata fvf.op v(in) v(g) v(out_i) v(vdd)

* replica rail against the current drawn from it
dc irail @rail_low@ @rail_high@ 5n
wrdata fvf_rail.dc v(vr) v(in) v(out_i)

* response of out_i and g to the photodiode current
ac dec 20 100 10Meg
wrdata fvf_response.ac v(out_i) v(g)

* input-referred noise with the load, whose poly resistor is silent here
noise v(out_i) Ipd dec 10 1 10k
setplot noise1
wrdata fvf_noise.spec inoise_spectrum

* g and in over the large input edges
tran 20n @slew_end@ 0 20n
wrdata fvf_slew.tran v(g) v(in)
.endc
