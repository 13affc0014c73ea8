* Control voltage window comparators
.subckt vwin vdd vss vctrl nbias vlow vhigh

* copy the bias unit into a pfet mirror
xnref pdiode nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one bias unit, 10 uA
xpdio pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ long L for output resistance
xplo low_sense pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA, half the unit, lowers the low trip point
xphi high_sense pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA

* low comparator, trips at the gate voltage of one lvt device
xlin low_sense vctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 0.5 V at 5 uA, centred between ss_hot and ff_cold

* high comparator, trips at two stacked gate voltages
xhin high_sense vctrl high_source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sets the upper part of 1.3 V
xhdi high_source high_source vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sets the lower part of 1.3 V

* restore logic levels
xlb1 low_sense vss vss vdd vdd low_b sky130_fd_sc_hd__inv_1  $ smallest drive, static flag
xlb2 low_b vss vss vdd vdd vlow sky130_fd_sc_hd__inv_1  $ smallest drive, static flag
xhb1 high_sense vss vss vdd vdd vhigh sky130_fd_sc_hd__inv_1  $ smallest drive, static flag

* wire-load estimate
cw1 low_sense vss 5f
cw2 high_sense vss 5f
cw3 low_b vss 5f
cw4 high_source vss 5f
.ends vwin
