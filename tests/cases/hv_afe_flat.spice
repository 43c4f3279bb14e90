* A short hand-written netlist in the form of hv_afe extracted flat from its layout: the
* leaves' devices sit in hv_afe itself and a leaf's inner net n of instance xcore is xcore_n.
.subckt hv_afe vdda vdig vss vmid strobe sign mag4 mag3 mag2 mag1 mag0 half connect cmp vout fd_sel
+ connect_fd voutn pair_sel ena_sel
X0 xcore_rsup xcore_ena_sel_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X5 xcore_ina pair_sel_h xcore_ec vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X12 xcore_d1 xcore_ina xcore_tail vdda sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=21.16 as=2.9 ps=21.16 w=10 l=2
X13 xcore_d2 xcore_inb xcore_tail vdda sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=21.16 as=2.9 ps=21.16 w=10 l=2
X14 xcore_d1 xcore_ina xcore_tail vdda sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=21.16 as=2.9 ps=21.16 w=10 l=2
X20 xcomp_outp xcomp_ina xcomp_tail vdda sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=21.16 as=2.9 ps=21.16 w=10 l=2
X532 vss vss xcore_ea sky130_fd_pr__pnp_05v5_W3p40L3p40
X533 vss vss xcore_eb sky130_fd_pr__pnp_05v5_W3p40L3p40
X534 vss vss xcore_ec sky130_fd_pr__pnp_05v5_W3p40L3p40
X535 vss vss xcore_ed sky130_fd_pr__pnp_05v5_W3p40L3p40
C0 vo vss 32f
.ends
