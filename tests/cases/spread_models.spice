.subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1
+ w=1 l=1
.param  rmatch = {0.0206*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult)}
rbody r0 r1 rbody_model w = {w} l = {l+0.247}
.model rbody_model r
+ rsh = {320*(1+rmatch)}
.ends sky130_fd_pr__res_high_po

.subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
.param  mm_is = {0.13*0.0166*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
Qsky130_fd_pr__pnp_05v5_W3p40L3p40 c b e c sky130_fd_pr__pnp_05v5_W3p40L3p40_model
.model sky130_fd_pr__pnp_05v5_W3p40L3p40_model pnp is = {7.119e-18*(1+mm_is)} bf = 16.6
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40

.subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1 mult=1
* + carea = {MC_MM_SWITCH*AGAUSS(0,1.0,1)}
c1 c0 c1 2p
.ends sky130_fd_pr__cap_mim_m3_1
