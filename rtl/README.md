# PLL control logic

The logic brings the ring from reset to lock and keeps watch over it. It runs on two clocks. The sequencer, the lock detector and the registers run on the reference, and the divider-cycle counter and the reference watchdog run on the divider output. Every crossing goes through two flip-flops: the count window as a level, the count's completion and the watchdog's event as toggles, and the count itself by handshake, read only after its completion toggle has arrived.

After reset the sequencer holds vctrl and C1 at vmid for 15 reference cycles (0.3 us). It then searches the band bit by bit from band 4. Each trial waits 4 reference cycles and counts divider cycles over 64 reference cycles, and keeps the bit when the count is at most 64. A fourth window counts the band next to the last trial on the target's side, and the band whose count is nearer 64 is kept. Band 7 with a count of at most 64 has no neighbour above, so it is kept without a fourth window. The fast counter counts ring cycles during the last two windows, so the chosen band's count at vmid is already there. With calsel high the counter then runs again at vcal, and the difference of the two counts sets the gain code. A difference outside 26 to 256 counts (Kvco outside 100 to 1000 MHz/V) repeats both counts once and then sets cal_fail. The code is chosen so that Kvco times the transconductance stays constant, with a boundary between codes c and c + 1 at 95.75 x 1.095^(7 - c) counts. A difference of 198 counts or more, or under 47, gives a code that was clamped.

The FLL then runs with vhold low and cp_en high. Once wide has been low for 32 consecutive cycles, cp_en falls and ss_en rises on the same reference edge. If that has not happened within 256 cycles, or vlow or vhigh has stayed set for 64 cycles, the band is stepped once (up on vhigh, down on vlow, otherwise to the other band of the last pair), and the FLL starts again from the preset. A second failure sets cal_fail and stops with vctrl held at vmid.

After the handover, lock is declared when inwin has been high in at least 60 of the last 64 cycles. Lock is lost when inwin is low in 8 of the last 16 cycles, or when two successive divider counts fall outside 63 to 65. The divider is counted continuously after the handover for this purpose. On the drawn detector the window comparators do not trip, and inwin stays high through most of a slip. A loop that slips cycles therefore keeps its lock flag unless the divider count leaves 63 to 65, a frequency error above about 1.6 %. If lock is not declared within 1024 cycles of the handover, or two successive counts are wrong before it, the sequence restarts from the preset, and a window flag held for 8 cycles steps the band as in the FLL. A loss sets STATUS.lol and restarts the sequence from the preset, and so does a write that changes CTRL.nsel or a write of CTRL.restart.

The watchdog has two heartbeats from the reference domain. The slow heartbeat toggles every 4 reference cycles. The fast heartbeat is a 2-bit Gray count of falling reference edges (00, 01, 11, 10), and both of its bits pass through two flip-flops on the divider clock. A divider cycle is quiet when the synchronised value has not changed since the cycle before. The watchdog flags ref_lost after 16 divider cycles without a change of the slow heartbeat, or after two quiet cycles in a row while the pump or the transconductor is enabled. Only one bit of the count changes at an edge, so a sample taken during a change reads either the old or the new count, and a divider cycle that holds two reference edges still reads as a change. With the loop active, a present reference therefore cannot be flagged unless the divider runs more than twice as fast as the reference or about four times slower. A stopped reference is flagged within four to five divider cycles of its last edge.

ref_lost clears cp_en, ss_en, window and lock at the outputs without a clock, so vctrl stays on the filter while the reference-domain flip-flops are stopped. When the reference returns, the watchdog's event reaches the sequencer two to three reference cycles later and sets STATUS.lor. From the FLL, the sampling loop, the locked state, or a preset that leads to the FLL, the sequencer keeps the band and the gain code and goes through the preset straight to the FLL. The FLL then has its usual limits and may step the band once, and lock is qualified again in the sampling loop. From the preset after reset, the band search or the gain calibration, the sequencer restarts the whole sequence, because the window that the reference left is void. The flag falls after four changes of the slow heartbeat, 15 to 18 reference cycles after the return, which is about when the preset ends. Until then it holds the pump off.

| Reference case (logic bench, sim) | Result |
|---|---|
| divider periods of 19 and 21 ns in turn, first edge at twelve phases from 0 to 19.5 ns after a falling reference edge and 1 ps either side of it, 972 cycles | no flag |
| divider periods drawn from 18 to 22 ns, each held 1 to 4 cycles, fixed seed, 1500 cycles | no flag |
| reference stopped with a 20 ns divider at five phases and a 22 ns divider at three | cp_en and ss_en low 70.6 to 99.1 ns after the first missing reference edge |
| reference stopped during the FLL at tt | cp_en low 96 ns after the first missing edge, vctrl 97.9 mV lower than at the last reference edge, lock 2.45 us after the return |
| reference stopped for 2 us while locked, at each corner for N = 16, 18 and 20 | lock and ss_en low 80 ns after the first missing edge, lock 2.45 to 4.87 us after the return, band and gain code kept |
| next reference edge 5 us late while locked, tt | as the 2 us gap, lock 3.23 us after the return |
| reference stopped for 1 us in the vmid and in the vcal window | window low 379 and 266 ns after the first missing edge, whole sequence again, lock 12.25 and 12.43 us after the return |
| reference present only from 5 us after power-up | cold start when it arrives, lock 12.39 us after its first edge |

These figures come from the loop testbench's equation model, run with `signoff sim signoff/pll.toml logic -j 1`.

## Files

| File | Content |
|---|---|
| pll_logic.sv | core top, reset and flag synchronisers, output gating |
| pll_sequencer.sv | preset, band search, gain calibration, FLL, handover and lock states |
| pll_lock_detect.sv | sliding counts of inwin over 64 and 16 cycles |
| pll_divider_domain.sv | divider-cycle counter and reference watchdog |
| pll_registers.sv | register bank |
| pll_sync.sv | two-flip-flop and reset synchronisers |
| pll_logic_cosim.sv | co-simulation top with one input and one output vector |

## Ports

The reference input is named ref_clk, and the divider input div_clk, because ref is a SystemVerilog keyword.

| Port | Direction | Description |
|---|---|---|
| ref_clk | in | 50 MHz reference |
| div_clk | in | divider output |
| rst_n | in | asynchronous reset, active low, released per clock domain after two edges |
| wide, inwin, vlow, vhigh | in | analog flags, synchronised on the reference |
| count[15:0] | in | mon_counter output, read two cycles after the window closes |
| reg_en, reg_we, reg_addr[3:0], reg_wdata[7:0] | in | register bus, written on the rising reference edge |
| reg_rdata[7:0] | out | read data, combinational from reg_addr while reg_en is high, else 0 |
| band[2:0] | out | ring band, higher is faster |
| nsel[2:0] | out | N - 16, to the divider and the detector |
| gate_k[1:0] | out | transconductor gate of gate_k + 1 ring cycles |
| gain[3:0] | out | transconductor gain code, higher is more transconductance |
| vhold, calsel | out | preset switches closed, follower on vcal |
| cp_en, ss_en | out | pump enable, transconductor gate enable |
| csel[2:0] | out | counter input select of mon_count_sel, fixed at 1 (sut) |
| window, clear | out | fast counter window and clear |
| lock | out | lock, cleared at once by ref_lost |

## Co-simulation vectors

pll_logic_cosim has one input vector din[31:0] and one output vector dout[29:0]. d_cosim maps the first node of each list to the highest bit, so list the nodes in the order of these tables. The shim that vlnggen builds sets and reads bits with a 32-bit int shift, so neither vector may be wider than 32 bits. To fit, the wrapper ties count[15:12] and reg_wdata[7] low. Twelve bits hold the largest calibration count (about 2400 at 1.84 GHz), and bit 7 is used only by the monitor's storage registers. Build the library from one file that holds the wrapper first and then the other sources, with `ngspice vlnggen +systemverilogext+v pll_logic_cosim.v`.

| din bits | Signal |
|---|---|
| 31 | ref |
| 30 | div |
| 29 | rst_n |
| 28 | wide |
| 27 | inwin |
| 26 | vlow |
| 25 | vhigh |
| 24 to 13 | count[11:0] |
| 12 | reg_en |
| 11 | reg_we |
| 10 to 7 | reg_addr[3:0] |
| 6 to 0 | reg_wdata[6:0] |

| dout bits | Signal |
|---|---|
| 29 to 27 | band[2:0] |
| 26 to 24 | nsel[2:0] |
| 23, 22 | gate_k[1:0] |
| 21 to 18 | gain[3:0] |
| 17 | vhold |
| 16 | calsel |
| 15 | cp_en |
| 14 | ss_en |
| 13 to 11 | csel[2:0] |
| 10 | window |
| 9 | clear |
| 8 | lock |
| 7 to 0 | reg_rdata[7:0] |

## Registers

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 restart (reads 0), 4:2 nsel | enable 1, nsel 2 (N = 18) |
| 1 | STATUS | 0 lock, 1 lol, 2 lor, 3 cal_fail, 4 mon_fail (0 for now), 7:5 state | 0 |
| 2 | BAND | 2:0 band (read only), 3 override, 6:4 override value | override value 4 |
| 3 | LOOP | 1:0 gate_k, 5:2 gain (read back, or written with override), 6 override, 7 clamped (read only) | gate_k 1, gain 7 |
| 4, 5 | MON_CTRL, MON_TAP | plain storage | 0 |
| 6, 7 | MON_CODE_T | bits 7:0, then bit 8, plain storage | 0 |
| 8, 9 | MON_CODE_A, MON_CODE_B | plain storage | 0 |
| 10, 11 | MON_COUNT | last fast count, low then high byte, read only | 0 |

Write a one to STATUS.lol or STATUS.lor to clear it. With BAND.override set, the search is replaced by one window on the override band. With LOOP.override set, the gain calibration is skipped and the written code is used.

| state | Name |
|---|---|
| 0 | idle (CTRL.enable low) |
| 1 | preset |
| 2 | band search |
| 3 | gain calibration |
| 4 | FLL |
| 5 | sampling loop, lock not yet declared |
| 6 | locked |
| 7 | failed (cal_fail) |

## Testbenches

Run `build/venv/bin/python benches/logic.py`. It runs the reset test in Icarus and then every case of the loop testbench, printing each case as it finishes, and prints `unknown_outputs = N`, `failures = N` and its own CPU time as `cpu_seconds = N`. Its last case builds the co-simulation library and checks the bit order of both vectors in ngspice. The loop testbench closes the logic's loops around an equation model of the ring, filter, pump, PFD, detector, window comparators and fast counter, with each corner's first-cut tuning figures. In the cases divider_19_21, fll_random_periods and reference_stop_flag, the testbench drives div_clk itself with the periods and phases of the case, while the PFD model keeps the ring's own divider edges, so the FLL and the sampling loop run as in a cold start. The first two count every rise of the watchdog flag and check that the pump or the transconductor was enabled at every divider edge they drove, so that the two-cycle rule was in force throughout. The third checks the same at each of its stops.

The reference cases check that the gated outputs fall within the watchdog time. With the pump or the transconductor on that is 150 ns from the first missing reference edge. With both off it is four reference periods and 19 divider periods. The cases late_reference and missing_reference also check that lock stays low until the sampling loop has run 60 cycles after the return, that the band search and the calibration are not run again, and that lock returns within 5 us. reference_stop_fll checks that vctrl moves by less than the pump current times the 150 ns over C1 + C2 (146 mV) between the last reference edge and the pump's clear. You can run one case by hand:

```
iverilog -g2012 -o build/logic/loop.vvp rtl/pll_sync.sv rtl/pll_divider_domain.sv rtl/pll_lock_detect.sv \
    rtl/pll_sequencer.sv rtl/pll_registers.sv rtl/pll_logic.sv tests/logic/loop_tb.sv
vvp -n build/logic/loop.vvp +case=cold_start +corner=ss_hot +n=20
```
