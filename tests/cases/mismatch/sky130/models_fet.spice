* Subcircuits in the form of the SKY130 transistor model file, without their model cards

* The threshold mismatch sits in swx_vth, which delvto scales by a width and length factor
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}

Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nf = {nf}
* + mulu0  = sw_u0_sky130_fd_pr__nfet_01v8
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
.ends sky130_fd_pr__nfet_01v8

* The threshold mismatch is a term of its own in delvto, outside the width and length factor
.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1

Msky130_fd_pr__pfet_01v8_lvt  d g s b plowvt_model l = {l} w = {w} nf = {nf}
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8_lvt+sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc)*(0.005*8/l+0.995)*(0.008*7/w+0.992)*(0.0006*56/(w*l)+0.9994)+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc}
.ends sky130_fd_pr__pfet_01v8_lvt

* The threshold mismatch is scaled by a factor that the study does not read
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1

Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w} nf = {nf}
+ delvto = {1.5*sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_01v8
