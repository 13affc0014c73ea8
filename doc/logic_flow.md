# Logic layout flow

The control logic (rtl/) is placed and routed on sky130hd by the stock OpenROAD flow and timed at the slow and fast corners. The flow bench runs it from the RTL as it stands and prints the routing violations, the worst setup and hold slack at each corner, the area, the cell count and the power.

## Running the flow

Run `make flow`, or `signoff sim signoff/pll.toml flow -j 1`. Both run flow/run_flow.py, which empties build/flow/, runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` there on one thread, and then times the routed block at each corner. To read the reports of the last run again without running the flow, use `build/venv/bin/python flow/run_flow.py --reports-only`. A missing report or key stops the script with an error, so a figure is never printed from a run that did not make it.

| File | Content |
|---|---|
| flow/config.mk | flow settings: every rtl/*.sv except the co-simulation wrapper, slang front end, both corners, one thread |
| flow/pll_logic.sdc | clocks, derates, port budgets and crossing bounds |
| flow/post_cts.tcl | reads the constraints again after the clock tree, then repairs timing |
| flow/corner_slack.tcl | worst setup and hold slack of each corner on the routed block |
| flow/run_flow.py | runs the flow and prints the figures |
| quietsample/flow_report.py | reads the metrics, the power report and the slack figures |

Synthesis maps to the tt Liberty without ABC. Timing repair and the final reports use the ss_100C_1v60 Liberty as the slow corner and ff_n40C_1v95 as the fast corner, with a hold margin of 50 ps. Each slack figure comes from one openroad session that loads 6_final.odb, 6_final.sdc and 6_final.spef and asks find_timing_paths for the worst path of each group at that corner alone.

## Constraints

Every time in the SDC carries a 5% derate, early and late, on cells and nets.

| Clock | Port | Period | Reason |
|---|---|---|---|
| ref_clk | ref_clk | 20 ns | 50 MHz reference |
| div_clk | div_clk | 8.6 ns | fastest divider output, N = 16 with the ring at about 1.85 GHz at ff_cold (8.65 ns) |

Port budgets count from the mean clock arrival at the reference registers once the tree is built, so that an input does not earn hold buffers for the whole tree latency.

| Ports | Budget outside the block | Hold |
|---|---|---|
| reg_en, reg_we, reg_addr, reg_wdata, count | input 8 ns (40% of the reference period) | checked |
| rst_n, wide, inwin, vlow, vhigh | input 0 ns | not checked, each enters a synchroniser |
| reg_rdata | output 8 ns | checked |
| analog controls (band, nsel, gate_k, gain, vhold, calsel, cp_en, ss_en, csel, window, clear, lock) | output 4 ns | checked |

The fast count is read at least one reference cycle after the window has closed, so it takes the bus budget although mon_counter is not clocked by the reference. The combinational read path from reg_addr to reg_rdata gets the 4 ns that the two bus budgets leave.

The two clocks are not put in asynchronous groups. Groups would remove every bound on the crossings, so the placer could stretch a synchroniser input or the handshaken divider count without limit. Instead every path between the two clocks has a set_max_delay of one divider period (8.6 ns) with -ignore_clock_latency, and its hold check is removed with set_false_path -hold. The same bound covers the reset into the divider's reset synchroniser and the path from the watchdog's ref_lost through the output gates to cp_en, ss_en, window and lock.

## Results

| Figure | Value |
|---|---|
| Routing violations | 0 |
| Setup slack, slow / fast (ns) | 0.256 / 2.787 |
| Hold slack, slow / fast (ns) | 0.130 / 0.068 |
| Cell area (um2) | 22404 |
| Cells, with taps, without fill | 2586 |
| Power, slow / fast, default activity (mW) | 1.80 / 2.62 |
| CPU time (min) | 11.8 |

These figures come from the flow bench, `signoff sim signoff/pll.toml flow -j 1`, on the routed block with the flow's extracted parasitics. The worst setup path at the slow corner is the read path to reg_rdata. The longest register path is the one from kvco_count into the gain code, with 7.27 ns of slack at the slow corner. It had 0.63 ns before the difference was registered and the code formed in an adder tree (the note Gain code path at the slow corner). Power is the flow's report_power at each corner with its default switching activity, so it is an estimate.
