Filter preset settling testbench
.param vdd=1.8

* supplies and bias block, enabled
vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias vmid vcal bias

* preset from 0.2 to 2.2 us, vcal selected from 1.2 us
vhold hold0 0 pwl(0 0 0.2u 0 0.2001u {vdd} 2.2u {vdd} 2.2001u 0)
vcalsel cal0 0 pwl(0 0 1.2u 0 1.2001u {vdd} 2.2u {vdd} 2.2001u 0)
xbh hold0 0 0 vdd vdd vhold sky130_fd_sc_hd__clkbuf_4
xbc cal0 0 0 vdd vdd calsel sky130_fd_sc_hd__clkbuf_4
vlow low 0 0
vhigh high 0 {vdd}

* preset lane, pump disabled
xcp vdd 0 low low low vhold vmid vcal calsel nbias vctrl nz cp
xlpf vctrl nz 0 lpf

* hold lanes, pump disabled with its pulling input high, no preset
xcpl vdd 0 high low low low vmid vcal low nbias vctrl_l nz_l cp
xlpfl vctrl_l nz_l 0 lpf
xcph vdd 0 low high low low vmid vcal low nbias vctrl_h nz_h cp
xlpfh vctrl_h nz_h 0 lpf

.ic v(vctrl)=0 v(nz)=0 v(vctrl_l)=0.4 v(nz_l)=0.4 v(vctrl_h)=1.4 v(nz_h)=1.4

.control
set num_threads=1
option method=trap
tran 1n 3.6u 0 1n

* preset edges
meas tran thold when v(vhold)=0.9 rise=1 > /dev/null
meas tran tcal when v(calsel)=0.9 rise=1 > /dev/null
let start = thold * 1e6
echo "preset_start_us = $&start"

* C1 and vctrl from 0 V to within 5 mV of vmid
let first = (time gt 0.1u) * (time lt 1.15u)
let e1 = abs(v(nz) - v(vmid)) * first
let e2 = abs(v(vctrl) - v(vmid)) * first
meas tran t1 when e1=5m cross=last > /dev/null
meas tran t2 when e2=5m cross=last > /dev/null
let tlast = t1
if t2 > t1
  let tlast = t2
end
let settle = (tlast - thold) * 1e6
echo "c1_settle_us = $&settle"
meas tran nz1 find v(nz) at=1.15u > /dev/null
meas tran vm1 find v(vmid) at=1.15u > /dev/null
let ferr = (nz1 - vm1) * 1e3
echo "c1_final_error_mv = $&ferr"

* C1 and vctrl from vmid to within 5 mV of vcal
let second = (time gt 1.15u) * (time lt 2.15u)
let e3 = abs(v(nz) - v(vcal)) * second
let e4 = abs(v(vctrl) - v(vcal)) * second
meas tran t3 when e3=5m cross=last > /dev/null
meas tran t4 when e4=5m cross=last > /dev/null
let tlast = t3
if t4 > t3
  let tlast = t4
end
let settle = (tlast - tcal) * 1e6
echo "cal_settle_us = $&settle"
meas tran nz2 find v(nz) at=2.15u > /dev/null
meas tran vc2 find v(vcal) at=2.15u > /dev/null
let ferr = (nz2 - vc2) * 1e3
echo "cal_final_error_mv = $&ferr"

* drift after release, and held at 0.4 and 1.4 V with the pump disabled
meas tran va find v(vctrl) at=2.6u > /dev/null
meas tran vb find v(vctrl) at=3.6u > /dev/null
meas tran la find v(vctrl_l) at=0.6u > /dev/null
meas tran lb find v(vctrl_l) at=3.6u > /dev/null
meas tran ha find v(vctrl_h) at=0.6u > /dev/null
meas tran hb find v(vctrl_h) at=3.6u > /dev/null
let drift = (vb - va) * 1e3
let drift_low = (lb - la) / 3 * 1e3
let drift_high = (hb - ha) / 3 * 1e3
echo "vctrl_drift_mv_per_us = $&drift"
echo "hold_drift_0v4_mv_per_us = $&drift_low"
echo "hold_drift_1v4_mv_per_us = $&drift_high"
.endc
.end
