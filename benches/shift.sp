hv_lsup and hv_lsdn delay and idle current

* each shifter on its own supplies for its current
vupd vdig_up 0 {vdig}
vupa vdda_up 0 {vdd}
vdnd vdig_dn 0 {vdig}
vdna vdda_dn 0 {vdd}

* up shifter: vdig input, 100 fF of DAC switch gates and the strobe input
vinu au 0 pulse(0 {vdig} 0.5u 1n 1n {0.5u-1n} 1u)
rinu au inu 1k
xup vdig_up vdda_up 0 inu outu hv_lsup
cloadu outu 0 100f

* down shifter: vdda input as from hv_comp, the SAR's cmp input
vind ad 0 pulse(0 {vdd} 0.5u 1n 1n {0.5u-1n} 1u)
rind ad ind 1k
xdn vdda_dn vdig_dn 0 ind outd hv_lsdn
cloadd outd 0 10f

.control
set num_threads=1
save v(inu) v(outu) v(ind) v(outd) v(vdig_up) v(vdda_up) i(vupd) i(vupa) i(vdnd) i(vdna)
tran 0.05n 3u

meas tran vlow find v(vdig_up) at=0.1u
meas tran vhigh find v(vdda_up) at=0.1u
let hl = vlow/2
let hh = vhigh/2
set hl = $&hl
set hh = $&hh

meas tran upr trig v(inu) val=$hl rise=1 td=1.2u targ v(outu) val=$hh rise=1 td=1.2u
meas tran upf trig v(inu) val=$hl fall=1 td=1.2u targ v(outu) val=$hh fall=1 td=1.2u
meas tran dnr trig v(ind) val=$hh rise=1 td=1.2u targ v(outd) val=$hl rise=1 td=1.2u
meas tran dnf trig v(ind) val=$hh fall=1 td=1.2u targ v(outd) val=$hl fall=1 td=1.2u
let lsup_delay_ns = 1e9*((upr gt upf)*upr + (upf ge upr)*upf)
let lsdn_delay_ns = 1e9*((dnr gt dnf)*dnr + (dnf ge dnr)*dnf)
echo "lsup_delay_ns = $&lsup_delay_ns"
echo "lsdn_delay_ns = $&lsdn_delay_ns"

* idle current in each state, both supplies of each shifter
let iup = -(i(vupd) + i(vupa))
let idn = -(i(vdnd) + i(vdna))
meas tran iuph avg iup from=1.8u to=1.95u
meas tran iupl avg iup from=2.3u to=2.45u
meas tran idnh avg idn from=1.8u to=1.95u
meas tran idnl avg idn from=2.3u to=2.45u
let lsup_idle_high_na = iuph*1e9
let lsup_idle_low_na = iupl*1e9
let lsdn_idle_high_na = idnh*1e9
let lsdn_idle_low_na = idnl*1e9
echo "lsup_idle_high_na = $&lsup_idle_high_na"
echo "lsup_idle_low_na = $&lsup_idle_low_na"
echo "lsdn_idle_high_na = $&lsdn_idle_high_na"
echo "lsdn_idle_low_na = $&lsdn_idle_low_na"
.endc
.end
