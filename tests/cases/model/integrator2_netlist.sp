* Cells of a bench, cut to what the model's block runs read
.subckt integrator1 x_p fb_p out_p
XCFP x_p fb_p cap_cmim w=9u l=9u
.ends integrator1

.subckt integrator2 in_p in_n opout_p opout_n out_p out_n x_p x_n bs
XCSP1 x_p in_p cap_cmim w=12.88u l=12.88u
XCFP x_p fb_p cap_cmim w=4.45u l=4.45u
XCFN x_n fb_n cap_cmim w=4.45u l=4.45u
.ends integrator2
