* hv_comp: preamp, StrongARM latch and SR latch

.subckt hv_comp vdda vss vbn strobe inp inn out

* preamp tail, two copies of the hv_bias diode for 10 uA
xtail1 tail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=2.5 as=2.5 pd=11 ps=11
xtail2 tail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=2.5 as=2.5 pd=11 ps=11

* input pair
* Bodies are tied to the tail, in an isolated p-well over deep n-well, so the gate-to-body
* capacitance follows inp as well. Area sets the offset against the load on inp.
xinp cn inp tail tail sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=8 as=8 pd=33 ps=33
xinn cp inn tail tail sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=8 as=8 pd=33 ps=33

* cascodes to take the Miller capacitance off inp
xcn on vdda cn vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
xcp op vdda cp vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25

* loads, 100 kohm for a gain of 5 to 10 over the corners
xrn vdda on vss sky130_fd_pr__res_high_po w=0.69 l=212
xrp vdda op vss sky130_fd_pr__res_high_po w=0.69 l=212

* Hold the preamp outputs down at high frequency so the strobe's kick through the latch
* input pair stays small and the cascodes stay saturated.
xcop op vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcon on vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* latch tail
xclk foot strobe vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* latch input pair
xl1 d1 op foot vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17
xl2 d2 on foot vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17

* regeneration
xn1 x1 x2 d1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xn2 x2 x1 d2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xp1 x1 x2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp2 x2 x1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* precharge while strobe is low
xr1 x1 strobe vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xr2 x2 strobe vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xr3 d1 strobe vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xr4 d2 strobe vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* buffers, so x1 and x2 see equal loads whatever the SR latch holds
xb1n s x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xb1p s x1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xb2n r x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xb2p r x2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* SR latch of two NOR gates, set when inp is above inn
xsn1 qb s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsn2 qb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsp1 sqb s vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xsp2 qb q sqb vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xrn1 q r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xrn2 q qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xrp1 sq r vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xrp2 q qb sq vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* output buffer
xon out qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xop out qb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

.ends hv_comp
