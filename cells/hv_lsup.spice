* hv_lsup: vdig to vdda level shifter, non-inverting

.subckt hv_lsup vdig vdda vss in out

* complement on vdig
* Channels are long to keep the off device near 1 nA at ff_hot, where minimum length leaks 250 nA.
xin inb in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip inb in vdig vdig sky130_fd_pr__pfet_01v8 w=1.3 l=0.5 ad=0.38 as=0.38 pd=3.18 ps=3.18

* pull-downs
* Wide because their gates see only vdig, 1.6 V at ss_cold, against the thick-oxide threshold.
xda a in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xdb b inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* cross-coupled loads, long to lose the fight
xua a b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
xub b a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

* output driver for 100 fF
xon out a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xop out a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

.ends hv_lsup
