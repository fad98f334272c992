* Ambient-light DAC at the channel's input voltage
Vdd vdd 0 dc {vdd}
Xbias vdd 0 pb pc nb nc vf vfr bias

* output held at v(in), its current read through a unit transresistance
Vin in 0 dc @vin@ ac 1
Hsense sense 0 Vin 1

* enable and code pins through 1 kohm, the code as a voltage swept over 0 to 127
Ven end 0 dc {vdd}
Ren end en 1k
Vcode code change dc 127

* code 111 to 127 at 5 us and back at 105 us, all bits within 10 ns
Vchange change 0 dc 0 pwl(0 0 5u 0 5.01u 16 105u 16 105.01u 0)
Ba0 a0d 0 v={vdd}*(floor(v(code)+0.5)-2*floor((v(code)+0.5)/2))
Ba1 a1d 0 v={vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
Ba2 a2d 0 v={vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
Ba3 a3d 0 v={vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
Ba4 a4d 0 v={vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
Ba5 a5d 0 v={vdd}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
Ba6 a6d 0 v={vdd}*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))
Ra0 a0d a0 1k
Ra1 a1d a1 1k
Ra2 a2d a2 1k
Ra3 a3d a3 1k
Ra4 a4d a4 1k
Ra5 a5d a5 1k
Ra6 a6d a6 1k
Xdut vdd 0 in en a0 a1 a2 a3 a4 a5 a6 pb alc
.nodeset v(pb)={vdd-0.73} v(pc)={vdd-0.98} v(nb)=0.87 v(nc)=1.05 v(vf)=0.56 v(vfr)=0.67

* the poly resistors are silent in .noise, so each chain gets a noise source
@poly_elements@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point at full code, and the resistance of each poly chain
op
wrdata alc.op v(in) v(pb) v(sense)
@poly_control@

* output current noise at full code, as a voltage across the unit transresistance
noise v(sense) Vin dec 10 1 10k
setplot noise1
wrdata alc_noise.spec onoise_spectrum

* current into in at every code
dc vcode 0 127.5 1
wrdata alc_codes.dc v(sense)

* full-code current against the voltage of in
dc vin @from@ @to@ 10m
wrdata alc_output.dc v(sense)

* current into in over the code change and back, after every full-code run
* Integrate with Gear, because the trapezoidal rule leaves the current of the
* held in ringing from step to step once a code change has moved its charge.
option method=gear
alter vcode dc=111
tran 25n 205u
wrdata alc_change.tran v(sense)
.endc
