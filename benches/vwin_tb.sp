Control voltage window testbench
.param vdd=1.8

* supplies and bias block, enabled
vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias vmid vcal bias

* comparators loaded by the logic's input flip-flops
vin vctrl 0 dc 0.9 ac 1
xwin vdd 0 vctrl nbias vlow vhigh vwin
vclk clk 0 0
xfl clk vlow 0 0 vdd vdd ql sky130_fd_sc_hd__dfxtp_1
xfh clk vhigh 0 0 vdd vdd qh sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1

* trip points over the control range
dc vin 0.2 1.6 1m
let half = v(vdd)[0] / 2
meas dc tlow when v(vlow)=half fall=1 > /dev/null
meas dc thigh when v(vhigh)=half rise=1 > /dev/null
echo "vlow_trip_v = $&tlow"
echo "vhigh_trip_v = $&thigh"

* flags at the ends and in the middle
let at_low = v(vlow)[100] / v(vdd)[0]
let at_mid = (v(vlow)[700] + v(vhigh)[700]) / v(vdd)[0]
let at_high = v(vhigh)[1300] / v(vdd)[0]
echo "vlow_flag_at_0v3 = $&at_low"
echo "flags_at_0v9 = $&at_mid"
echo "vhigh_flag_at_1v5 = $&at_high"

* load on vctrl, dc current and capacitance at vmid
let iin = abs(i(vin)) * 1e12
let ileak = vecmax(iin)
echo "vctrl_input_pa = $&ileak"
ac lin 1 1meg 1meg
let cin = abs(imag(i(vin))) / (2 * pi * 1e6) * 1e15
let cin_ff = cin
echo "vctrl_input_ff = $&cin_ff"
.endc
.end
