* hv_bias start-up from a fast or slow supply ramp

.param ramp=1u

* supply ramp through a small source impedance
VSUPPLY supply 0 PWL(0 0 {ramp} {vdd})
RSUPPLY supply vdda 10
VBIASMETER vdda vdda_bias 0

XBIAS vdda_bias 0 vbp vbn vbd hv_bias

* vbp load: replica pair device and 12 hv_core mirrors
* The replica's gate and drain nodes ramp with the supply so that no junction is forward biased before vdda is up.
XPFEED replica_source vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XREPLICA replica_drain replica_gate replica_source replica_source sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
VREPGATE replica_gate_source 0 PWL(0 0 {ramp} 0.72)
RREPGATE replica_gate_source replica_gate 1k
VREPDRAIN replica_drain 0 PWL(0 0 {ramp} 1.2)
XMIRRORS1 vdda vbp mirror_out bias_mirror4
XMIRRORS2 vdda vbp mirror_out bias_mirror4
XMIRRORS3 vdda vbp mirror_out bias_mirror4
VMIRROROUT mirror_out 0 PWL(0 0 {ramp} 0.8)

* vbn load: comparator preamp tail
XTAIL1 tail vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL2 tail vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
VTAIL tail 0 PWL(0 0 {ramp} 0.6)

* vbd load: 64 DAC sub-devices, one step of 2 into the meter and the rest into the dump
XDACSTEP1 dac_step vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDACSTEP2 dac_step vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDACREST1 vdda vbd dac_dump bias_dac8
XDACREST2 vdda vbd dac_dump bias_dac8
XDACREST3 vdda vbd dac_dump bias_dac8
XDACREST4 vdda vbd dac_dump bias_dac8
XDACREST5 vdda vbd dac_dump bias_dac8
XDACREST6 vdda vbd dac_dump bias_dac8
XDACREST7 vdda vbd dac_dump bias_dac8
XDACREST8 vdda vbd dac_dump bias_dac6
* vbd wiring inside the drawn hv_core, from its extraction (854 fF, 747 fF of it to vdda)
CWIRE_VBD vbd vdda 0.85p
VDACSTEP dac_step 0 PWL(0 0 {ramp} 1.0)
VDACDUMP dac_dump 0 PWL(0 0 {ramp} 1.0)

.subckt bias_mirror4 vdda vbp out
XM1 out vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 out vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3 out vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4 out vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends bias_mirror4

.subckt bias_dac8 vdda vbd out
XM1 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_dac8

.subckt bias_dac6 vdda vbd out
XM1 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_dac6

.tran 10n {ramp+30u} 0 20n
* Trapezoidal integration lets the meter currents of the DAC load drift by 1 % over 25 us
* while every device current stays put, so we use gear.
.option method=gear
.csparam tramp={ramp}

.save v(vdda) v(vbp) v(vbn) v(vbd) i(VBIASMETER) i(VDACSTEP) i(VDACDUMP)
.save @m.xbias.xndiode.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xbias.xnfollowb.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xbias.xnptat.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xbias.xstartinject.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xreplica.msky130_fd_pr__pfet_g5v0d10v5[gm]

.control
set num_threads=1
run

* currents, final values taken at the end of the run
let ib = @m.xbias.xndiode.msky130_fd_pr__nfet_g5v0d10v5[id]
let idac = @m.xbias.xnfollowb.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xbias.xnptat.msky130_fd_pr__nfet_g5v0d10v5[id]
let icopy = i(VDACSTEP) + i(VDACDUMP)
let istart = @m.xbias.xstartinject.msky130_fd_pr__nfet_g5v0d10v5[id]
let gm1 = @m.xreplica.msky130_fd_pr__pfet_g5v0d10v5[gm]
let last = length(time) - 1
let tend = time[last]
let ib_end = ib[last]
let id_end = idac[last]
let icopy_end = icopy[last]

* settling, the last time any of the three currents was outside 1 %
* A current that never rises (zero-current state) or still moves at the end reads as 1000 us.
let settle = 1000
if ib_end gt 1e-6 & id_end gt 1e-7 & icopy_end gt 1e-7
  let err_ib = abs(ib / ib_end - 1)
  let err_id = abs(idac / id_end - 1)
  let err_copy = abs(icopy / icopy_end - 1)
  let err = err_ib
  let err = (err_id gt err) * err_id + (err_id le err) * err
  let err = (err_copy gt err) * err_copy + (err_copy le err) * err
  let outside = err gt 0.01
  let k = last
  while k gt 0
    if outside[k] gt 0
      break
    end
    let k = k - 1
  end
  let tsettle = time[k] - time[0]
  let settle_raw = (tsettle - tramp) * 1e6
  if tend - tsettle gt 5e-6
    let settle = (settle_raw gt 0) * abs(settle_raw)
  end
end
let settle_us = settle
let ib_ua = ib_end * 1e6
let id_ua = id_end * 1e6
let isub_over_gm1_mv = i(VDACSTEP)[last] / 2 / gm1[last] * 1e3
let ivdda_ua = i(VBIASMETER)[last] * 1e6
let istart_na = istart[last] * 1e9
let istart_pct = istart[last] / ib_end * 100
print settle_us ib_ua id_ua isub_over_gm1_mv ivdda_ua istart_na istart_pct
.endc

.end
