* Phase-frequency detector
.subckt pfd vdd vss ref div up dn wide

* detector flip-flops
xfup ref vdd rstb vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1  $ D tied high
xfdn div vdd rstb vss vss vdd vdd dn sky130_fd_sc_hd__dfrtp_1  $ D tied high

* delay the reset to remove the dead zone
xboth up dn vss vss vdd vdd both_n sky130_fd_sc_hd__nand2_1  $ minimum size, drives the delay cell only
xrdly both_n vss vss vdd vdd rstb sky130_fd_sc_hd__dlygate4sd1_1  $ about 150 ps, sets the overlap of up and dn

* wire-load estimate
cboth both_n vss 5f
crstb rstb vss 10f
cup up vss 15f
cdn dn vss 15f

* sample each output with the other one, delayed
xupd up vss vss vdd vdd up_late sky130_fd_sc_hd__dlygate4sd3_1  $ long-L cell, tracks the flip-flop setup over corners
xdnd dn vss vss vdd vdd dn_late sky130_fd_sc_hd__dlygate4sd3_1  $ long-L cell, tracks the flip-flop setup over corners
xupc up vss vss vdd vdd up_clk sky130_fd_sc_hd__dlygate4sd2_1  $ delays the sampling clock, lowers the threshold toward 250 ps
xdnc dn vss vss vdd vdd dn_clk sky130_fd_sc_hd__dlygate4sd2_1  $ delays the sampling clock, lowers the threshold toward 250 ps
xwup dn_clk up_late vss vss vdd vdd wide_up sky130_fd_sc_hd__dfxtp_1  $ smallest kit flip-flop, flag only
xwdn up_clk dn_late vss vss vdd vdd wide_dn sky130_fd_sc_hd__dfxtp_1  $ smallest kit flip-flop, flag only
xwide wide_up wide_dn vss vss vdd vdd wide sky130_fd_sc_hd__or2_1  $ static flag, smallest drive

* wire-load estimate
cupl up_late vss 5f
cdnl dn_late vss 5f
cupc up_clk vss 5f
cdnc dn_clk vss 5f
cwu wide_up vss 5f
cwd wide_dn vss 5f
.ends pfd
