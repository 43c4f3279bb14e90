* hv_core with an element line whose nodes run on after its parameters
.subckt hv_core vdda vss vbp vbd sign mag4 mag3 mag2 mag1 mag0 half vout
xqa vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xm1 da ea w=100 l=2 tail vdda sky130_fd_pr__pfet_g5v0d10v5 ad=50 as=50 pd=201 ps=201
xm2 db eb tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=50 as=50 pd=201 ps=201
.ends hv_core
