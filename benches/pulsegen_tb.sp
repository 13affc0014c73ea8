* Pulse generator testbench

.param fref=50e6 fring=0.9e9 gk0=1 gk1=0
.options method=trap klu

* supplies, the pulse generator on its own for power
vsup vdd 0 {vdd}
vpg vdd vdd_pg 0

* bias block, enabled
xbias vdd 0 vdd nbias pbias vmid vcal bias

* clocks through kit buffers, ph_d asynchronous to ref
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p {0.5/fref-100p} {1/fref})
xrefbuf ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
vphd ph_d_src 0 pulse(0 {vdd} 0.37n 100p 100p {0.5/fring-100p} {1/fring})
xphdbuf ph_d_src 0 0 vdd vdd ph_d sky130_fd_sc_hd__clkbuf_4

* controls
ven ss_en 0 {vdd}
vgk0 gate_k0 0 {gk0*vdd}
vgk1 gate_k1 0 {gk1*vdd}
vnsel0 nsel0 0 0
vnsel1 nsel1 0 {vdd}
vnsel2 nsel2 0 0
vgain0 gain0 0 0
vgain1 gain1 0 0
vgain2 gain2 0 0
vgain3 gain3 0 {vdd}

* ring node held at mid-supply by a divider
rtop vdd ph_s 10k
rbot ph_s 0 10k

* block under test and its loads
xpg vdd_pg 0 ref ph_d gate_k0 gate_k1 ss_en samp gate pulsegen
xdet vdd 0 ph_s samp gate nbias nsel0 nsel1 nsel2 gain0 gain1 gain2 gain3 vctrl inwin detector
cinwin inwin 0 5f
xlpf vctrl nz 0 lpf
.ic v(vctrl)=0.9 v(nz)=0.9

.control
set num_threads=1
let failures = 0
let widths = vector(4)
let delays = vector(4)
let periods = vector(4)
let overlaps = vector(4)
let spread = 0
let power = 0
* Every reference cycle repeats the first, because 18 ring periods fill one exactly,
* so two cycles are enough for the means and the spread.
let ncyc = 2

* run one deck per gate length, k = 1 to 4
let k = 1
while k <= 4
  let b0 = (k - 1) - 2*floor((k - 1)/2)
  let b1 = floor((k - 1)/2)
  alterparam gk0 = $&b0
  alterparam gk1 = $&b1
  reset
  echo "run k = $&k"
  tran 2p 30n 0 10p
  let vh = 0.5*v(vdd)[0]

* time the ring clock
  let tpa = -1
  let tpb = -1
  meas tran tpa when v(ph_d)=$&vh rise=3 > /dev/null
  meas tran tpb when v(ph_d)=$&vh rise=21 > /dev/null
  if tpa < 0 or tpb <= tpa
    let failures = failures + 1
  end
  let tring = (tpb - tpa)/18

* measure every reference cycle
  let gmin = 1e9
  let gmax = -1e9
  let gsum = 0
  let wsum = 0
  let dsum = 0
  let c = 1
  while c <= ncyc
    let trs = -1
    let tsr = -1
    let tsf = -1
    let tgr = -1
    let tgf = -1
    meas tran trs when v(ref_src)=$&vh rise=$&c > /dev/null
    meas tran tsr when v(samp)=$&vh rise=$&c > /dev/null
    meas tran tsf when v(samp)=$&vh fall=$&c > /dev/null
    meas tran tgr when v(gate)=$&vh rise=1 td=$&tsf > /dev/null
    meas tran tgf when v(gate)=$&vh fall=1 td=$&tsf > /dev/null
    if trs < 0 or tsr < trs or tsf < tsr or tgr < tsf or tgf < tgr
      let failures = failures + 1
      echo "error: cycle $&c of run k = $&k lost an edge"
    end
    let gp = (tgf - tgr)/tring
    let gsum = gsum + gp
    let wsum = wsum + (tsf - tsr)
    let dsum = dsum + (tsf - trs)
    if gp < gmin
      let gmin = gp
    end
    if gp > gmax
      let gmax = gp
    end
    let c = c + 1
  end
  let periods[k-1] = gsum/ncyc
  let widths[k-1] = wsum/ncyc*1e9
  let delays[k-1] = dsum/ncyc*1e9
  if gmax - gmin > spread
    let spread = gmax - gmin
  end

* look for samp and gate high together
  let both = (v(samp) gt vh) * (v(gate) gt vh)
  let ovl = -1
  meas tran ovl integ both from=1n to=30n > /dev/null
  if ovl < 0
    let failures = failures + 1
  end
  let overlaps[k-1] = ovl*1e12

* take the power at the default k over the first whole reference cycle
  if k = 2
    let ipg = -1
    meas tran ipg avg i(vpg) from=2n to=22n > /dev/null
    if ipg < 0
      let failures = failures + 1
    end
    let power = ipg*v(vdd)[0]*1e3
  end
  let k = k + 1
end

* report
let samp_width = widths[1]
let samp_delay = delays[1]
let wmin = vecmin(widths)
let wmax = vecmax(widths)
let overlap = vecmax(overlaps)
let gp1 = periods[0]
let gp2 = periods[1]
let gp3 = periods[2]
let gp4 = periods[3]
echo "samp_width_ns = $&samp_width"
echo "samp_delay_ns = $&samp_delay"
echo "gate_periods_k1 = $&gp1"
echo "gate_periods_k2 = $&gp2"
echo "gate_periods_k3 = $&gp3"
echo "gate_periods_k4 = $&gp4"
echo "gate_periods_spread = $&spread"
echo "overlap_ps = $&overlap"
echo "pulsegen_power_mw = $&power"
echo "measure_failures = $&failures"
.endc
.end
