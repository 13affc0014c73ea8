* Programmable divider
.subckt divider vdd vss ph_d ndiv0 ndiv1 ndiv2 div

* divide by 2 or 3 at the input rate
xmp1 fa0_s0 qa0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ input rate, sized for 1.75 GHz, three in series
xmp2 fa0_s1 qb0 fa0_s0 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ input rate, sized for 1.75 GHz, three in series
xmp3 fa0_a ph_d fa0_s1 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ input rate, sized for 1.75 GHz, three in series
xmn4 fa0_a qa0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ input rate, sized for 1.75 GHz
xmn5 fa0_a qb0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ input rate, sized for 1.75 GHz
xmp6 fa0_b ph_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ input rate, sized for 1.75 GHz
xmn7 fa0_b fa0_a fa0_e vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ input rate, sized for 1.75 GHz
xmn8 fa0_e ph_d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ input rate, sized for 1.75 GHz
xmp9 qa0 fa0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ input rate, sized for 1.75 GHz
xmn10 qa0 fa0_b fa0_g vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ input rate, sized for 1.75 GHz
xmn11 fa0_g ph_d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ input rate, sized for 1.75 GHz
xmp12 qan0 qa0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ clocks stage 1 and its 15 fF of wire
xmn13 qan0 qa0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ clocks stage 1 and its 15 fF of wire
xmp14 fb0_s0 qan0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ input rate, sized for 1.75 GHz, three in series
xmp15 fb0_s1 minn0 fb0_s0 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ input rate, sized for 1.75 GHz, three in series
xmp16 fb0_a ph_d fb0_s1 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ input rate, sized for 1.75 GHz, three in series
xmn17 fb0_a qan0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ input rate, sized for 1.75 GHz
xmn18 fb0_a minn0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ input rate, sized for 1.75 GHz
xmp19 fb0_b ph_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ input rate, sized for 1.75 GHz
xmn20 fb0_b fb0_a fb0_e vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ input rate, sized for 1.75 GHz
xmn21 fb0_e ndiv0 fb0_f vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ static mode bit, matches its stack
xmn22 fb0_f ph_d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ input rate, sized for 1.75 GHz
xmp23 qb0 fb0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ input rate, sized for 1.75 GHz
xmn24 qb0 fb0_b fb0_g vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ input rate, sized for 1.75 GHz
xmn25 fb0_g ph_d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ input rate, sized for 1.75 GHz

* divide by 2 or 3 at half rate
xmp26 fa1_s0 qa1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ starts the mode window of stage 0, sized like it, three in series
xmp27 fa1_s1 qb1 fa1_s0 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ starts the mode window of stage 0, sized like it, three in series
xmp28 fa1_a qan0 fa1_s1 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ starts the mode window of stage 0, sized like it, three in series
xmn29 fa1_a qa1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ starts the mode window of stage 0, sized like it
xmn30 fa1_a qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ starts the mode window of stage 0, sized like it
xmp31 fa1_b qan0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ starts the mode window of stage 0, sized like it
xmn32 fa1_b fa1_a fa1_e vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ starts the mode window of stage 0, sized like it
xmn33 fa1_e qan0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ starts the mode window of stage 0, sized like it
xmp34 qa1 fa1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ starts the mode window of stage 0, sized like it
xmn35 qa1 fa1_b fa1_g vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ starts the mode window of stage 0, sized like it
xmn36 fa1_g qan0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ starts the mode window of stage 0, sized like it
xmp37 qan1 qa1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ clocks stage 2, on the mode path
xmn38 qan1 qa1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ clocks stage 2, on the mode path
xmp39 fb1_s0 qan1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ starts the mode window of stage 0, sized like it, three in series
xmp40 fb1_s1 minn1 fb1_s0 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ starts the mode window of stage 0, sized like it, three in series
xmp41 fb1_a qan0 fb1_s1 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ starts the mode window of stage 0, sized like it, three in series
xmn42 fb1_a qan1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ starts the mode window of stage 0, sized like it
xmn43 fb1_a minn1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ starts the mode window of stage 0, sized like it
xmp44 fb1_b qan0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ starts the mode window of stage 0, sized like it
xmn45 fb1_b fb1_a fb1_e vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ starts the mode window of stage 0, sized like it
xmn46 fb1_e ndiv1 fb1_f vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ static mode bit, matches its stack
xmn47 fb1_f qan0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ starts the mode window of stage 0, sized like it
xmp48 qb1 fb1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ starts the mode window of stage 0, sized like it
xmn49 qb1 fb1_b fb1_g vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ starts the mode window of stage 0, sized like it
xmn50 fb1_g qan0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ starts the mode window of stage 0, sized like it

* divide by 2 or 3 at quarter rate
xmp51 fa2_s0 qa2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ quarter rate, minimum, three in series
xmp52 fa2_s1 qb2 fa2_s0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ quarter rate, minimum, three in series
xmp53 fa2_a qan1 fa2_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ quarter rate, minimum, three in series
xmn54 fa2_a qa2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ quarter rate, minimum
xmn55 fa2_a qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ quarter rate, minimum
xmp56 fa2_b qan1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ quarter rate, minimum
xmn57 fa2_b fa2_a fa2_e vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ quarter rate, minimum
xmn58 fa2_e qan1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ quarter rate, minimum
xmp59 qa2 fa2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ quarter rate, minimum
xmn60 qa2 fa2_b fa2_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ quarter rate, minimum
xmn61 fa2_g qan1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ quarter rate, minimum
xmp62 qan2 qa2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ quarter rate, minimum
xmn63 qan2 qa2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ quarter rate, minimum
xmp64 fb2_s0 qan2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ quarter rate, minimum, three in series
xmp65 fb2_s1 qan3 fb2_s0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ quarter rate, minimum, three in series
xmp66 fb2_a qan1 fb2_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ quarter rate, minimum, three in series
xmn67 fb2_a qan2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ quarter rate, minimum
xmn68 fb2_a qan3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ quarter rate, minimum
xmp69 fb2_b qan1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ quarter rate, minimum
xmn70 fb2_b fb2_a fb2_e vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ quarter rate, minimum
xmn71 fb2_e ndiv2 fb2_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static mode bit, matches its stack
xmn72 fb2_f qan1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ quarter rate, minimum
xmp73 qb2 fb2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ quarter rate, minimum
xmn74 qb2 fb2_b fb2_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ quarter rate, minimum
xmn75 fb2_g qan1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ quarter rate, minimum

* toggle at the eighth rate
xmp76 fa3_s0 qa3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, slowest stage
xmp77 fa3_a qan2 fa3_s0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, slowest stage
xmn78 fa3_a qa3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, slowest stage
xmp79 fa3_b qan2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, slowest stage
xmn80 fa3_b fa3_a fa3_e vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, slowest stage
xmn81 fa3_e qan2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, slowest stage
xmp82 qa3 fa3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, slowest stage
xmn83 qa3 fa3_b fa3_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, slowest stage
xmn84 fa3_g qan2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, slowest stage
xmp85 qan3 qa3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, slowest stage
xmn86 qan3 qa3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, slowest stage

* decode the mode window
xmp87 minn0 qa1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ critical path into stage 0, wide stack
xmp88 minn0 qa2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ critical path into stage 0, wide stack
xmp89 minn0 qa3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ critical path into stage 0, wide stack
xmn90 minn0 qa1 nd0_n0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ critical path into stage 0, wide stack
xmn91 nd0_n0 qa2 nd0_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ critical path into stage 0, wide stack
xmn92 nd0_n1 qa3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ critical path into stage 0, wide stack
xmp93 minn1 qa2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two input periods of slack, minimum
xmp94 minn1 qa3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two input periods of slack, minimum
xmn95 minn1 qa2 nd1_n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two input periods of slack, minimum
xmn96 nd1_n0 qa3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two input periods of slack, minimum

* drive the output
xmp97 div qan3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one flip-flop clock and its wire
xmn98 div qan3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one flip-flop clock and its wire

* wire-load estimate, 5 fF per fanout
cw_fa0_a fa0_a vss 5f  $ wire-load estimate, 1 fanout
cw_fa0_b fa0_b vss 5f  $ wire-load estimate, 1 fanout
cw_fa1_a fa1_a vss 5f  $ wire-load estimate, 1 fanout
cw_fa1_b fa1_b vss 5f  $ wire-load estimate, 1 fanout
cw_fa2_a fa2_a vss 5f  $ wire-load estimate, 1 fanout
cw_fa2_b fa2_b vss 5f  $ wire-load estimate, 1 fanout
cw_fa3_a fa3_a vss 5f  $ wire-load estimate, 1 fanout
cw_fa3_b fa3_b vss 5f  $ wire-load estimate, 1 fanout
cw_fb0_a fb0_a vss 5f  $ wire-load estimate, 1 fanout
cw_fb0_b fb0_b vss 5f  $ wire-load estimate, 1 fanout
cw_fb1_a fb1_a vss 5f  $ wire-load estimate, 1 fanout
cw_fb1_b fb1_b vss 5f  $ wire-load estimate, 1 fanout
cw_fb2_a fb2_a vss 5f  $ wire-load estimate, 1 fanout
cw_fb2_b fb2_b vss 5f  $ wire-load estimate, 1 fanout
cw_minn0 minn0 vss 5f  $ wire-load estimate, 1 fanout
cw_minn1 minn1 vss 5f  $ wire-load estimate, 1 fanout
cw_ph_d ph_d vss 10f  $ wire-load estimate, 2 fanouts
cw_qa0 qa0 vss 10f  $ wire-load estimate, 2 fanouts
cw_qa1 qa1 vss 15f  $ wire-load estimate, 3 fanouts
cw_qa2 qa2 vss 20f  $ wire-load estimate, 4 fanouts
cw_qa3 qa3 vss 20f  $ wire-load estimate, 4 fanouts
cw_qan0 qan0 vss 15f  $ wire-load estimate, 3 fanouts
cw_qan1 qan1 vss 15f  $ wire-load estimate, 3 fanouts
cw_qan2 qan2 vss 10f  $ wire-load estimate, 2 fanouts
cw_qan3 qan3 vss 10f  $ wire-load estimate, 2 fanouts
cw_qb0 qb0 vss 5f  $ wire-load estimate, 1 fanout
cw_qb1 qb1 vss 5f  $ wire-load estimate, 1 fanout
cw_qb2 qb2 vss 5f  $ wire-load estimate, 1 fanout
.ends divider
