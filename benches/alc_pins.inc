* DAC enable and code
* A deck that runs the DAC sets alc_en and alc_code after it includes the
* harness, because ngspice keeps the last definition of a parameter. The
* bits follow the voltage of alc_code_v, each rounded from half a step above
* the code, so a dc sweep of Valc_code steps the code. A dc sweep of
* Valc_select from 0 to 8 sets each bit alone at 1 to 7 and every bit at 8,
* in one run that continues from point to point. A deck steps the code in
* a transient with a source of its own across Ralc_step.
.param alc_en=0 alc_code=0
Valc_en alc_end 0 dc {vdd*alc_en}
Valc_code alc_code_v alc_step dc {alc_code}
Ralc_step alc_step 0 1
Valc_select alc_select 0 dc 0
Ba0 a0d 0 v={vdd}*min(floor((v(alc_code_v)+0.5)/1)-2*floor((v(alc_code_v)+0.5)/2)+u(0.5-abs(v(alc_select)-1))+u(v(alc_select)-7.5),1)
Ba1 a1d 0 v={vdd}*min(floor((v(alc_code_v)+0.5)/2)-2*floor((v(alc_code_v)+0.5)/4)+u(0.5-abs(v(alc_select)-2))+u(v(alc_select)-7.5),1)
Ba2 a2d 0 v={vdd}*min(floor((v(alc_code_v)+0.5)/4)-2*floor((v(alc_code_v)+0.5)/8)+u(0.5-abs(v(alc_select)-3))+u(v(alc_select)-7.5),1)
Ba3 a3d 0 v={vdd}*min(floor((v(alc_code_v)+0.5)/8)-2*floor((v(alc_code_v)+0.5)/16)+u(0.5-abs(v(alc_select)-4))+u(v(alc_select)-7.5),1)
Ba4 a4d 0 v={vdd}*min(floor((v(alc_code_v)+0.5)/16)-2*floor((v(alc_code_v)+0.5)/32)+u(0.5-abs(v(alc_select)-5))+u(v(alc_select)-7.5),1)
Ba5 a5d 0 v={vdd}*min(floor((v(alc_code_v)+0.5)/32)-2*floor((v(alc_code_v)+0.5)/64)+u(0.5-abs(v(alc_select)-6))+u(v(alc_select)-7.5),1)
Ba6 a6d 0 v={vdd}*min(floor((v(alc_code_v)+0.5)/64)-2*floor((v(alc_code_v)+0.5)/128)+u(0.5-abs(v(alc_select)-7))+u(v(alc_select)-7.5),1)
Ralc_en alc_end alc_en 1k
Ra0 a0d a0 1k
Ra1 a1d a1 1k
Ra2 a2d a2 1k
Ra3 a3d a3 1k
Ra4 a4d a4 1k
Ra5 a5d a5 1k
Ra6 a6d a6 1k
