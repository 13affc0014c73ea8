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

* set a local current with a beta multiplier
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit diode, 10 uA
xmn2 pbias nbias nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ K = 16, the bias block's core
xmp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ pbias diode
xmp2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xmp1
xrset nsrc vss vss sky130_fd_pr__res_high_po_0p35 l=13.56  $ sets 10 uA with K = 16

* start the core, always enabled
xmspd1 kickb vdd pdmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked long pair, about 2 uA of pull-down
xmspd2 pdmid vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ split in two because l=20 has no ss model at this width
xmssense kickb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ two copies of xmp1 sense the core's own current
xmsinj nbias kickb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tens of uA into nbias, fast start

* decouple the core
xcnb nbias vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ about 0.4 pF, as in the bias block
xcpb pbias vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ about 0.4 pF, as in the bias block

* feed the sink diode from the core and from a resistor
* A quarter of the diode current comes through a resistor, so the sinks are weaker with high R at ss_hot and stronger
* with low R at ff_cold. This cancels the setup and logic delays, which make the threshold low at ss_hot.
xmpc ndly pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA copy of the core
xrref vdd ndly vss sky130_fd_pr__res_high_po_0p35 l=310  $ about 3.3 uA, sets the share that follows R
xmdsw ndsrc vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ always on, copies the sinks' switch drop
xmdio ndly ndly ndsrc vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one sink unit
xcnd ndly vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ about 0.2 pF against the sinks' kickback

* delay each output by a charge time
xupsw upsrc up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one switch per sink unit
xupsk upchg ndly upsrc vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 6 units set the threshold
xuppc upchg up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the node within the reset pulse
xupsq upchg vss vss vdd vdd up_late sky130_fd_sc_hd__inv_1  $ squares the ramp
xdnsw dnsrc dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xupsw
xdnsk dnchg ndly dnsrc vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xupsk
xdnpc dnchg dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xuppc
xdnsq dnchg vss vss vdd vdd dn_late sky130_fd_sc_hd__inv_1  $ matches xupsq

* sample each delayed output with the other output
xupc up vss vss vdd vdd up_clk sky130_fd_sc_hd__buf_1  $ tracks the flip-flop setup over corners
xdnc dn vss vss vdd vdd dn_clk sky130_fd_sc_hd__buf_1  $ tracks the flip-flop setup over corners
xwup dn_clk up_late vss vss vdd vdd wide_up sky130_fd_sc_hd__dfxtp_1  $ smallest kit flip-flop, flag only
xwdn up_clk dn_late vss vss vdd vdd wide_dn sky130_fd_sc_hd__dfxtp_1  $ smallest kit flip-flop, flag only
xwide wide_up wide_dn vss vss vdd vdd wide sky130_fd_sc_hd__or2_1  $ static flag, smallest drive

* wire-load estimate
cnbias nbias vss 5f
cpbias pbias vss 5f
ckick kickb vss 5f
cndly ndly vss 10f
cupchg upchg vss 5f
cdnchg dnchg vss 5f
cupl up_late vss 5f
cdnl dn_late vss 5f
cupc up_clk vss 5f
cdnc dn_clk vss 5f
cwu wide_up vss 5f
cwd wide_dn vss 5f
.ends pfd
