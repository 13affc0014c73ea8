Output clock duty cycle

* supplies
vsupply vdd 0 {vdd}
voutbuf vdd_outbuf 0 {vdd}

* bias and ring controls, band 6 (0.94 GHz at tt)
xbias vdd 0 vdd nbias pbias vmid bias
vcontrol vctrl 0 0.9
vband0 band0 0 0
vband1 band1 0 {vdd}
vband2 band2 0 {vdd}

* clock path
xring vdd 0 vctrl band0 band1 band2 nbias ph_s ph_d ph_o ring

* sampler copy on ph_s, tracking
xtrackn ph_s vdd hold 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrackp ph_s 0 hold vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhold hold 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* divider and pulsegen inputs on ph_d
xdivider ph_d 0 0 vdd vdd divider_in sky130_fd_sc_hd__inv_1
xpulsegen ph_d 0 0 vdd vdd pulsegen_in sky130_fd_sc_hd__inv_1

* device under test
xoutbuf vdd_outbuf 0 ph_o clk_out outbuf

* transmitter load, 500 um of met3 as a pi
cnear clk_out 0 50f
rroute clk_out far 100
cfar far 0 50f
xreceive0 far 0 0 vdd vdd receive0 sky130_fd_sc_hd__clkinv_16
xreceive1 far 0 0 vdd vdd receive1 sky130_fd_sc_hd__clkinv_16

* Pull one ring node low at the start, because a symmetric ring can rest at its trip point.
.ic v(xring.n1)=0
.options method=trap
.tran 1p 36n 0 2p

.control
set num_threads=1
run

* levels from the supply
let supply = mean(v(vdd))
let half = supply / 2
let low = supply * 0.1
let high = supply * 0.9

* sum high time over ten cycles after settling
let failed = 0
let first_fall = -1
let start = -1
meas tran start when v(clk_out)=$&half rise=1 td=20n > /dev/null
let rise_at = start
let high_time = 0
let cycle = 0
while cycle < 10
  let fall_at = -1
  let next_rise = -1
  meas tran fall_at when v(clk_out)=$&half fall=1 td=$&rise_at > /dev/null
  meas tran next_rise when v(clk_out)=$&half rise=1 td=$&fall_at > /dev/null
  if (rise_at <= 0) | (fall_at <= rise_at) | (next_rise <= fall_at)
    let failed = 1
    break
  end
  if cycle = 0
    let first_fall = fall_at
  end
  let high_time = high_time + fall_at - rise_at
  let rise_at = next_rise
  let cycle = cycle + 1
end
let stop = rise_at

* edge times and outbuf supply over the same cycles
let rise_time = -1
let fall_time = -1
let current = 1
meas tran rise_time trig v(clk_out) val=$&low rise=1 td=$&first_fall targ v(clk_out) val=$&high rise=1 td=$&first_fall > /dev/null
meas tran fall_time trig v(clk_out) val=$&high fall=1 td=$&start targ v(clk_out) val=$&low fall=1 td=$&start > /dev/null
meas tran current avg i(voutbuf) from=$&start to=$&stop > /dev/null

* report, or fail the run
if (failed > 0) | (stop <= start) | (rise_time <= 0) | (fall_time <= 0) | (current >= 0)
  echo "error: output measurement failed"
  quit 1
end
let duty_pct = 100 * high_time / (stop - start)
let rise_ps = rise_time * 1e12
let fall_ps = fall_time * 1e12
let outbuf_power_mw = -current * supply * 1e3
echo "duty_pct = $&duty_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "outbuf_power_mw = $&outbuf_power_mw"
.endc
.end
