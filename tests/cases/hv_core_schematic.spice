* hv_core cut down to its transducers and input stage, with a decoy cell around it
.subckt hv_decoy vdda vss ea
xqa vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40
xm1 vss ea vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
.ends hv_decoy

.subckt hv_core vdda vss vbp vbd sign mag4 mag3 mag2 mag1 mag0 half vout fd_sel von pair_sel

* transducers and their feeds
xqa vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xfa ea vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xfb eb vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xqc vss vss ec sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd vss vss ed sky130_fd_pr__pnp_05v5_W3p40L3p40
xfc ec vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xfd ed vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41

* pair mux
xpa ina pair_sel_b ea vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xpb inb pair_sel_b eb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xpc ina pair_sel ec vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xpd inb pair_sel ed vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* input pair
xm1 da ina tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=50 as=50 pd=201 ps=201
xm2 db inb tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=50 as=50 pd=201 ps=201
xm3 da da vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33
xrl vout vref vss sky130_fd_pr__res_high_po w=1.41 l=290

.ends hv_core
