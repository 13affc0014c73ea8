PFD and charge pump testbench
.param vdd=1.8
.param tref=20n

* supplies and bias block, enabled
vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias vmid vcal bias
ven en0 0 {vdd}
voff off0 0 0

* static pumps for current and match, up or dn held on, vctrl from a source
vhu hon 0 {vdd}
xsu vdd 0 hon off0 en0 off0 vmid vcal off0 nbias vsu vsu cp
xsd vdd 0 off0 hon en0 off0 vmid vcal off0 nbias vsd vsd cp
vsu vsu 0 0.9
vsd vsd vsu 0

* disabled pump with up and dn both high
xsl vdd 0 hon hon off0 off0 vmid vcal off0 nbias vsl vsl cp
vsl vsl vsu 0

* reference clock
vref refp 0 pulse(0 {vdd} 2n 100p 100p {tref/2} {tref})

* detector and pump per phase error, div delayed by the error
* Each lane buffers ref itself, so that every detector sees the same ref edge as its div edge.
.subckt lane vdd vss refp nbias vmid vcal wide vq
.param pe=0
vdiv divp vss pulse(0 {vdd} {2n+pe} 100p 100p {tref/2} {tref})
xbr refp vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xbd divp vss vss vdd vdd div sky130_fd_sc_hd__clkbuf_4
xpfd vdd vss ref div up dn wide pfd
xcp vdd vss up dn vdd vss vmid vcal vss nbias vq vq cp
vq vq vss 0.9
cw wide vss 5f
.ends lane
xm300 vdd 0 refp nbias vmid vcal wide_m300 vq_m300 lane pe=-300p
xm200 vdd 0 refp nbias vmid vcal wide_m200 vq_m200 lane pe=-200p
xm100 vdd 0 refp nbias vmid vcal wide_m100 vq_m100 lane pe=-100p
xm10 vdd 0 refp nbias vmid vcal wide_m10 vq_m10 lane pe=-10p
xz0 vdd 0 refp nbias vmid vcal wide_z0 vq_z0 lane pe=0
xp10 vdd 0 refp nbias vmid vcal wide_p10 vq_p10 lane pe=10p
xp100 vdd 0 refp nbias vmid vcal wide_p100 vq_p100 lane pe=100p
xp200 vdd 0 refp nbias vmid vcal wide_p200 vq_p200 lane pe=200p
xp300 vdd 0 refp nbias vmid vcal wide_p300 vq_p300 lane pe=300p

.control
set num_threads=1
option method=trap klu

* charge per reference cycle, around the edge at 22 ns
* The first edge at 2 ns sets every flip-flop, and its pulses end before 5.5 ns.
* Any whole reference cycle after that gives the same charge to within 0.2 %.
tran 10p 26n
meas tran q_m300 integ i(v.xm300.vq) from=5.5n to=25.5n > /dev/null
meas tran w_m300 find v(wide_m300) at=26n > /dev/null
meas tran q_m200 integ i(v.xm200.vq) from=5.5n to=25.5n > /dev/null
meas tran w_m200 find v(wide_m200) at=26n > /dev/null
meas tran q_m100 integ i(v.xm100.vq) from=5.5n to=25.5n > /dev/null
meas tran w_m100 find v(wide_m100) at=26n > /dev/null
meas tran q_m10 integ i(v.xm10.vq) from=5.5n to=25.5n > /dev/null
meas tran w_m10 find v(wide_m10) at=26n > /dev/null
meas tran q_z0 integ i(v.xz0.vq) from=5.5n to=25.5n > /dev/null
meas tran w_z0 find v(wide_z0) at=26n > /dev/null
meas tran q_p10 integ i(v.xp10.vq) from=5.5n to=25.5n > /dev/null
meas tran w_p10 find v(wide_p10) at=26n > /dev/null
meas tran q_p100 integ i(v.xp100.vq) from=5.5n to=25.5n > /dev/null
meas tran w_p100 find v(wide_p100) at=26n > /dev/null
meas tran q_p200 integ i(v.xp200.vq) from=5.5n to=25.5n > /dev/null
meas tran w_p200 find v(wide_p200) at=26n > /dev/null
meas tran q_p300 integ i(v.xp300.vq) from=5.5n to=25.5n > /dev/null
meas tran w_p300 find v(wide_p300) at=26n > /dev/null
let qm100 = q_m100 * 1e15
let qz0 = q_z0 * 1e15
let qp100 = q_p100 * 1e15
echo "q_m100ps_fc = $&qm100"
echo "q_0ps_fc = $&qz0"
echo "q_p100ps_fc = $&qp100"

* gain from the +-100 ps points, and the shortfall at +-10 ps
let slope = (q_p100 - q_m100) / 200p
let gain_ua = slope / (2 * pi) * 1e6
let gain_pc = slope * 1e3
let small = (q_p10 - q_m10) / 2 / slope * 1e12
let dz = 10 - small
if dz < 0
  let dz = 0
end
let ofs = q_z0 / slope * 1e12
echo "gain_ua_per_rad = $&gain_ua"
echo "gain_pc_per_ns = $&gain_pc"
echo "dead_zone_ps = $&dz"
echo "offset_ps = $&ofs"
let sgn = 0
if q_p100 > q_z0
  if q_z0 > q_m100
    let sgn = 1
  end
end
echo "up_when_ref_leads = $&sgn"

* wide flag, 1 when set
let half = v(vdd)[0] / 2
let wb = 0
if w_m300 > half
  let wb = 1
end
echo "wide_lag_300ps = $&wb"
let wb = 0
if w_m200 > half
  let wb = 1
end
echo "wide_lag_200ps = $&wb"
let wb = 0
if w_p200 > half
  let wb = 1
end
echo "wide_lead_200ps = $&wb"
let wb = 0
if w_p300 > half
  let wb = 1
end
echo "wide_lead_300ps = $&wb"

* pump current, match and disabled leakage over vctrl, 0.9 V from the transient's operating point
* Every DC point of this deck falls back to gmin stepping, so the sweep keeps only its two ends.
let iup_mid = i(vsu)[0] - i(vsd)[0] - i(vsl)[0]
let idn_mid = -i(vsd)[0]
let leak_mid = abs(i(vsl)[0]) * 1e9
set iup_mid = "$&iup_mid"
set idn_mid = "$&idn_mid"
set leak_mid = "$&leak_mid"
dc vsu 0.4 1.4 1.0
let iup = i(vsu) - i(vsd) - i(vsl)
let idn = -i(vsd)
let ileak = abs(i(vsl)) * 1e9
let mm = 200 * (iup - idn) / (iup + idn)
let up_ua = $iup_mid * 1e6
let dn_ua = $idn_mid * 1e6
let m04 = mm[0]
let m09 = 200 * ($iup_mid - $idn_mid) / ($iup_mid + $idn_mid)
let m14 = mm[1]
let leak = vecmax(ileak)
if $leak_mid > leak
  let leak = $leak_mid
end
echo "icp_up_ua = $&up_ua"
echo "icp_dn_ua = $&dn_ua"
echo "mismatch_pct_0v4 = $&m04"
echo "mismatch_pct_0v9 = $&m09"
echo "mismatch_pct_1v4 = $&m14"
echo "en_low_leak_na = $&leak"
.endc
.end
