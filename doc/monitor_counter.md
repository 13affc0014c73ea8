# Monitor counter

The monitor counter counts the cycles of one selected clock over a window set by the logic. The gain calibration uses it to count ring cycles (ph_d on sut) over 64 reference cycles, and the monitor's calibration and measurement use it to count line rings and hits. It consists of two blocks. mon_count_sel selects the clock and retimes the window on it, and mon_counter is a 16-bit ripple counter that the logic reads after the window has closed.

## Operation

mon_count_sel merges its five inputs with three-state inverters that the decoded csel code enables. Two flip-flops clocked on the falling edge of the selected clock retime the window, so the gate that forms clk opens and closes only while the selected clock is low. The clock reaches the gate through two more inverters, which delay it by about 150 ps at tt, so that the flip-flop's output changes near the middle of the gate's low phase rather than at its end. clk therefore carries whole pulses only, and a window of duration D passes floor(D/T) or ceil(D/T) cycles of a clock of period T, depending on the window's phase. The window reaches the counter two cycles of the selected clock after it changes, at both edges. With no input selected, clk is held low.

mon_counter is clocked by clk. Bits 0 and 1 are single-phase clocked toggle stages for the input rate, and bits 2 to 15 are static master-slave toggle flip-flops. Each bit is clocked by the inverse of the bit before it, so the count ripples up the chain after each edge and bit 15 settles a few hundred picoseconds after the last counted edge. The count wraps from 65535 to 0.

To take a count, the logic must:

1. Select the input with csel while the window is low.
2. Assert clear for at least one reference cycle, then release it.
3. Raise the window for the counting time, then lower it.
4. Read count[15:0] at least one reference cycle after the window falls.

Clear only while the window is low, so that clk is low. Bits 0 and 1 are dynamic, and a stopped clock leaves them holding their state on a node for several microseconds at 125 C, which is much longer than the read takes. With hit selected, the window is retimed on the hit pulses themselves, so the window opens and closes two hits after its edges.

## Ports

| Block | Port | Direction | Description |
|---|---|---|---|
| mon_count_sel | vdd, vss | supply | 1.8 V |
| | hit, ring, ring_a, ring_b, sut | in | clocks to count |
| | csel0 to csel2 | in | input select code, static during a window |
| | window | in | counting window from the logic, asynchronous to the clocks |
| | clk | out | gated clock to mon_counter |
| mon_counter | vdd, vss | supply | 1.8 V |
| | clk | in | counted clock from mon_count_sel |
| | clear | in | asynchronous clear, active high |
| | count0 to count15 | out | count, count0 least significant |

## Select codes

| csel[2:0] | Input |
|---|---|
| 0 | none, clk held low |
| 1 | sut |
| 2 | ring |
| 3 | ring_a |
| 4 | ring_b |
| 5 | hit |
| 6, 7 | none, clk held low |

## Testbench

benches/counter.py runs two decks at each corner. A clock from a pulse source with 100 ps edges reaches sut or ring through a kit clkbuf_4, and a 0.7 GHz clock drives another, unselected input. The window and clear come from kit flip-flops clocked by a 50 MHz reference through a clkbuf_4, as the logic drives them. Each count pin is loaded with 6.7 fF, the 5 fF wire estimate and a kit flip-flop's D input (1.68 fF in the tt Liberty).

The first deck counts on sut at 1.25 times the ring's highest frequency at the corner (1.85, 1.52 and 2.30 GHz at tt, ss_hot and ff_cold, raised by a third of a cycle per window so that its windows open at different phases). The second deck counts on ring at 0.7 GHz, raised in the same way. Every window lasts one reference cycle. In each deck the first window opens at the first reference edge and starts from a count preset through the bits' initial state, 0xFFE8 in the first deck and 0x7FF8 in the second, so that the carry ripples through all 16 bits and bit 15 toggles both ways. The first deck then counts two more windows on top of the count that it holds, and the second deck asserts clear and counts one window from zero. The decks run one after the other, or side by side with JOBS set to 2. A window counts as wrong if the count that it adds is not floor(D/T) or ceil(D/T) within 30 ps of edge skew, if that count differs from the number of full pulses that reached clk since the clear or the last reading, if any runt reached clk, or if a pin is not at a logic level when it is read. The bench prints count_errors, the counter's supply current while counting and idle, the selector's current, and the time the top bit takes to settle after its clock edge.

## Results

These figures are from schematic simulations (signoff sim, counter testbench) at each corner. The counts are listed in the order of the windows, the carry window first. The counter's own current is its supply alone, averaged over the first window after the carry window at the top frequency, and the selector's current is that of mon_count_sel over the same window. The carry time from bit 0 to bit 15 was traced in the waveforms of the testbench's earlier three-cycle windows, on the same cells.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Test frequency, sut (GHz) | 1.858 | 1.528 | 2.308 |
| Wrong windows (count_errors) | 0 | 0 | 0 |
| Counts at the top frequency (expected) | 38 (37 or 38), 37 (37 or 38), 37 (37 or 38) | 31 (30 or 31), 30 (30 or 31), 30 (30 or 31) | 46 (46 or 47), 46 (46 or 47), 46 (46 or 47) |
| Counts at 0.708 GHz (expected) | 15 (14 or 15), 14 (14 or 15) | 14 (14 or 15), 14 (14 or 15) | 15 (14 or 15), 14 (14 or 15) |
| Carry through 0xFFFF and 0x7FFF | right | right | right |
| Carry from bit 0 to bit 15 (ns) | 5.56 | 7.24 | 4.32 |
| Counter current while counting (uA) | 334.3 | 266.3 | 442.3 |
| Selector current while counting (uA) | 640.4 | 512.8 | 814.5 |
| Counter current with the window closed (nA) | 44.92 | 541.9 | 9.756 |

No runt reached clk in any counted window. The carry time is traced in the testbench's waveforms from the clock edge that wraps the count to the fall of bit 15. The testbench's own ripple_settle_ns (1.249, 2.654 and 0.4238 ns) is taken from the last clock edge before bit 15 moves, which comes after the wrapping edge when pulses follow the carry. The architecture's 2.5 GHz rating is not met. In a short schematic run at tt and 2.5 GHz, the selector's delay into the clock gate could not follow and only one or two pulses per window reached clk.
