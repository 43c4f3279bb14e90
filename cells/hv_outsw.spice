* hv_outsw: output switch, closed once calibration is done
.subckt hv_outsw vdda vss en in out

* enable complement
xin en_b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xip en_b en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* transmission gate: a few kohm against the 150 kohm output, small so the search sees little of it
xtn in en out vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xtp in en_b out vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17

.ends hv_outsw
