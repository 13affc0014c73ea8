Loop filter impedance testbench

* unit AC current into vctrl, as the transconductor and pump drive it
iin 0 vctrl dc 0 ac 1
xdut vctrl nz 0 lpf

* vctrl held near mid-supply, where the loop works, through a leak far above the filter's impedance
vmid mid 0 {vdd/2}
rleak vctrl mid 1T

.control
set num_threads=1
ac dec 100 10k 100meg

* phase of the impedance at the planned crossover and either side of it
meas ac phase_low find vp(vctrl) at=1.0e6
meas ac phase_cross find vp(vctrl) at=1.6e6
meas ac phase_high find vp(vctrl) at=2.2e6
let lead_low = 90 + phase_low * 180 / pi
let lead_cross = 90 + phase_cross * 180 / pi
let lead_high = 90 + phase_high * 180 / pi

* total capacitance from the integrating part, series resistance from the real part at the crossover
meas ac z_10k find vm(vctrl) at=10e3
let c_total_pf = 1e12 / (2 * pi * 10e3 * z_10k)
meas ac r_cross find vr(vctrl) at=1.6e6
let r_cross_kohm = r_cross / 1e3

echo "filter_lead_deg = $&lead_cross"
echo "filter_lead_1mhz_deg = $&lead_low"
echo "filter_lead_2p2mhz_deg = $&lead_high"
echo "filter_c_total_pf = $&c_total_pf"
echo "filter_real_kohm = $&r_cross_kohm"
.endc
.end
