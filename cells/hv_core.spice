* hv_core: transducers, symmetrical OTA, vdda/2 divider and injection DAC
.subckt hv_core vdda vss vbp vbd sign mag4 mag3 mag2 mag1 mag0 half vout fd_sel von pair_sel ena_sel

* transducers and their 5 uA feeds
xqa vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xfa ea vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xfb eb vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41

* second pair, always biased, so a change of pair has no thermal or start-up transient
xqc vss vss ec sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd vss vss ed sky130_fd_pr__pnp_05v5_W3p40L3p40
xfc ec vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xfd ed vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41

* pair mux at the OTA gates, ea/eb with pair_sel low and ec/ed with it high
* The emitters sit at 0.55 to 0.85 V, so with its gate at vdda each NMOS has 2.15 V of drive and
* 1.5 kohm on at ss_cold. With the pair's 0.13 pF of gate and the emitter's 5 kohm a change of
* pair settles in a few ns, and the 4 fC of channel charge is gone as fast. The gates draw no
* current, so the on resistance adds no offset. An off switch sees only the mV between two
* emitters, and its junctions leak about 20 pA at 125 C (ff), under 1 uV on an emitter.
xpa ina pair_sel_b ea vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xpb inb pair_sel_b eb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xpc ina pair_sel ec vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xpd inb pair_sel ed vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* tail, 10 uA from two bias copies
xta tail vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xtb tail vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41

* input pair: wide for weak inversion, so gm1 tracks the bias, and 200 um2 for flicker noise
xm1 da ina tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=50 as=50 pd=201 ps=201
xm2 db inb tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=50 as=50 pd=201 ps=201

* diode loads, also the injection nodes
* W=16 L=8 rather than W=8 L=16: same area for flicker and matching, half the vdsat,
* so xm6 stays saturated with vout 0.78 V below vmid at 3.0 V and 125 C
xm3 da da vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33
xm4 db db vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33

* da path, B = 4 copies of the load into the third mirror
xm5a pm da vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33
xm5b pm da vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33
xm5c pm da vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33
xm5d pm da vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33

* third mirror, 1:1
* W=80 keeps xm8 saturated with vout 0.78 V above vmid at 3.0 V and 125 C (fast),
* where W=40 had 0.62 V of vdsat against 0.83 V of drain-source voltage
xm7 pm pm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 ad=40 as=40 pd=161 ps=161
xm8 vout pm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 ad=40 as=40 pd=161 ps=161

* db path, B = 4 copies straight to the output
xm6a vout db vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33
xm6b vout db vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33
xm6c vout db vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33
xm6d vout db vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33

* second output stage, on only while fd_sel is high: the first stage's mirror image, so von moves
* opposite to vout and the two signal currents into vref cancel; every device is a copy of its
* twin in the first stage, so the two outputs match and their common mode stays near vref
* db path, B = 4 copies of the load into the second stage's mirror
xm9a pmn dbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33
xm9b pmn dbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33
xm9c pmn dbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33
xm9d pmn dbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33

* second stage's mirror, 1:1, sized as xm7 and xm8 for the same headroom at 3.0 V and 125 C
xm11 pmn pmn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 ad=40 as=40 pd=161 ps=161
xm12 von pmn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 ad=40 as=40 pd=161 ps=161

* da path, B = 4 copies straight to von
xm10a von dan vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33
xm10b von dan vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33
xm10c von dan vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33
xm10d von dan vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33

* mode switches: the copies' gates follow da and db while fd_sel is high, and sit at vss with
* the mirror's gate at vdda while it is low, so the stage carries no current in single-ended mode.
* The gates draw no DC current, so the on resistance adds no offset; L=1 keeps the off leakage
* from da and db into vss to picoamps at 125 C, and the two sides leak alike.
xsda dan fd_sel da vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
xsdb dbn fd_sel db vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
xoda dan fd_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
xodb dbn fd_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
xopm pmn fd_sel vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

* load resistors and vdda/2 divider, all 1.41 um res_high_po; the second R_L matches the first
xrl vout vref vss sky130_fd_pr__res_high_po w=1.41 l=290
xrln von vref vss sky130_fd_pr__res_high_po w=1.41 l=290
xrt rsup vref vss sky130_fd_pr__res_high_po w=1.41 l=700
xrb vref rgnd vss sky130_fd_pr__res_high_po w=1.41 l=700

* power-down: the divider cut at both rails, so no path is left while ena_sel is low.
* The switches sit at the rail ends, where each has the full supply as gate drive and no body
* effect. An NMOS beside vref lost its drive once R_L pulled vref up at code +31 (gain asymmetry
* 20 % at tt). Twelve PMOS fingers against four NMOS give both legs about the same on resistance,
* a few hundred ohms against 165 kohm a leg, so what is left moves vref by a few mV at most and
* the calibration takes it out.
xsup1 rsup ena_sel_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xsup2 rsup ena_sel_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xsup3 rsup ena_sel_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xsup4 rsup ena_sel_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xsup5 rsup ena_sel_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xsup6 rsup ena_sel_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xsup7 rsup ena_sel_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xsup8 rsup ena_sel_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xsup9 rsup ena_sel_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xsup10 rsup ena_sel_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xsup11 rsup ena_sel_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xsup12 rsup ena_sel_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xgnd1 rgnd ena_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xgnd2 rgnd ena_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xgnd3 rgnd ena_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xgnd4 rgnd ena_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xin_ena ena_sel_b ena_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xip_ena ena_sel_b ena_sel vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* bit, mode and pair complements on vdda
xin_pair pair_sel_b pair_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xip_pair pair_sel_b pair_sel vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xin_fd fd_sel_b fd_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xip_fd fd_sel_b fd_sel vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xin_sign sign_b sign vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xip_sign sign_b sign vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xin_mag4 mag4_b mag4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xip_mag4 mag4_b mag4 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xin_mag3 mag3_b mag3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xip_mag3 mag3_b mag3 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xin_mag2 mag2_b mag2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xip_mag2 mag2_b mag2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xin_mag1 mag1_b mag1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xip_mag1 mag1_b mag1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xin_mag0 mag0_b mag0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xip_mag0 mag0_b mag0 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xin_half half_b half vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xip_half half_b half vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* DAC sources: one step is two sub-devices, the half unit is one
* 16 steps
xu4_0 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_1 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_2 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_3 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_4 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_5 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_6 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_7 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_8 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_9 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_10 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_11 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_12 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_13 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_14 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_15 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_16 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_17 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_18 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_19 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_20 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_21 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_22 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_23 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_24 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_25 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_26 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_27 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_28 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_29 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_30 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu4_31 g4 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
* 8 steps
xu3_0 g3 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu3_1 g3 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu3_2 g3 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu3_3 g3 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu3_4 g3 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu3_5 g3 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu3_6 g3 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu3_7 g3 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu3_8 g3 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu3_9 g3 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu3_10 g3 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu3_11 g3 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu3_12 g3 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu3_13 g3 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu3_14 g3 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu3_15 g3 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
* 4 steps
xu2_0 g2 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu2_1 g2 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu2_2 g2 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu2_3 g2 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu2_4 g2 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu2_5 g2 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu2_6 g2 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu2_7 g2 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
* 2 steps
xu1_0 g1 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu1_1 g1 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu1_2 g1 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu1_3 g1 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
* 1 step
xu0_0 g0 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xu0_1 g0 vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
* half step
xuh_0 gh vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3

* steering: each group to the injection bus or the dump
xso4 inj mag4 g4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsd4 dump mag4_b g4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xso3 inj mag3 g3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsd3 dump mag3_b g3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xso2 inj mag2 g2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsd2 dump mag2_b g2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xso1 inj mag1 g1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsd1 dump mag1_b g1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xso0 inj mag0 g0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsd0 dump mag0_b g0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsoh inj half gh vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsdh dump half_b gh vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* sign: bus into da raises vout, into db lowers it
xssa da sign_b inj vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xssb db sign inj vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* dump held near the load-diode voltage, so the sources never see a big step
xmd dump dump vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33

.ends hv_core
