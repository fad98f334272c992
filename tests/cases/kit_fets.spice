* A miniature models_fet.spice in the form of the kit's, written for the
* tests of lumen.kitfets: two MOSFET subcircuits, each with two binned cards
* and a card parameter that depends on the instance's width

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w}
+ sa = 0 sb = 0 sd = 0
+ swx_vth = {sw_vth0_n+sw_mm_vth0_n*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ swx_nrds = {89.1*nf/w+443.5}

Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nrd = {nrd} nrs = {nrs} sa = {sa} sb = {sb} sd = {sd} nf = {nf}
* + deltox = 0.3*(sw_tox_lv_corner - sw_tox_lv_nom)
+ delvto = {swx_vth*(0.008*8/l+0.992)}


.model nshort_model.1 nmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 1E-6
+ wmax = 1.01E-3 version = 4.5
+ rdsw = {swx_nrds} toxe = {4.1E-9/sw_ratio}

.model nshort_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 8E-6 wmin = 1E-6
+ wmax = 1.01E-3 version = 4.5
+ rdsw = {swx_nrds} toxe = {4.1E-9/sw_ratio}
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w} sa = 0 sb = 0 sd = 0
+ swx_nrds = {361*nf/w+1489}

Msky130_fd_pr__pfet_01v8_lvt  d g s b plowvt_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nrd = {nrd} nrs = {nrs} sa = {sa} sb = {sb} sd = {sd} nf = {nf}
+ delvto = {sw_vth0_p*(0.005*8/l+0.995)+sw_mm_vth0_p*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}

.model plowvt_model.1 pmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 3.5E-7
+ wmax = 1.01E-3 version = 4.5
+ rdsw = {swx_nrds}

.model plowvt_model.2 pmos
+ level = 54 lmin = 3.5E-7 lmax = 8E-6 wmin = 3.5E-7
+ wmax = 1.01E-3 version = 4.5
+ rdsw = {swx_nrds}
.ends sky130_fd_pr__pfet_01v8_lvt
