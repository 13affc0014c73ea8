* Sampling pulse and gate generator
.subckt pulsegen vdd vss ref ph_d gate_k0 gate_k1 ss_en samp gate

* invert the reference
xrefi_n ref_inv ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the delay resistor and one NOR input
xrefi_p ref_inv ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x n for equal edges
cref_inv ref_inv vss 10f  $ wire-load estimate, two fanouts

* delay the reference in a poly RC
xrdelay ref_inv ref_rc vss sky130_fd_pr__res_high_po_0p35 l=19  $ poly R on gate capacitance spreads less than a gate delay
xcdelay vss ref_rc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate capacitance, no MIM corner
cref_rc ref_rc vss 5f  $ wire-load estimate
xlate_n ref_late ref_rc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ steep edge into the NOR
xlate_p ref_late ref_rc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x n for equal edges
cref_late ref_late vss 10f  $ wire-load estimate, two fanouts

* track from the reference edge until the delayed edge
xnor_pa samp_mid ref_inv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ series pair drives the detector input
xnor_pb samp ref_late samp_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ series pair drives the detector input
xnor_na samp ref_inv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ only ends a pulse after ref falls
xnor_nb samp ref_late vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ sets the sampling edge
csamp samp vss 10f  $ wire-load estimate, two fanouts

* hold the state machine idle while ref is low or ss_en is low
xrdy_pa ready_n ref_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, static enable
xrdy_pb ready_n ss_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, static enable
xrdy_na ready_n ref_late rdy_mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, static enable
xrdy_nb rdy_mid ss_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, static enable
cready_n ready_n vss 15f  $ wire-load estimate, three fanouts
xrdyi_n ready ready_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum
xrdyi_p ready ready_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
cready ready vss 5f  $ wire-load estimate

* buffer the ring clock, one small gate on ph_d
xclk_n clk ph_d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ inv_1 size, light load on ph_d
xclk_p clk ph_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ inv_1 size, light load on ph_d
cclk clk vss 15f  $ wire-load estimate, three fanouts

* invert the state bits and gate_k0
xq0i_n q0_b gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum
xq0i_p q0_b gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
cq0_b q0_b vss 15f  $ wire-load estimate, three fanouts
xq1i_n q1_b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum
xq1i_p q1_b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
cq1_b q1_b vss 5f  $ wire-load estimate
xq2i_n q2_b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum
xq2i_p q2_b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
cq2_b q2_b vss 5f  $ wire-load estimate
xgki_n gate_k0_b gate_k0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xgki_p gate_k0_b gate_k0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
cgate_k0_b gate_k0_b vss 5f  $ wire-load estimate

* step the gate flip-flop q0 on each falling ph_d edge
* States as q0 q1 q2: idle 010, wait 000, gate 110 100 111 101 entered at
* 101 for k = 1 up to 110 for k = 4, done 001 until ready falls. Only q1
* moves when ready rises, so a late ready can only delay the start by one edge.
xf0_n0 x0 ready_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, next-state logic
xf0_n1 x0 q1 a0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, next-state logic
xf0_n2 a0 q0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, next-state logic
xf0_n3 x0 q2 b0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, next-state logic
xf0_n4 b0 q1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, next-state logic
xf0_p0 v0 ready_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series
xf0_p1 w0 q1 v0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series
xf0_p2 w0 q0_b v0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series
xf0_p3 u0 q2 w0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series
xf0_p4 u0 q1_b w0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series
xf0_pc x0 clk u0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series
xf0_yp y0 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge
xf0_yn y0 x0 m0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ evaluate
xf0_yc m0 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ evaluate
xf0_qp gate y0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ output stage
xf0_qc gate clk o0 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ weak, slows the fall to match the two-stage rise
xf0_qn o0 y0 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ weak, slows the fall to match the two-stage rise
cx0 x0 vss 5f  $ wire-load estimate
cy0 y0 vss 5f  $ wire-load estimate
cgate gate vss 10f  $ wire-load estimate, two fanouts

* step q1
xf1_n0 x1 ready c1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, next-state logic
xf1_n1 c1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, next-state logic
xf1_n2 c1 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, next-state logic
xf1_n3 c1 gate_k0_b d1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, next-state logic
xf1_n4 d1 q0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, next-state logic
xf1_p0 u1 ready vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sets q1 while idle
xf1_p1 v1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series
xf1_p2 w1 q2 v1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series
xf1_p3 u1 gate_k0_b w1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series
xf1_p4 u1 q0_b w1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series
xf1_pc x1 clk u1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series
xf1_yp y1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge
xf1_yn y1 x1 m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ evaluate
xf1_yc m1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ evaluate
xf1_qp q1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ output stage
xf1_qc q1 clk o1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output stage
xf1_qn o1 y1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output stage
cx1 x1 vss 5f  $ wire-load estimate
cy1 y1 vss 5f  $ wire-load estimate
cq1 q1 vss 20f  $ wire-load estimate, four fanouts

* step q2
xf2_n0 x2 ready_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, next-state logic
xf2_n1 x2 q2_b g2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, next-state logic
xf2_n2 g2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, next-state logic
xf2_n3 g2 gate_k1 h2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, next-state logic
xf2_n4 h2 q0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, next-state logic
xf2_p0 v2 ready_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series
xf2_p1 u2 q2_b v2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series
xf2_p2 w2 q1 v2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series
xf2_p3 u2 gate_k1 w2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series
xf2_p4 u2 q0_b w2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series
xf2_pc x2 clk u2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series
xf2_yp y2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge
xf2_yn y2 x2 m2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ evaluate
xf2_yc m2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ evaluate
xf2_qp q2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ output stage
xf2_qc q2 clk o2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output stage
xf2_qn o2 y2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output stage
cx2 x2 vss 5f  $ wire-load estimate
cy2 y2 vss 5f  $ wire-load estimate
cq2 q2 vss 15f  $ wire-load estimate, three fanouts
.ends pulsegen
