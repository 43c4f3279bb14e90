* hv_cmpsel: the comparator's reference input, vmid in single-ended mode and von in differential mode
.subckt hv_cmpsel vdda vss fd_sel vmid von inn

* mode complement
xin fd_sel_b fd_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xip fd_sel_b fd_sel vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* Two transmission gates sized as hv_outsw's: a few kohm near mid-rail at 3.0 V, small against the
* 1 kohm-plus-pin source of vmid and the 150 kohm of von, and no DC current, so no offset.
* vmid path, closed while fd_sel is low
xmn vmid fd_sel_b inn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xmp vmid fd_sel inn vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
* von path, closed while fd_sel is high
xvn von fd_sel inn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xvp von fd_sel_b inn vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17

.ends hv_cmpsel
