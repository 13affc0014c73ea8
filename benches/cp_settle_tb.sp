vctrl preset settling testbench
.param vdd=1.8
.param thold=6u

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd nbias 10u
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrm1 vdd vmid 0 sky130_fd_pr__res_high_po_0p35 l=400
xrm2 vmid 0 0 sky130_fd_pr__res_high_po_0p35 l=400

* preset held for thold, pump disabled
vhold hold0 0 pwl(0 0 0.1u 0 0.2u {vdd} {thold} {vdd} {thold+0.2u} 0)
xbh hold0 0 0 vdd vdd vhold sky130_fd_sc_hd__clkbuf_4
xcp vdd 0 0 0 0 vhold vmid nbias vctrl cp
xlpf vctrl 0 lpf
.ic v(vctrl)=0 v(xlpf.nz)=0

.control
set num_threads=1
option method=trap
tran 2n 7.6u

* settling of C1 and vctrl to within 5 mV of vmid
let inhold = time lt 5.95u
let e1 = abs(v(xlpf.nz) - v(vmid)) * inhold
let e2 = abs(v(vctrl) - v(vmid)) * inhold
meas tran t1 when e1=5m cross=last > /dev/null
meas tran t2 when e2=5m cross=last > /dev/null
meas tran tstart when v(vhold)=0.9 rise=1 > /dev/null
meas tran err1 find v(xlpf.nz) at=5.9u > /dev/null
meas tran vm find v(vmid) at=5.9u > /dev/null
let tlast = t1
if t2 > t1
  let tlast = t2
end
let settle = (tlast - tstart) * 1e6
let ferr = (err1 - vm) * 1e3
echo "c1_settle_us = $&settle"
echo "c1_final_error_mv = $&ferr"

* drift after release
meas tran va find v(vctrl) at=6.5u > /dev/null
meas tran vb find v(vctrl) at=7.5u > /dev/null
let drift = (vb - va) * 1e3
echo "vctrl_drift_mv_per_us = $&drift"
.endc
.end
