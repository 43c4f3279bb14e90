* hv_core renumbered and flat, as an extraction writes it, with fingers and parasitics
.SUBCKT hv_core vdda vss vbp vbd sign mag4 mag3 mag2 mag1 mag0 half vout fd_sel von
+ pair_sel
X0 da ina tail vdda sky130_fd_pr__pfet_g5v0d10v5 ad=12.5 pd=51 as=12.5 ps=51 w=25 l=2
X1 db inb tail vdda sky130_fd_pr__pfet_g5v0d10v5 ad=12.5 pd=51 as=12.5 ps=51 w=25 l=2
X2 tail ina da vdda sky130_fd_pr__pfet_g5v0d10v5 ad=12.5 pd=51 as=12.5 ps=51 w=25 l=2
X3 tail inb db vdda sky130_fd_pr__pfet_g5v0d10v5 ad=12.5 pd=51 as=12.5 ps=51 w=25 l=2
X4 eb vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 ad=10 pd=41 as=10 ps=41 w=20 l=4
X5 vss vss eb SKY130_FD_PR__PNP_05V5_W3P40L3P40
X6 da ina tail vdda sky130_fd_pr__pfet_g5v0d10v5 ad=12.5 pd=51 as=12.5 ps=51
+ w=25 l=2
X7 ea vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 ad=10 pd=41 as=10 ps=41 w=20 l=4
X8 da da vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=8 pd=33 as=8 ps=33 w=16 l=8
X9 db inb tail vdda sky130_fd_pr__pfet_g5v0d10v5 ad=12.5 pd=51 as=12.5 ps=51 w=25 l=2
X10 tail ina
+ da vdda sky130_fd_pr__pfet_g5v0d10v5 ad=12.5 pd=51 as=12.5 ps=51 w=25 l=2
X11 tail inb db vdda sky130_fd_pr__pfet_g5v0d10v5 ad=12.5 pd=51 as=12.5 ps=51 w=25 l=2
X12 ina pair_sel_b ea vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5 as=1 ps=5 w=2 l=0.5
X13 ec pair_sel ina vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5 as=1 ps=5 w=2 l=0.5
X14 vss vss ed sky130_fd_pr__pnp_05v5_W3p40L3p40
X15 vss vss ec sky130_fd_pr__pnp_05v5_W3p40L3p40
X16 ec vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 ad=10 pd=41 as=10 ps=41 w=20 l=4
X17 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40
X18 vout a_1520_880# vss sky130_fd_pr__res_high_po_1p41 l=290
C0 ea vss 1.21f
C1 eb vss 1.19f
C2 da tail 0.35f
.ENDS
