Bias generator start-up and enable testbench

* ramp supply 0 to vdd in 1 us with enable following it
* then disable at 4 us and enable again at 6 us
vsup vdd 0 pwl 0 0 1u {vdd}
ven en 0 pwl 0 0 1u {vdd} 4u {vdd} 4.01u 0 6u 0 6.01u {vdd}

xdut vdd 0 en nbias pbias vmid vcal bias

* measured unit mirror
vmeas dmeas 0 0.9
xmmeas dmeas nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* rest of the consumers' units and their wiring
vload dload 0 0.9
xmload dload nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 m=29 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire nbias 0 150f

* one pbias mirror unit
vpmeas dpmeas 0 0.9
xmpmeas dpmeas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
option method=trap
tran 1n 8u
linearize

* collect currents
let iu = -i(vmeas)
let ip = i(vpmeas)
let ionward = time lt 4u
let settled = (time gt 3.5u) and (time lt 3.9u)
let iu_final = mean(iu * settled) / mean(settled)
let ip_final = mean(ip * settled) / mean(settled)
let vmid_final = mean(v(vmid) * settled) / mean(settled)
let vcal_final = mean(v(vcal) * settled) / mean(settled)
let supply = -i(vsup) * v(vdd)
let power_final = mean(supply * settled) / mean(settled)

* start-up time is the last moment Iu sat outside 5 %
let outside = (abs(iu / iu_final - 1) gt 0.05) and ionward
let startup = vecmax(outside * time)

* disabled state
let off = (time gt 5.5u) and (time lt 5.95u)
let iu_off = vecmax(abs(iu) * off)
let power_off = vecmax(abs(supply) * off)

* restart from enable
let again = time gt 6u
let outside_again = (abs(iu / iu_final - 1) gt 0.05) and again
let restart = vecmax(outside_again * time) - 6u

let iu_ua = iu_final * 1e6
let ip_ua = ip_final * 1e6
let vmid_v = vmid_final
let vcal_v = vcal_final
let bias_power_mw = power_final * 1e3
let startup_us = startup * 1e6
let iu_off_ua = iu_off * 1e6
let off_power_uw = power_off * 1e6
let restart_us = restart * 1e6
echo "iu_ua = $&iu_ua"
echo "ip_ua = $&ip_ua"
echo "vmid_v = $&vmid_v"
echo "vcal_v = $&vcal_v"
echo "bias_power_mw = $&bias_power_mw"
echo "startup_us = $&startup_us"
echo "iu_off_ua = $&iu_off_ua"
echo "off_power_uw = $&off_power_uw"
echo "restart_us = $&restart_us"
.endc
.end
