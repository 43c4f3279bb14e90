* hv_lsdn: vdda to vdig level shifter, non-inverting

.subckt hv_lsdn vdda vdig vss in out

* thick-oxide input inverter on vdig
* The PMOS gate rises past its vdig source, so it shuts off hard when in is high.
xan a in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xap a in vdig vdig sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* core output inverter, long channels for leakage at ff_hot
xon out a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.19 as=0.19 pd=1.88 ps=1.88
xop out a vdig vdig sky130_fd_pr__pfet_01v8 w=1.3 l=0.5 ad=0.38 as=0.38 pd=3.18 ps=3.18

.ends hv_lsdn
