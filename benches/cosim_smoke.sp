hunvelt co-simulation smoke test

.include cells/hv_afe.spice
.include cells/hunvelt.spice

* supplies
vdda vdda 0 {vdd}
vdig vdig 0 {vdig}

* clock and reset through the pad resistance
vclk clk_src 0 pulse(0 {vdig} 0.5u 1n 1n 499n 1u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 2u 0 2.001u {vdig})
rrst rst_src rst_n 1k

* idle control pins
rcal cal_req 0 1k
rtrim trim_load 0 1k
rtc5 trim_code5 0 1k
rtc4 trim_code4 0 1k
rtc3 trim_code3 0 1k
rtc2 trim_code2 0 1k
rtc1 trim_code1 0 1k
rtc0 trim_code0 0 1k
rth trim_half 0 1k

* comparator reference
vmid vmid_src 0 {vdd/2}
rmid vmid_src vmid 1k

xdut vdda vdig 0 clk rst_n cal_req trim_load trim_code5 trim_code4 trim_code3 trim_code2
+ trim_code1 trim_code0 trim_half vmid vout done code5 code4 code3 code2 code1 code0 half hunvelt

* loads
cvout vout 0 10p
cdone done 0 100f
cc5 code5 0 100f
cc4 code4 0 100f
cc3 code3 0 100f
cc2 code2 0 100f
cc1 code1 0 100f
cc0 code0 0 100f
chalf half 0 100f

.control
set num_threads=1
save v(vdig) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(xdut.strobe) v(vout) v(vmid)
tran 2n 16u

let level = v(vdig)[0]/2
let t_done = -1
meas tran t_done when v(done)=level rise=1
if t_done gt 0
  let t_done_us = t_done*1e6
  echo "t_done_us = $&t_done_us"
else
  echo "error: done never rose"
end

* code read from the pins at the end of the run
let last = length(time) - 1
let sign = v(code5)[last] gt level
let magnitude = 16*(v(code4)[last] gt level) + 8*(v(code3)[last] gt level) + 4*(v(code2)[last] gt level) + 2*(v(code1)[last] gt level) + (v(code0)[last] gt level)
let code_final = 32*sign + magnitude
let half_final = v(half)[last] gt level
echo "code_final = $&code_final"
echo "half_final = $&half_final"

* strobe pulses counted as rising crossings of mid-rail
let high = v(xdut.strobe) gt level
let n = length(high)
let rises = high[1,n-1] - high[0,n-2]
let strobe_pulses = mean(rises gt 0)*length(rises)
echo "strobe_pulses = $&strobe_pulses"

let vout_offset_mv = 1000*(v(vout)[last] - v(vmid)[last])
echo "vout_offset_mv = $&vout_offset_mv"
.endc
.end
