* Monitor counter input selection

* static D flip-flop on the rising edge of ck
.subckt mon_count_sel_flop vdd vss ck d q

* local clock
xmp1 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ drives four transmission gates, P/N 2
xmn2 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives four transmission gates, opens the slave pfet soon after ck rises

* master latch, open while ck is low
xmn3 d ckb m vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ latch input, passes a low within the short sampling phase
xmp4 d ck m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ latch input, passes the high level that the nfet cannot at ss_hot
xmp5 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ resolves the sampled window and charges the slave through its input gate
xmn6 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ resolves the sampled window, trip point near mid-supply
xmp7 mfb mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds the master while ck is high
xmn8 mfb mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds the master while ck is high
xmn9 mfb ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel, so the input gate wins at once
xmp10 mfb ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel, so the input gate wins at once

* slave latch, open while ck is high
xmn11 mb ck s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ latch input, twice minimum
xmp12 mb ckb s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ latch input, passes a high as fast as the nfet passes a low
xmp13 q s vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ drives the gate or the next flip-flop
xmn14 q s vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ drives the gate or the next flip-flop, P/N 1 so that q falls as fast as it rises
xmp15 sfb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds the slave while ck is low
xmn16 sfb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds the slave while ck is low
xmn17 sfb ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel, so the input gate wins at once
xmp18 sfb ck s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel, so the input gate wins at once

* wire-load estimate, 5 fF per fanout
cw_ckb ckb vss 10f  $ wire-load estimate, 2 latches
cw_m m vss 5f  $ wire-load estimate, 1 fanout
cw_mb mb vss 10f  $ wire-load estimate, 2 fanouts
cw_mfb mfb vss 5f  $ wire-load estimate, 1 fanout
cw_s s vss 5f  $ wire-load estimate, 1 fanout
cw_q q vss 10f  $ wire-load estimate, 2 fanouts
cw_sfb sfb vss 5f  $ wire-load estimate, 1 fanout
.ends mon_count_sel_flop

.subckt mon_count_sel vdd vss hit ring ring_a ring_b sut csel0 csel1 csel2 window clk

* invert the select bits
xmp1 c0n csel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static select, minimum
xmn2 c0n csel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select, minimum
xmp3 c1n csel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static select, minimum
xmn4 c1n csel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select, minimum
xmp5 c2n csel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static select, minimum
xmn6 c2n csel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select, minimum

* decode code 1, sut
xmp7 sel1_n c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmp8 sel1_n c1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmp9 sel1_n c2n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmn10 sel1_n c0 d1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmn11 d1a c1n d1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmn12 d1b c2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmp13 sel1 sel1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static decode, minimum
xmn14 sel1 sel1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum

* decode code 2, ring
xmp15 sel2_n c0n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmp16 sel2_n c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmp17 sel2_n c2n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmn18 sel2_n c0n d2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmn19 d2a c1 d2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmn20 d2b c2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmp21 sel2 sel2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static decode, minimum
xmn22 sel2 sel2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum

* decode code 3, ring_a
xmp23 sel3_n c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmp24 sel3_n c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmp25 sel3_n c2n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmn26 sel3_n c0 d3a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmn27 d3a c1 d3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmn28 d3b c2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmp29 sel3 sel3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static decode, minimum
xmn30 sel3 sel3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum

* decode code 4, ring_b
xmp31 sel4_n c0n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmp32 sel4_n c1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmp33 sel4_n c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmn34 sel4_n c0n d4a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmn35 d4a c1n d4b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmn36 d4b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmp37 sel4 sel4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static decode, minimum
xmn38 sel4 sel4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum

* decode code 5, hit
xmp39 sel5_n c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmp40 sel5_n c1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmp41 sel5_n c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmn42 sel5_n c0 d5a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmn43 d5a c1n d5b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmn44 d5b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum
xmp45 sel5 sel5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static decode, minimum
xmn46 sel5 sel5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum

* true select bits for the decode
xmp47 c0 c0n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static select, minimum
xmn48 c0 c0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select, minimum
xmp49 c1 c1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static select, minimum
xmn50 c1 c1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select, minimum
xmp51 c2 c2n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static select, minimum
xmn52 c2 c2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select, minimum

* three-state inverters onto pick_n
xmp53 t1p sut vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66  $ two in series, P/N 3, pick_n follows the clock at ss_hot
xmp54 pick_n sel1_n t1p vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66  $ two in series, P/N 3, pick_n follows the clock at ss_hot
xmn55 pick_n sel1 t1n vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two in series, pulls pick_n down within the clock phase at ss_hot
xmn56 t1n sut vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two in series, pulls pick_n down within the clock phase at ss_hot
xmp57 t2p ring vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66  $ as for sut
xmp58 pick_n sel2_n t2p vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66  $ as for sut
xmn59 pick_n sel2 t2n vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as for sut
xmn60 t2n ring vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as for sut
xmp61 t3p ring_a vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66  $ as for sut
xmp62 pick_n sel3_n t3p vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66  $ as for sut
xmn63 pick_n sel3 t3n vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as for sut
xmn64 t3n ring_a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as for sut
xmp65 t4p ring_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66  $ as for sut
xmp66 pick_n sel4_n t4p vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66  $ as for sut
xmn67 pick_n sel4 t4n vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as for sut
xmn68 t4n ring_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as for sut
xmp69 t5p hit vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66  $ as for sut
xmp70 pick_n sel5_n t5p vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66  $ as for sut
xmn71 pick_n sel5 t5n vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as for sut
xmn72 t5n hit vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as for sut

* hold pick_n high when no input is selected
xmp73 pick_n sel1 u1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pull-up, minimum
xmp74 u1 sel2 u2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pull-up, minimum
xmp75 u2 sel3 u3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pull-up, minimum
xmp76 u3 sel4 u4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pull-up, minimum
xmp77 u4 sel5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pull-up, minimum

* restore the selected clock
xmp78 pick pick_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ drives the gate and the retiming clock, P/N 2 to load pick_n less
xmn79 pick pick_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives the gate and the retiming clock
xmp80 sync_ck pick vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14  $ clocks two flip-flops, rises early so that enable settles inside the low phase
xmn81 sync_ck pick vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ clocks two flip-flops, full swing at ss_hot

* buffer the window so that the short sampling phase at ss_hot can charge the latch
xmp82 window_n window vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static input, minimum
xmn83 window_n window vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static input, minimum
xmp84 window_b window_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ charges the master latch within 100 ps
xmn85 window_b window_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ charges the master latch within 100 ps

* retime the window on the falling edge of the selected clock
xsync1 vdd vss sync_ck window_b sync1 mon_count_sel_flop
xsync2 vdd vss sync_ck sync1 enable mon_count_sel_flop

* delay the clock into the gate so that enable settles inside the low phase
xmp92 pickd1 pick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ delay stage, minimum, places enable near the middle of the low phase of pickd
xmn93 pickd1 pick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay stage, minimum
xmp94 pickd pickd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ drives the gate
xmn95 pickd pickd1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives the gate

* gate the clock while it is low
xmp86 gate_n pickd vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ NAND, rises as fast as the pair falls to keep the duty
xmp87 gate_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ enable changes only while pick is low, minimum
xmn88 gate_n pickd gm vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two in series, 2.5 GHz
xmn89 gm enable vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two in series, 2.5 GHz
xmp90 clk gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ first counter bit and 15 fF of wire, P/N 1.5 trims the duty
xmn91 clk gate_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ first counter bit and 15 fF of wire

* wire-load estimate, 5 fF per fanout
cw_c0n c0n vss 20f  $ wire-load estimate, 4 fanouts
cw_c1n c1n vss 20f  $ wire-load estimate, 4 fanouts
cw_c2n c2n vss 20f  $ wire-load estimate, 4 fanouts
cw_c0 c0 vss 15f  $ wire-load estimate, 3 fanouts
cw_c1 c1 vss 10f  $ wire-load estimate, 2 fanouts
cw_c2 c2 vss 10f  $ wire-load estimate, 2 fanouts
cw_sel1 sel1 vss 10f  $ wire-load estimate, 2 fanouts
cw_sel2 sel2 vss 10f  $ wire-load estimate, 2 fanouts
cw_sel3 sel3 vss 10f  $ wire-load estimate, 2 fanouts
cw_sel4 sel4 vss 10f  $ wire-load estimate, 2 fanouts
cw_sel5 sel5 vss 10f  $ wire-load estimate, 2 fanouts
cw_sel1_n sel1_n vss 10f  $ wire-load estimate, 2 fanouts
cw_sel2_n sel2_n vss 10f  $ wire-load estimate, 2 fanouts
cw_sel3_n sel3_n vss 10f  $ wire-load estimate, 2 fanouts
cw_sel4_n sel4_n vss 10f  $ wire-load estimate, 2 fanouts
cw_sel5_n sel5_n vss 10f  $ wire-load estimate, 2 fanouts
cw_pick_n pick_n vss 5f  $ wire-load estimate, 1 fanout, the five drivers sit beside it
cw_pick pick vss 10f  $ wire-load estimate, 2 fanouts
cw_sync_ck sync_ck vss 10f  $ wire-load estimate, 2 flip-flops
cw_sync1 sync1 vss 5f  $ wire-load estimate, 1 fanout
cw_window_n window_n vss 5f  $ wire-load estimate, 1 fanout
cw_window_b window_b vss 5f  $ wire-load estimate, 1 fanout
cw_enable enable vss 5f  $ wire-load estimate, 1 fanout
cw_gate_n gate_n vss 5f  $ wire-load estimate, 1 fanout
cw_pickd1 pickd1 vss 5f  $ wire-load estimate, 1 fanout
cw_pickd pickd vss 5f  $ wire-load estimate, 1 fanout
cw_clk clk vss 15f  $ wire-load estimate, clock inverter and 2 latches of the first bit
.ends mon_count_sel
