hv_comp offset, delay, kickback and supply current

.param vmid = {vdd/2}
.param ramp_on = 1 seq_on = 0 vos = 0 period = 1u

* supplies, the comparator on its own source for its current
vcomp vdda_c 0 {vdd}
vana vdda 0 {vdd}
vdg vdig 0 {vdig}

* bias from the IP's own block
xbias vdda 0 vbp vbn vbd vdda hv_bias

* strobe, high in the second half of each cycle, through hv_lsup
vclk clk 0 pulse(0 {vdig} 0.5u 1n 1n {0.5u-1n} {period})
rclk clk clk_in 1k
xshift vdig vdda 0 clk_in strobe hv_lsup

* inp from a 150 kohm source, inn from vmid through 1 kohm
* The offset run ramps inp by 0.25 mV a cycle. The sequence run steps it once a cycle, on the
* clock's rising edge as the SAR does, relative to the trip point found by the ramp.
vmidsrc mid 0 {vmid}
vramp s1 mid pwl(0 {-8m*ramp_on} 64u {8m*ramp_on})
vseq s2 s1 pwl(0 {0.8*seq_on}
+ 1u {0.8*seq_on} 1.001u {(vos-0.5m)*seq_on}
+ 2u {(vos-0.5m)*seq_on} 2.001u {-0.8*seq_on}
+ 3u {-0.8*seq_on} 3.001u {(vos+0.5m)*seq_on}
+ 4u {(vos+0.5m)*seq_on} 4.001u {(vos-5m)*seq_on}
+ 5u {(vos-5m)*seq_on} 5.001u {(vos+5m)*seq_on}
+ 6u {(vos+5m)*seq_on} 6.001u {(vos-5m)*seq_on}
+ 7u {(vos-5m)*seq_on} 7.001u 0)
rsrc s2 inp 150k
cinp inp 0 0.1p
rinn mid inn 1k

xdut vdda_c 0 vbn strobe inp inn out hv_comp

* next stage
xdown vdda vdig 0 out cmp hv_lsdn
ccmp cmp 0 10f

.control
set num_threads=1
save v(inp) v(inn) v(strobe) v(out) v(vdda_c) v(mid) i(vcomp)

* offset: the input at which the decision flips on the ramp
tran 1n 65u
meas tran vsupply find v(vdda_c) at=1u
meas tran vmidval find v(mid) at=1u
let vhalf = vsupply/2
let v10 = 0.1*vsupply
let v90 = 0.9*vsupply
set vh = $&vhalf
set vl = $&v10
set vu = $&v90
set vm = $&vmidval
meas tran tflip when v(out)=$&vhalf rise=1 td=0.9u
if tflip > 0
  let tedge = floor((tflip - 0.5e-6)/1e-6)*1e-6 + 0.5e-6
  let vdiff = v(inp) - v(inn)
  meas tran dflip find vdiff at=$&tedge
  let comp_offset_mv = (dflip - 0.125e-3)*1e3
  echo "comp_offset_mv = $&comp_offset_mv"
  let vos_found = comp_offset_mv*1e-3
else
  echo "comp: decision never flipped on the ramp"
  let vos_found = 0
end

* sequence: recovery from 0.8 V, resolution, delay, kickback
alterparam ramp_on = 0
alterparam seq_on = 1
set vos = $&vos_found
alterparam vos = $vos
reset
tran 0.1n 9.2u

let expect = 0*vector(7)
let expect[0] = 1
let expect[3] = 1
let expect[5] = 1
let errors = 0
let k = 0
while k < 7
  let tsample = (k + 1)*1e-6 - 5e-9
  meas tran vsample find v(out) at=$&tsample
  let decided = vsample gt $vh
  let wrong = abs(decided - expect[k])
  if wrong gt 0.5
    echo "comp: wrong decision in cycle $&k"
  end
  let errors = errors + wrong
  let k = k + 1
end
echo "comp_errors = $&errors"

meas tran dfall1 trig v(strobe) val=$vh rise=1 td=4.2u targ v(out) val=$vl fall=1 td=4.2u
meas tran drise trig v(strobe) val=$vh rise=1 td=5.2u targ v(out) val=$vu rise=1 td=5.2u
meas tran dfall2 trig v(strobe) val=$vh rise=1 td=6.2u targ v(out) val=$vl fall=1 td=6.2u
if dfall1 > 0 & drise > 0 & dfall2 > 0
  let delays = vector(3)
  let delays[0] = dfall1
  let delays[1] = drise
  let delays[2] = dfall2
  let comp_delay_ns = vecmax(delays)*1e9
  echo "comp_delay_ns = $&comp_delay_ns"
end

* input settling after the -0.8 V step at 2 us
let vtau = $vm + $vos - 0.5e-3 - 0.632*(0.8 - 0.5e-3 + $vos)
meas tran ttau when v(inp)=$&vtau fall=1 td=2u
let inp_tau_ns = (ttau - 2e-6)*1e9
echo "inp_tau_ns = $&inp_tau_ns"

* kickback with inp = inn, both strobe edges
meas tran vrest find v(inp) at=7.45u
meas tran vhigh max v(inp) from=7.45u to=9.2u
meas tran vlow min v(inp) from=7.45u to=9.2u
let kicks = vector(2)
let kicks[0] = vhigh - vrest
let kicks[1] = vrest - vlow
let kickback_mv = vecmax(kicks)*1e3
echo "kickback_mv = $&kickback_mv"

* supply current, strobe low and strobe high after a decision
meas tran ilow avg i(vcomp) from=6.3u to=6.45u
meas tran ihigh avg i(vcomp) from=5.8u to=5.95u
let ipre_ua = -ilow*1e6
let latch_static_na = -(ihigh - ilow)*1e9
echo "ipre_ua = $&ipre_ua"
echo "latch_static_na = $&latch_static_na"

* idle: one decision, then strobe parked low
alterparam period = 100u
reset
tran 1n 3u
meas tran iidle avg i(vcomp) from=2u to=3u
let comp_idle_ua = -iidle*1e6
echo "comp_idle_ua = $&comp_idle_ua"
.endc
.end
