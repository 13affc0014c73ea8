# Counter selector: third attempt, full swing at ss_hot and no runt at window close

## What failed

After the second attempt the counter testbench at tt counted every window right but found a runt on clk as each window closed, and at ss_hot no pulse reached clk at all. The row counter_counts (at most 0 wrong windows at every corner) was missed at tt and not measured at ss_hot.

The schematic was first rerun in a short deck of the two blocks (three windows of about 10 ns, a kit clkbuf_4 on sut and a 0.7 GHz clock on ring, run folder /work/runs/counter3/scratch) with the header that the testbench writes for each corner. With the second attempt's cells at ss_hot and 1.523 GHz, pick_n swung from 0.27 to 1.69 V, pick reached only 1.40 V and sync_ck stayed between 1.10 and 1.74 V, which is the failure that the testbench met.

## Cause

Three faults stacked up, and each one was only seen once the one before it was fixed.

1. Merge and retiming clock at ss_hot. The three-state nfets of w=0.84 (two in series) could not pull pick_n down within the clock's phase at ss_hot, so pick stopped short of the rail. The sync_ck inverter had an nfet of w=0.84 against two flip-flop clock inputs and 10 fF of wire, so it could not follow the reduced swing on pick. The short runs behind the duty fix had used a corner header that kept the tt parameter files, which hid this.
2. Enable against the clock. The NAND gated pick directly, so enable had to settle inside pick's low phase (about 300 ps at tt, 185 ps at ff_cold). The enable flip-flop changed 269 ps (rising) and 388 ps (falling) after pick fell at tt. Its falling output was slow because the slave latch passes a high only once the local ckb has fallen, and ckb fell through an nfet of w=0.84. Once the merge fix let sync_ck swing fully at ss_hot, enable changed 357 and 443 ps after pick fell there, so it rose 12 ps after pick rose and fell 100 ps into the high phase.
3. First counter bit at ss_hot (see the note on the first counter bit at ss_hot). With clk passing, the counter counted 14 of 16 pulses at ss_hot. The dynamic first bit drives q only while clk is high (about 250 ps at ss_hot). Its evaluating nfets of w=0.65 let b fall about 150 ps after the clock edge, so q rose to only 1.0 V, and the pull-down pair of w=0.65 took q from 1.63 V only to 0.55 V. A half-level q then left the next sample undecided.

## Fix

The changes were made a few at a time in the short deck, in the order of the causes above, and checked at the corners after each step. The reason for each size is next to the device.

| Change | Second attempt | Third attempt |
|---|---|---|
| Three-state pfets, each of two in series | w=3.36 | w=5.04 (P/N 3) |
| Three-state nfets, each of two in series | w=0.84 | w=1.68 |
| sync_ck inverter | w=2.52 and 0.84 | w=3.78 and 1.68 |
| Clock into the NAND | pick | pickd, pick through a minimum inverter and an inverter of w=2.52 and 1.26 |
| Retiming flip-flop, local clock inverter nfet | w=0.84 | w=1.26 |
| Retiming flip-flop, master inverter pfet | w=0.84 | w=1.26 |
| Retiming flip-flop, output nfet | w=1.68 | w=2.52 (P/N 1) |
| First counter bit, evaluating nfets b | w=0.65 | w=1.3 |
| First counter bit, q pfet | w=1.3 | w=1.95 |
| First counter bit, q pull-down pair | w=0.65 | w=1.3 |

The delay into the NAND moves the gate's low phase later by about 150 ps at tt, so that enable, which now rises and falls within 12 ps of each other, changes near the middle of the low phase. The delay stages are kit devices like the rest of the path, so the delay tracks the flip-flop over the corners. In the short deck on the final cells, enable changed at these points of pickd's low phase (time after pickd falls, and before it rises again):

| Corner, clock | clk high of period (ps) | Enable rises | Enable falls |
|---|---|---|---|
| tt, 1.853 GHz | 266 of 540 | 99 after, 147 before | 108 after, 132 before |
| ss_hot, 1.523 GHz | 244 of 657 | 142 after, 228 before | 150 after, 218 before |
| ff_cold, 2.300 GHz | 242 of 435 | 73 after, 99 before | 80 after, 87 before |

sync_ck swung from 0.00 to 1.70 V at ss_hot and clk from rail to rail at every corner. In the short deck, every window at each corner counted exactly the full pulses on clk, with no runt.

## Results

The counter testbench was run on commit 44bd3d0 with `signoff sim signoff/pll.toml counter --corner CORNER -j 1 --out /work/runs/counter3/so_CORNER`, on the schematics, at ss_hot, then ff_cold, then tt. The row counter_counts is met at all three corners.

| Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|
| Wrong windows (count_errors) | 0 | 0 | 0 | at most 0 |
| Runts on clk in the counted windows | 0 | 0 | 0 | 0 |
| Test frequency on sut (GHz) | 1.853 | 1.523 | 2.303 | 1.25 x the ring's highest |
| Counts at the top frequency (expected) | 37 (37, 38), 111 (111, 112), 111 (111, 112) | 31 (30, 31), 91 (91, 92), 91 (91, 92) | 46 (46, 47), 139 (138, 139), 138 (138, 139) | |
| Counts at 0.703 GHz on ring (expected) | 14, 42, 42 (14 or 15, 42 or 43) | 14, 42, 42 (same) | 14, 42, 42 (same) | |
| Carry through 0xFFFF and 0x7FFF | right | right | right | |
| ripple_settle_ns | 1.222 | 2.641 | 0.4138 | |
| Counter current while counting (uA) | 337.5 | 264.6 | 440.9 | |
| Selector current while counting (uA) | 639.6 | 510.7 | 813.9 | |
| Counter current with the window closed (nA) | 44.62 | 543.5 | 19.06 | |
| CPU time of the testbench (s) | 890.6 | 748.7 | 1148 | |

The testbench's ripple_settle_ns is taken from the last clk edge before bit 15 crosses mid-supply, which is not the edge that started the carry when pulses follow the carry. Traced back through the count pins in the same waveforms (a short script in the run folder, not a testbench figure), bit 15 fell 5.56 ns (tt), 7.24 ns (ss_hot) and 4.32 ns (ff_cold) after the edge that wrapped the count from 0xFFFF. The testbench reads the count 10 ns after the window closes and the logic a whole reference cycle after it, so both reads come after the carry has settled.

The selector draws 29% more current at tt than in the second attempt (495.6 uA). The wider merge, the stronger sync_ck inverter and the delay stages all add switched capacitance.

## Still open

- The architecture's 2.5 GHz rating is missed. In the short deck at tt and 2.5 GHz, pickd swung only from 0.68 to 1.85 V, because the minimum first delay stage can't follow, and one or two pulses reached clk in each window. The testbench runs to 2.303 GHz at ff_cold, where every count is right.
- The margins of enable inside pickd's low phase were measured in the short deck only (73 ps at ff_cold is the smallest). Extracted wiring will slow the flip-flop and the delay stages together, but the margin should be checked again on the layout.
- The carry ripple at ss_hot takes about 7 ns, and the testbench's ripple_settle_ns does not report it.
