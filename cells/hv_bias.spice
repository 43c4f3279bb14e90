* hv_bias: constant-gm beta multiplier, start-up and temperature-flat DAC reference

.subckt hv_bias vdda vss vbp vbn vbd ena_sel

* beta multiplier
* The reference and degenerated devices run at the OTA pair's density (5 uA per W=100, L=2),
* so gm of the pair follows 1/R_B over process and temperature.
XPREF pgate pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58   $ reference, copy of a pair device
XPDEG1 vbn pgate rsource rsource sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58   $ K = 4 units
XPDEG2 vbn pgate rsource rsource sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
XPDEG3 vbn pgate rsource rsource sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
XPDEG4 vbn pgate rsource rsource sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
XRB vdda rsource vss sky130_fd_pr__res_high_po w=0.35 l=15.8   $ R_B, 5 uA at tt
XNMIR pgate vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ unit of the vbn family
XNDIODE vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ vbn diode, 5 uA

* vbp diode
XPVBP vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ contract with hv_core mirrors
XNVBP vbp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start-up
* The pull-up keeps startup high while vbn is low, and the injector then pulls pgate down.
* Once vbn is up the sense device holds startup near vss, so the injector is off.
XSTARTPULL1 startup vbn pull vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, about 0.2 uA when running
XSTARTPULL2 pull vbn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The sense device is only about twice the pull-up when running, so the injector stays on until
* I_B is near half its final value. At W=5 it was 25 times the pull-up and let go at a few per
* cent of I_B. The loop then could fall back and be kicked again, so 2 fF more on startup moved
* the settling at tt from 2.0 to 2.9 us.
XSTARTSENSE startup vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTARTINJECT pgate startup inject vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The injector's path is opened in sleep, where the pull-ups hold startup high: a clamp on startup
* would draw their 0.6 to 0.8 uA. Twice the injector's width, so it does not slow the start.
XSTARTGATE inject ena_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DAC reference, I_D = VEB/R_D + alpha*I_B
XPEMIT follow vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1 uA into the PNP
XNFOLLOWA follow follow emitter vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matched follower pair
XQREF vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XNFOLLOWB vbd follow rdtop vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRD1 rdtop rd1 vss sky130_fd_pr__res_high_po w=0.35 l=96.6   $ R_D, same width as R_B
XRD2 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.35 l=96.6
XRD3 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.35 l=96.6
XRD4 rd3 rd4 vss sky130_fd_pr__res_high_po w=0.35 l=96.6
XRD5 rd4 rd5 vss sky130_fd_pr__res_high_po w=0.35 l=96.6
XRD6 rd5 rd6 vss sky130_fd_pr__res_high_po w=0.35 l=96.6
XRD7 rd6 rd7 vss sky130_fd_pr__res_high_po w=0.35 l=96.6
XRD8 rd7 rd8 vss sky130_fd_pr__res_high_po w=0.35 l=96.6
XRD9 rd8 rd9 vss sky130_fd_pr__res_high_po w=0.35 l=96.6
XRD10 rd9 rd10 vss sky130_fd_pr__res_high_po w=0.35 l=96.6
XRD11 rd10 rd11 vss sky130_fd_pr__res_high_po w=0.35 l=96.6
XRD12 rd11 vss vss sky130_fd_pr__res_high_po w=0.35 l=96.6
XNPTAT vbd vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12.8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ alpha, tuned for flat I_D/gm

* vbd slew boost
* I_D alone slews the 3 pF on vbd down from vdda in about 3 us after the loop starts.
* The boost pulls vbd down while a copy of the vbd diode carries less than a fixed share
* of I_B, and lets go when vbd is within about 25 mV of its final value.
XPVBDSENSE1 boost vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 8 DAC units, 8/51 of I_D
XPVBDSENSE2 boost vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPVBDSENSE3 boost vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPVBDSENSE4 boost vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPVBDSENSE5 boost vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPVBDSENSE6 boost vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPVBDSENSE7 boost vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPVBDSENSE8 boost vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNVBDSENSE1 boost vbn sink vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ about half the copy
XNVBDSENSE2 sink vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBOOST vss boost vbd vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbd diode, 51 units of the DAC sub-device
* 51, so the step is still 0.264 C at 125 C on slow devices and 31.5 steps reach 8 C;
* it is then 0.33 C at -40 C on fast devices, which the residual budget holds
XPDAC1 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC2 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC3 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC4 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC5 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC6 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC7 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC8 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC9 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC10 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC11 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC12 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC13 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC14 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC15 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC16 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC17 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC18 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC19 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC20 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC21 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC22 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC23 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC24 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC25 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC26 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC27 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC28 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC29 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC30 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC31 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC32 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC33 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC34 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC35 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC36 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC37 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC38 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC39 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC40 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC41 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC42 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC43 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC44 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC45 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC46 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC47 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC48 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC49 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC50 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDAC51 vbd vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
* With ena_sel low the PMOS gate lines sit at vdda and vbn at vss, so every mirror of the sensor is
* off within 0.3 us. follow is pulled to vss as well: left floating, it kept the follower from vbd
* conducting with a current that decays over milliseconds (185 nA at tt 20 us after the edge).
* Each switch is off while the sensor runs and carries only its leakage, at most 1e-5 of its line's
* current at ff_hot, so the gain and the DAC step move by less than that over temperature.
* A parked line has no DC load, so the on resistance only sets how fast it is released.
* boost is parked too, or with vbd at vdda the boost device could turn on from a floating gate and
* pull vbd against its switch.
XENAN ena_b ena_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ complement on vdda, for XSLEEPN's gate only
XENAP ena_b ena_sel vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSLEEPG pgate ena_sel vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 pA at ff_hot against 6.7 uA, 15 kohm on
XSLEEPP vbp ena_sel vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 pA against 6.7 uA
XSLEEPD vbd ena_sel vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 pA against 1.3 uA
XSLEEPB boost ena_sel vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ leaks toward vdda, where boost rests
XSLEEPN vbn ena_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 60 pA at ff_hot against 6.7 uA, 4 kohm on
XSLEEPF follow ena_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 62 pA at ff_hot against 1 uA

.ends hv_bias
