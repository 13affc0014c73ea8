* Output clock driver
.subckt outbuf vdd vss ph_o clk_out

* input stage
xmn1 n1 ph_o vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ about 7 fF on the ring's ph_o buffer
xmp1 n1 ph_o vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ 3x for equal rise and fall

* second stage
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ taper 2.5
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ 3x for equal rise and fall

* third stage
xmn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ taper 2.5
xmp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 m=3 ad=2.465 as=2.465 pd=17.58 ps=17.58  $ 3.4x, trims the skew of the output stage

* output stage
xmn4 clk_out n3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ about 55 ps edges into the transmitter route
xmp4 clk_out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 m=8 ad=2.204 as=2.204 pd=15.78 ps=15.78  $ 3.8x, equal edges into the route

* wire-load estimate
cw1 n1 vss 5f  $ wire-load estimate, one fanout
cw2 n2 vss 5f  $ wire-load estimate, one fanout
cw3 n3 vss 5f  $ wire-load estimate, one fanout
.ends outbuf
