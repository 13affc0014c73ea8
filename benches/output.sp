Output clock duty cycle

* supplies
vsupply vdd 0 {vdd}
voutbuf vdd_outbuf 0 {vdd}

* bias and ring controls, band chosen below
xbias vdd 0 vdd nbias pbias vmid vcal bias
vcontrol vctrl 0 0.9
.param band=4
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vpreset vhold 0 0

* clock path
xring vdd 0 vctrl band0 band1 band2 nbias vhold ph_s ph_d ph_o ring

* sampler copy on ph_s, tracking
xtrackn ph_s vdd hold 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrackp ph_s 0 hold vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhold hold 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* divider at N = 18 into the phase detector's flip-flop
vnsel1 nsel1 0 {vdd}
xdivider vdd 0 ph_d 0 nsel1 0 div divider
xpfdflop div vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
cdiv div 0 5f

* monitor counter input, idle as in normal operation
xcountsel vdd 0 0 0 0 0 ph_d 0 0 0 0 count_clk mon_count_sel

* pulsegen input on ph_d
xpulsegen ph_d 0 0 vdd vdd pulsegen_in sky130_fd_sc_hd__inv_1

* device under test
xoutbuf vdd_outbuf 0 ph_o clk_out outbuf

* transmitter load, 500 um of met3 as a pi
cnear clk_out 0 50f
rroute clk_out far 100
cfar far 0 50f
xreceive0 far 0 0 vdd vdd receive0 sky130_fd_sc_hd__clkinv_16
xreceive1 far 0 0 vdd vdd receive1 sky130_fd_sc_hd__clkinv_16

* Pull one ring node low and the next one high at the start, because a symmetric ring can
* rest at its trip point, and with one node alone the operating point can leave a ring node
* below ground.
.ic v(xring.n1)=0 v(xring.n2)={vdd}

* hold the ring's starving references at the start, idle in the band search
vstart_gain start_gain 0 0
vstart_nn start_nn 0 0
vstart_ni start_ni 0 0
bstart_nn xring.nn 0 i = (v(xring.nn) - v(start_nn)) * v(start_gain)
bstart_ni xring.ni 0 i = (v(xring.ni) - v(start_ni)) * v(start_gain)
.options method=trap klu

.control
set num_threads=1

* find the band nearest 0.9 GHz from band 4 and a band step of about 9.4 %
* The search takes 50 steps a cycle, which moves the band 4 frequency by well under a band step.
tran 1p 8n 0 20p
let supply = mean(v(vdd))
let half = supply / 2
let first_rise = -1
let last_rise = -1
meas tran first_rise when v(ph_d)=$&half rise=2 > /dev/null
meas tran last_rise when v(ph_d)=$&half rise=6 > /dev/null
if (first_rise <= 0) | (last_rise <= first_rise)
  echo "error: no ring edges in the band search"
  quit 1
end
let band_four_ghz = 4 / (last_rise - first_rise) / 1e9
let chosen = 4 + floor(ln(0.9 / band_four_ghz) / ln(1.094) + 0.5)
if chosen < 0
  let chosen = 0
end
if chosen > 7
  let chosen = 7
end
set chosen_band = "$&chosen"
echo "band 4 runs at $&band_four_ghz GHz, band $chosen_band is chosen"

* run the chosen band, switched at its sources so that the circuit is not parsed again
let bit0 = chosen - 2*floor(chosen/2)
let bit1 = floor(chosen/2) - 2*floor(chosen/4)
let bit2 = floor(chosen/4)
let band_level0 = supply * bit0
let band_level1 = supply * bit1
let band_level2 = supply * bit2
alter vband0 dc = $&band_level0
alter vband1 dc = $&band_level1
alter vband2 dc = $&band_level2
* hold nn and ni at the search's operating point, then release them
* Started from the stopped ring, the mirror sources rise by about 0.1 V in the first cycle and
* kick nn by about 80 mV, which then settles over some 20 ns. The running means of nn and ni lie
* within 0.3 mV of the operating point, so 10 mS to it for 1 ns takes the kick out. The hold is
* released over 2.5 ns because a release over 1.5 ns left nn 1 to 4 mV high and the frequency
* 0.1 to 0.2 % high.
let operating_nn = -1
let operating_ni = -1
meas tran operating_nn find v(xring.nn) at=0 > /dev/null
meas tran operating_ni find v(xring.ni) at=0 > /dev/null
if (operating_nn <= 0) | (operating_ni <= 0)
  echo "error: no operating point of nn or ni"
  quit 1
end
alter vstart_nn dc = $&operating_nn
alter vstart_ni dc = $&operating_ni
alter @vstart_gain[pulse] = [ 0.01 0 1n 2.5n 1p 1 2 ]

* The run ends at 8.5 ns, which holds three cycles after 3.5 ns down to about 0.8 GHz.
tran 1p 8.5n 0 5p

* levels from the supply
let supply = mean(v(vdd))
let half = supply / 2
let low = supply * 0.1
let high = supply * 0.9

* sum high time and edge times over three cycles after the hold is released
* Single edges of the settled ring scatter by 0.15 to 0.5 ps with the time step, so the edge
* times are the mean of the three cycles.
let failed = 0
let start = -1
meas tran start when v(clk_out)=$&half rise=1 td=3.5n > /dev/null
let rise_at = start
let high_time = 0
let rise_sum = 0
let fall_sum = 0
let cycle = 0
while cycle < 3
  let fall_at = -1
  let next_rise = -1
  meas tran fall_at when v(clk_out)=$&half fall=1 td=$&rise_at > /dev/null
  meas tran next_rise when v(clk_out)=$&half rise=1 td=$&fall_at > /dev/null
  if (rise_at <= 0) | (fall_at <= rise_at) | (next_rise <= fall_at)
    let failed = 1
    break
  end
  let edge_fall = -1
  let edge_rise = -1
  meas tran edge_fall trig v(clk_out) val=$&high fall=1 td=$&rise_at targ v(clk_out) val=$&low fall=1 td=$&rise_at > /dev/null
  meas tran edge_rise trig v(clk_out) val=$&low rise=1 td=$&fall_at targ v(clk_out) val=$&high rise=1 td=$&fall_at > /dev/null
  if (edge_fall <= 0) | (edge_rise <= 0)
    let failed = 1
    break
  end
  let high_time = high_time + fall_at - rise_at
  let fall_sum = fall_sum + edge_fall
  let rise_sum = rise_sum + edge_rise
  let rise_at = next_rise
  let cycle = cycle + 1
end
let stop = rise_at

let rise_time = rise_sum / 3
let fall_time = fall_sum / 3

* outbuf supply over the same cycles
let current = 1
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
let frequency_ghz = 3 / (stop - start) / 1e9
echo "output_band = $chosen_band"
echo "frequency_ghz = $&frequency_ghz"
.endc
.end
