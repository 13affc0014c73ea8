* Monitor ripple counter

* dynamic toggle flip-flop for the input rate
.subckt mon_counter_first vdd vss ck clear next count

* sample the inverse of q while ck is low
xmp1 a_s q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ input rate, sized like the divider's first stage, two in series
xmp2 a ck a_s vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ input rate, sized like the divider's first stage, two in series
xmn3 a q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ input rate, sized like the divider's first stage

* evaluate on the rising edge
xmp4 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ input rate, sized like the divider's first stage
xmn5 b a b_e vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ two in series, b falls early in the 245 ps high phase at ss_hot
xmn6 b_e ck vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ two in series, b falls early in the 245 ps high phase at ss_hot
xmp7 q b vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ raises q to the rail within the high phase at ss_hot
xmn8 q b q_g vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ two in series, lowers q to the rail within the high phase at ss_hot
xmn9 q_g ck vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ two in series, lowers q to the rail within the high phase at ss_hot

* clear q
xmn10 q clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ q is not driven while ck is low

* carry to the next bit and count output
xmp11 next q vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ clocks the next bit and its 20 fF of wire
xmn12 next q vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ clocks the next bit and its 20 fF of wire
xmp13 count next vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one flip-flop input in the logic
xmn14 count next vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one flip-flop input in the logic

* wire-load estimate, 5 fF per fanout
cw_a a vss 5f  $ wire-load estimate, 1 fanout
cw_b b vss 5f  $ wire-load estimate, 1 fanout
cw_q q vss 10f  $ wire-load estimate, 2 fanouts
cw_next next vss 20f  $ wire-load estimate, clock of the next bit on six gates, count inverter
cw_count count vss 5f  $ wire-load estimate, 1 fanout
.ends mon_counter_first

* dynamic toggle flip-flop for half the input rate
.subckt mon_counter_fast vdd vss ck clear next count

* sample the inverse of q while ck is low
xmp1 a_s q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ half the input rate, sized like the divider's first stage, two in series
xmp2 a ck a_s vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ half the input rate, sized like the divider's first stage, two in series
xmn3 a q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ half the input rate, sized like the divider's first stage

* evaluate on the rising edge
xmp4 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ half the input rate, sized like the divider's first stage
xmn5 b a b_e vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ half the input rate, sized like the divider's first stage
xmn6 b_e ck vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ half the input rate, sized like the divider's first stage
xmp7 q b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ half the input rate, sized like the divider's first stage
xmn8 q b q_g vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ half the input rate, sized like the divider's first stage
xmn9 q_g ck vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ half the input rate, sized like the divider's first stage

* clear q
xmn10 q clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pulls q low once b is held high

* hold b high while ck is high, and clear a and b
* A low b is left dynamic with ck high, because a pull-down keeper on the old q discharges b at the very edge
* that must toggle q.
xmp11 b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, long channel, the evaluating pair overrides it
xmn12 a clear vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ ck is high during clear, so a is not driven
xmp13 b clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ keeps the output stage off during clear
xmp14 clear_n clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ local clear, minimum
xmn15 clear_n clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ local clear, minimum

* carry to the next bit and count output
xmp16 next q vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ clocks the next bit and its 20 fF of wire
xmn17 next q vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ clocks the next bit and its 20 fF of wire
xmp18 count next vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one flip-flop input in the logic
xmn19 count next vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one flip-flop input in the logic

* wire-load estimate, 5 fF per fanout
cw_a a vss 5f  $ wire-load estimate, 1 fanout
cw_b b vss 5f  $ wire-load estimate, 1 fanout
cw_q q vss 10f  $ wire-load estimate, 2 fanouts
cw_next next vss 20f  $ wire-load estimate, clock inverter and 2 latches of the next bit, count inverter
cw_count count vss 5f  $ wire-load estimate, 1 fanout
.ends mon_counter_fast

* static toggle flip-flop with clear, one bit
.subckt mon_counter_stage vdd vss ck clear_n next count

* local clock
xmp1 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ drives four transmission gates, P/N 3
xmn2 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives four transmission gates

* master latch, open while ck is low
xmn3 sfb ckb m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ latch input, twice minimum
xmp4 sfb ck m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ latch input, passes the high level that the nfet cannot at ss_hot
xmp5 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NAND with clear_n, drives the slave input
xmp6 mb clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear only, minimum
xmn7 mb m mn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two in series
xmn8 mn clear_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two in series
xmp9 mfb mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds the master while ck is high
xmn10 mfb mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds the master while ck is high
xmn11 mfb ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, feedback gate
xmp12 mfb ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, feedback gate

* slave latch, open while ck is high
xmn13 mb ck s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ latch input, twice minimum
xmp14 mb ckb s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ latch input, passes the high level that the nfet cannot at ss_hot
xmp15 q s vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ drives the carry inverter and the feedback NAND, P/N 3
xmn16 q s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the carry inverter and the feedback NAND
xmp17 sfb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NAND with clear_n, feeds back into the master
xmp18 sfb clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear only, minimum
xmn19 sfb q sn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two in series
xmn20 sn clear_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two in series
xmn21 sfb ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, feedback gate
xmp22 sfb ck s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, feedback gate

* carry to the next bit and count output
xmp23 next q vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ clocks the next bit and its 20 fF of wire
xmn24 next q vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ clocks the next bit and its 20 fF of wire
xmp25 count next vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one flip-flop input in the logic
xmn26 count next vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one flip-flop input in the logic

* wire-load estimate, 5 fF per fanout
cw_ckb ckb vss 10f  $ wire-load estimate, 2 latches
cw_m m vss 5f  $ wire-load estimate, 1 fanout
cw_mb mb vss 10f  $ wire-load estimate, 2 fanouts
cw_mfb mfb vss 5f  $ wire-load estimate, 1 fanout
cw_s s vss 5f  $ wire-load estimate, 1 fanout
cw_q q vss 10f  $ wire-load estimate, 2 fanouts
cw_sfb sfb vss 10f  $ wire-load estimate, 2 latches
cw_next next vss 20f  $ wire-load estimate, clock inverter and 2 latches of the next bit, count inverter
cw_count count vss 5f  $ wire-load estimate, 1 fanout
.ends mon_counter_stage

.subckt mon_counter vdd vss clk clear count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13 count14 count15

* clear driver
xmp1 clear_n clear vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ 32 NAND inputs and a long wire, P/N 3
xmn2 clear_n clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 32 NAND inputs and a long wire
cw_clear_n clear_n vss 40f  $ wire-load estimate, spans all 16 bits

* ripple chain, each bit clocked by the inverse of the one before
* The first two bits are dynamic for speed. With the clock stopped they hold for microseconds even at 125 C,
* far longer than the logic takes to read. Clear only with the window closed, so that clk is low.
xbit0 vdd vss clk clear carry1 count0 mon_counter_first
xbit1 vdd vss carry1 clear carry2 count1 mon_counter_fast
xbit2 vdd vss carry2 clear_n carry3 count2 mon_counter_stage
xbit3 vdd vss carry3 clear_n carry4 count3 mon_counter_stage
xbit4 vdd vss carry4 clear_n carry5 count4 mon_counter_stage
xbit5 vdd vss carry5 clear_n carry6 count5 mon_counter_stage
xbit6 vdd vss carry6 clear_n carry7 count6 mon_counter_stage
xbit7 vdd vss carry7 clear_n carry8 count7 mon_counter_stage
xbit8 vdd vss carry8 clear_n carry9 count8 mon_counter_stage
xbit9 vdd vss carry9 clear_n carry10 count9 mon_counter_stage
xbit10 vdd vss carry10 clear_n carry11 count10 mon_counter_stage
xbit11 vdd vss carry11 clear_n carry12 count11 mon_counter_stage
xbit12 vdd vss carry12 clear_n carry13 count12 mon_counter_stage
xbit13 vdd vss carry13 clear_n carry14 count13 mon_counter_stage
xbit14 vdd vss carry14 clear_n carry15 count14 mon_counter_stage
xbit15 vdd vss carry15 clear_n carry16 count15 mon_counter_stage
.ends mon_counter
