Design review
=============

The plan was reviewed before design work by readers who had no part in it, and again later from the plan and the specification alone. Each finding below was worked through as a concrete case. The table gives the case, its severity, the fix taken in the plan or the design, and the test or run that covers it. A finding whose part is not built yet says so, and its item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The closed-loop bandwidth is about 1.6 times the crossover. A 2.0 MHz crossover gives 3.2 MHz, and the high-gain end of the spread 5.6 MHz, above the 4.5 MHz limit.
     - serious
     - Crossover centred at 1.6 MHz (C1 = 30 pF). Bandwidth is taken as the -3 dB point of the closed-loop response.
     - Model bench prints the -3 dB bandwidth and phase margin at every corner for N = 16, 18 and 20 at their lock points and for N = 18 at both ends of the middle third of its band (rows bandwidth and phase_margin). The bandwidth is 1.32 to 1.43 MHz at tt and 0.54 to 0.61 MHz at ss_hot, a miss, because the detector has no gain code yet.
   * - DR2
     - The plan's own ranges of detector slope, Kvco along a band and gate duty give a 4.9:1 loop-gain spread. At ss_hot the bandwidth then spans 1.2 to 7.0 MHz and the margin falls to 51 degrees.
     - serious
     - ph_s slew-limited by a bias current, transconductor current scaled by N/16, nearest-band search. Spread budget 2.2:1.
     - Tuning bench prints the ph_s slope and the Kvco range at each corner. Model bench prints loop_gain_spread over N and the band's middle third from the slope, charge gain and Kvco that it measures: 1.09 at tt, 1.17 at ss_hot and 1.12 at ff_cold. The spread across corners is 6.8:1 and waits for the gain code.
   * - DR3
     - A one-sided binary band search stops up to a band step from the target, the FLL rails and loss of lock repeats the same search.
     - serious
     - Fourth window on the neighbouring band, band ratio at least 1.30, f(vmid) in the middle 35% of each band, band step then cal_fail.
     - Tuning bench prints where f(vmid) sits in each band. The loop bench's own band choice tries the neighbouring band. Logic bench case vmid_at_70_percent (f(vmid) at the 70% point of a 1.25x band, target 1.5% under the next band) picks the upper band and locks at 0.85 V, and cold starts at N = 16 to 20 lock in 11.4 to 13.7 us over the three corners' figures (model, logic bench).
   * - DR4
     - C1 charges to vmid through 20 kOhm from a weak divider, so the first count window runs 4.5% slow and picks the wrong band.
     - serious
     - vmid drives the preset switch through a follower inside cp. The search starts once C1 is within 5 mV.
     - cp_settle bench prints C1's settling time to 5 mV from 0 V (row preset_settling): 0.158, 0.220 and 0.105 us at tt, ss_hot and ff_cold with the preset switch on nz. The logic bench and the model's cold start begin from C1 = 0 V.
   * - DR5
     - Handover after 32 cycles under 1 ns admits 0.31% frequency error, the sampling loop slips cycles and a count of 64 plus or minus 1 declares lock during the slips.
     - serious
     - wide window of 250 ps, lock from inwin held 64 cycles, loss from inwin low.
     - pfdcp bench prints wide at 200 and 300 ps. Logic bench cases slow_kvco_2 to slow_kvco_11 (Kvco 150 MHz/V, band forced 2 to 11% under the target) count slips after the handover and check that lock rises after the last. The 8 and 11% cases step the band once.
   * - DR6
     - A sticky lor in the lock output keeps lock low for good after a late or missing reference.
     - serious
     - Lock uses the watchdog's live flag, only STATUS.lor is sticky.
     - Logic bench cases late_reference (next edge 5 us late while locked) and missing_reference (2 us gap while locked, each corner, N = 16, 18 and 20): lock falls 80 ns after the first missing edge, stays low until the sampling loop has run 60 cycles, and returns 2.45 to 4.87 us after the reference does. reference_late_at_power_up locks 12.39 us after the first reference edge.
   * - DR7
     - Loss of reference during FLL acquisition leaves DN set and the pump enabled, so vctrl runs to the rail.
     - minor
     - The watchdog clears the pump enable and the transconductor gate directly.
     - Logic bench case reference_stop_fll: cp_en falls 96 ns after the first missing reference edge and vctrl then holds within 0.01 mV for 2 us. The 97.9 mV lost between the last reference edge and the pump's clear is checked against 146 mV, the pump current over the watchdog's 150 ns. It is above 10 mV and can't be avoided by a watchdog clocked by the divider (watchdog latency note), so dr7_vctrl_droop stays pending. The pump's off leakage is printed by the pfdcp bench.
   * - DR8
     - A short transistor run from a large error, or a 1 mV preset error, moves the lock and agreement figures on a working loop.
     - serious
     - Preset to the loop's own equilibrium from open-loop runs of the same deck on C1 and C2, 30 ps start, run of at most 2.4 us.
     - The loop bench presets vctrl from open-loop runs of its own deck, searched to within 50 ppm (about 0.14 mV at tt), holds the loop at its equilibrium and steps the reference by 32 ps; the settling run starts 31.3 / 31.8 / 32.1 ps from its lock point (CI on c819a81). make preset_offsets ran once at tt (note loop-preset-offsets): 0 mV repeats the CI figures, but 1 mV of preset error already unlocks the settling run within its 66 cycles and moved agreement to 105 / 41 % at +1 / -1 mV. With the model given the same vctrl offset the +1 and -1 mV runs read 6.9 and 102.8 % (sim on 20f37ed), so the finding stays open.
   * - DR9
     - Kit flip-flops at the taps need the data 22 to 179 ps ahead of the clock, so every tap reads the same.
     - serious
     - Symmetric arbiters and a centring step on the SUT itself.
     - Not yet covered. The monitor is not built.
   * - DR10
     - With 1 ps of mismatch per cell the 12 ps reading fails with a probability of 0.4 to 0.77.
     - serious
     - 0.4 ps cell sigma and three-code averaging.
     - Not yet covered. The monitor is not built.
   * - DR11
     - No line ring reaches the monitor's counter, and nothing selects ph_d or mon_test.
     - serious
     - mon_in and mon_count_sel with a retimed window.
     - Partly covered. mon_count_sel selects and retimes the counter's input, and the counter bench checks its counts (row counter_counts, met on the schematics at tt, ss_hot and ff_cold). mon_in and the monitor are not built.
   * - DR12
     - 8 mV of ripple meets -35 dBc only at 222 MHz/V.
     - minor
     - Ripple budget 5 mV.
     - The loop bench prints the vctrl ripple at 50 MHz beside the spur.
   * - DR13
     - The 30-minute rule was checked at tt only, and a run cut by a time-out fails.
     - minor
     - The rule applies at each corner, and the loop bench may run past 30 minutes so a slow run is measured.
     - The loop bench prints its CPU minutes and each closed run's own CPU minutes at each corner (row loop_closed_cpu: 20.2, 20.0 and 19.2 minutes for the settling runs, loop bench, CI on 8fa5952).
   * - DR14
     - A ring at -89 dBc/Hz at 1 MHz integrates to 10.7 ps at the lowest gain, and 15.5 ps with a 1 MHz flicker corner.
     - serious
     - Ring at most -92 dBc/Hz at 1 MHz at every corner with its 1/f^3 corner under 300 kHz, twice the minimum length.
     - Model bench prints each noise source's share of the jitter and the ring's phase noise at 1 MHz from its impulse sensitivity function and .noise at the cycle's bias points: -74 dBc/Hz and 68 ps at tt (row jitter, pending).

Review of the first transistor loop
-----------------------------------

The first transistor loop was read as netlists and waveforms, and its block benches were run again. A part that is not built or not met says so, and its item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR1
     - inwin reads 0 through steady cycles at every corner, because the window branches copy a creeping mirror node, so lock would never be declared.
     - serious
     - Two clocked comparators on the held difference at plus and minus 0.5 V, read once a cycle after the hold settles.
     - Not yet covered. A first detector with clocked comparators missed its window at tt and is not in the loop (detector_rework). The loop bench prints inwin over its last 20 cycles.
   * - LR2
     - The transconductor delivers -0.55 fC a cycle at zero held difference, so the loop locks about 45 ps from the zero and gm k/N falls 1.42:1 over N.
     - serious
     - Output units stay on and are steered between vctrl and a dump node held at vctrl.
     - Not yet covered. The model bench measures the charge at zero held difference in the loop's own band (-0.97, -0.46 and -0.79 fC at tt, ss_hot and ff_cold at N = 18), and the loop bench finds the loop's own lock point as the zero of a cycle's net charge, where the held difference is 0.4 to 0.7 V. A second steered detector cuts that charge to within about 0.06 fC at codes 0 and 8 but misses other targets and is not in the loop (detector_rework). agreement row, pending.
   * - LR3
     - The sampling instant follows the input, and the detector bench fed by an ideal ph_s reads 31 mV/ps where the loop reads 10.
     - serious
     - Bottom-plate sampling, and the detector measured from the ring cell's own ph_s buffer.
     - The model bench measures the held gain with the ring cell and pulsegen driving the detector (8.71, 6.59 and 8.17 mV/ps at N = 18), and the loop bench compares it with its own (row loop_held_gain). Bottom-plate sampling is not in the loop (detector_rework).
   * - LR4
     - The loop gain spreads 5.5:1 over the corners, so the bandwidth is 0.77 MHz at ss_hot and 5.3 MHz at ff_cold.
     - serious
     - Gain calibration of Kvco by the fast counter into a transconductor gain code.
     - The logic measures Kvco and sets the 4-bit code (logic bench cases for each clamp and cal_fail). The model bench prints bandwidth and phase_margin at N = 16, 18 and 20 at every corner. The detector has no gain code yet, so the bandwidth row is still missed. The crossing runs are not made.
   * - LR5
     - C1 settles to 5 mV in 2.6 to 4.8 us behind the filter's 20 kOhm.
     - serious
     - nz port on lpf and a preset switch on nz from the same follower.
     - preset_settling row at every corner: 0.158, 0.220 and 0.105 us. preset_cal_settling row for vmid to vcal. Planted fault cp_nz_switch_on_vctrl fails the row. Model lock time from cold start: 12.95 us at tt.
   * - LR6
     - Noise on nbias and in the starving references gives about -76 dBc/Hz at 1 MHz.
     - serious
     - nbias filtered at the ring and larger reference devices.
     - Model bench noise budget with each source's share (jitter row, pending at 68 ps at tt, where the bias block and the references give 99%). A reworked ring met -94 dBc/Hz in a linearised estimate but is not in the loop (ring_rework).
   * - LR7
     - The output bench judges duty at 1.12 to 1.29 GHz, outside 0.8 to 1.0 GHz, and P/N = 2 lowers the trip point.
     - serious
     - Output bench in each corner's own lock band at 0.9 GHz, P/N near 3.
     - Not yet covered. The reworked ring is not in the loop (ring_rework). An output bench that first measures band 4 at vctrl 0.9 V and then judges duty in the band nearest 0.9 GHz gave 49.4, 50.4 and 49.3 % at tt, ss_hot and ff_cold without mismatch (sim), on a ring with a lower-trip ph_o buffer that is kept on branch ring-bleeders (note on the ring's band-plate drift). The loop bench's output_frequency row judges the locked clock at 0.8 to 1.0 GHz.
   * - LR8
     - Band steps are 11.7 to 12.1% at ss_hot and 9.2 to 10.1% at ff_cold.
     - minor
     - Band capacitors graded for the ss_hot step.
     - Not yet covered. The reworked ring is not in the loop (ring_rework).
   * - LR9
     - The lock-point search ignores the detector's own charge, so the loop starts 35 to 69 ps from its lock point and the fixed 2.4 us run costs 72 to 77 CPU minutes.
     - serious
     - Preset at the lock point that the detector measurement predicts, 30 ps late, and run until settled.
     - The preset aims at the zero of a cycle's net charge in the loop's own deck, 30 ps late. The loop bench prints its start and the closed runs' CPU minutes (rows loop_start, 28.3 / 39.8 / 27.1 ps, and loop_closed_cpu, 20.2 / 20.0 / 19.2 minutes, loop bench, CI on 8fa5952). The settling run lasts the fitted model's settling time plus 0.4 us, within 1 to 1.5 us.
   * - LR10
     - The PFD has a 127 ps static offset, and the wide threshold lies between 300 and 490 ps at tt.
     - minor
     - Matched ref and div paths.
     - pfdcp rows at every corner. The static offset is -15.3 ps at tt after the pump's switch drive was matched. The wide threshold is a charge time on a local constant-gm and resistor current, 235 to 250 ps over the three corners, so the flag is set at 300 ps and clear at 200 ps for both signs at every corner (wide rows, CI on c7a066a). At the crossings it moves to 170 to 340 ps (corner_crossings, pending).
   * - LR11
     - Measurement code without tests.
     - serious
     - Functions in quietsample with known-answer tests.
     - pytest: tuning reductions, divider counts, the 50 MHz tone, settling time, the gain-code rule, the agreement figure, the filter and tuning fits, the noise budget and the cold start's lock time.
   * - LR12
     - Unpinned packages in the system interpreter.
     - minor
     - A virtual environment in build/ with pinned versions for the Makefile and every command bench.
     - .ci/run on a clean clone.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - PR1
     - A 3-bit code cannot span the Kvco range, and a clamped code raises no flag.
     - serious
     - 4-bit code in 9.5% steps spanning 3.9:1, with a clamped status bit.
     - Logic bench cases gain_clamp_low and gain_clamp_high. The transistor detector has no gain code yet (detector_rework).
   * - PR2
     - A resistor-referenced slew current gives a slope as 1/(RC), which the Kvco count can't see.
     - serious
     - Slew current from a MIM capacitor switched at fref.
     - Not yet covered. The switched-capacitor islew is not in the loop (ring_rework).
   * - PR3
     - The inwin window is centred on zero held difference, but the loop locks 0.45 V away, so lock never qualifies under jitter.
     - serious
     - Offset charge within 0.05 fC at every corner and code.
     - Not yet covered. The loop bench prints inwin over its last 20 cycles. The detector's offset is listed (detector_figures).
   * - PR4
     - A reference gap during a calibration window leaves it open and picks code 0 with no flag.
     - serious
     - The watchdog voids the window, the sequence restarts, and a Kvco outside 100 to 1000 MHz/V is rejected.
     - Logic bench cases gap_vmid_window and gap_vcal_window, and kvco_rejected.
   * - PR5
     - A first closed run plus settling breaks the 30-minute rule.
     - serious
     - No first closed run. The preset aims at the predicted lock point.
     - The loop bench has no first closed run. It uses the specification's two-run form at every corner, a settling run with the behavioural ring and divider and ten transistor cycles, and prints both runs' CPU minutes (row loop_closed_cpu).


Second review
-------------

These cases came from a second reading of the plan and the specification. Nothing was simulated for them when they were found.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With 9 to 12 ps rms of correlated jitter the 25 ps inwin window is under 3 sigma, so four low cycles in a row occur every 0.1 ms or so and restart the search.
     - serious
     - The logic's rule for loss of lock must tolerate isolated lows and require a longer run, and the window must be wider than the plan's. The logic bench must carry a case with 12 ps rms of correlated phase noise.
     - Loss of lock is inwin low in 8 of any 16 cycles. Logic bench case phase_noise_18ps holds lock for 100 us with 18 ps rms of phase error correlated over 5 cycles added at the inwin comparators, 1.5 times the 12 ps, and asserts at least 10 inwin lows at the detector's 50 ps window (31 seen), and case cycle_slip shows that a real slip still clears lock within 251 ns.
   * - R2
     - The ph_s slope follows the beta-multiplier current, which moves about 1.7:1 from -40 to 125 C. Hot with low resistance against cold with high resistance gives 2.3:1 on its own, which the three sign-off corners hide.
     - serious
     - The case held and was worse: the bias bench at tt, -40 C with high resistance gave 0.53 uA, because the start-up never released. The start-up now senses the core's own current, and the unit current is 15.7 uA at 125 C with low resistance and 6.9 uA at -40 C with high resistance. The 2.3:1 spread itself is open. The slope current must come from a source that is flat with temperature.
     - bias bench at the two crossings (design run, recorded in the bias crossing note). The spread stands in signoff/pending (slope_crossings).
   * - R3
     - No block tells the logic that vctrl has left 0.5 to 1.3 V, so a band that cannot reach the target leaves the sequencer waiting for ever.
     - serious
     - A transistor window comparator on vctrl with two outputs to the logic, and a time limit on the PFD qualification that leads to the band step and then cal_fail.
     - Logic bench case unreachable_band sets cal_fail and stops with the pump off. The comparator itself is not built and stands in signoff/pending.
   * - R4
     - The monitor's window is set in SUT cycles, which nothing counts. At N = 20 a tap hit on every cycle reads 80%, so readings and centring are wrong.
     - serious
     - Window in reference cycles, the SUT clock as a further counter input with a wider csel, and its count used as the total.
     - Not yet covered. The monitor is not built, and the case stands in signoff/pending.


Review of the calibrating loop
------------------------------

The loop with its logic, fitted model, noise budget, two-run loop bench, counter, vwin and preset on C1 was read again as netlists, RTL, model code and waveforms, and its benches were rerun. These cases came out of that reading.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CR1
     - A one-bit heartbeat sampled on the divider clock reads quiet when one divider period holds no reference edge and the next holds two. Divider periods of 19 and 21 ns set ref_lost with the reference running, and the model's cold start failed this way at tt.
     - serious
     - The heartbeat is a 2-bit Gray count of reference edges, both bits through the synchroniser. A divider cycle is quiet only when the value is unchanged, and two quiet cycles flag the loss.
     - Logic bench cases divider_19_21 (twelve phases, 972 cycles), fll_random_periods (seeded, 1500 cycles) and reference_stop_flag (flagged 70.6 to 99.1 ns after the stop). The first two fail on the one-bit heartbeat. Row logic_bench.
   * - CR2
     - Every reference event restarts the band search and the gain calibration, so relock takes 12.4 us after the reference returns.
     - serious
     - From FLL, track or locked, a reference event goes through the preset straight to the FLL with band and gain code kept.
     - Logic bench cases missing_reference (each corner, N = 16, 18 and 20), late_reference and reference_stop_fll: lock again 2.45 to 4.87 us after the return, with no band search or calibration and the band and gain code kept (relock note). The previous sequencer fails them at 12.41 us. Row logic_bench.
   * - CR3
     - Several logic bench checks cannot fail: phase_noise_12ps sees no inwin low, lock_after_last_slip is judged at the moment of lock, held_after_watchdog passes with the planted pump fault, and no_lock_before cannot fail with the reference stopped.
     - serious
     - More phase noise with a least count of lows, slips judged after lock, droop measured before the watchdog acts, and assertions on ss_en and window within the watchdog time.
     - Logic bench checks inwin_lows, no_slip_after_lock, droop_before_watchdog, ss_en_falls, window_falls and no_lock_before, each seen to fail once on a changed copy of the RTL or testbench (note on the logic bench's failing checks). Row logic_bench.
   * - CR4
     - The model's detector gains were measured one sample a run from the hold's DC state, while the loop works in steady state with a hold that keeps part of its previous level.
     - serious
     - The model bench measures held gain, charge gain, the hold's memory alpha and the charge at zero held difference in steady state, eight cycles at each of two offsets about the charge zero, and the behavioural, cold-start and linear models carry the memory and the offset charge.
     - Model bench (rows bandwidth and phase_margin, alpha and charge_at_zero printed). The steady run is repeated about the charge zero when both its levels lie on one side of it (note detector-steady-centring). Row loop_held_gain compares that steady held gain with the transistor loop's own, fitted with the hold's memory over the loop bench's held and closed cycles.
   * - CR5
     - The agreement figure divides an 89 ps swing by a 9.4 ps start, because the ten transistor cycles start with the hold at its DC state.
     - serious
     - Start the transistor cycles from a settled detector and apply a phase step of at least 30 ps.
     - Loop bench: both runs hold the loop at its equilibrium for four cycles with ss_en low, then close it on a 32 ps reference step, and the model, with the corner's memory and offset charge, starts from the transistors' first closed error. Row agreement: 10.9 / 12.1 / 11.3 % of the step at tt / ss_hot / ff_cold (CI on c819a81). Both trajectories are plotted in the datasheet.
   * - CR6
     - The model's cold start uses design values at every corner (pump current, vwin trips, wide threshold, follower, vcal offset).
     - minor
     - The model bench measures each of them from the cells at the corner and passes them to the cold start.
     - Model bench prints cold_start_pump_ua, cold_start_vlow_v, cold_start_vhigh_v, cold_start_wide_ps and the follower figures beside lock_time.
   * - CR7
     - The noise budget has no term for the ph_s buffer or for ph_o and the output buffer, and the transconductor term multiplies by k/N where it must divide.
     - serious
     - Both buffers' timing noise from .noise at frozen points of their edges, and the factor corrected.
     - Model bench prints each source's share, the two buffer terms among them (row jitter).
   * - CR8
     - The duty row was judged at band 6 and 0.9 V, outside 0.8 to 1.0 GHz at tt and ff_cold.
     - serious
     - The output bench picks the band nearest 0.9 GHz at each corner and prints its frequency.
     - Row duty with 20 mismatch samples at every corner, and row output_frequency (0.8 to 1.0 GHz).
   * - CR9
     - loop_correction_sign passes a run from +9.4 to -89 ps, and inwin is high in 7 of the last 20 settling cycles at ff_cold.
     - serious
     - The correction test needs the error's magnitude to fall, and inwin is judged over the last 64 cycles as the logic judges it.
     - Loop bench rows loop_correction_sign (the last closed error below half the first, none more than 10 % above it) and loop_inwin (inwin read at each rising reference edge, 64 of the last 64 at every corner, CI on c819a81). The test of the correction fails the run from +9.4 to -89 ps (tests/test_lock.py).
   * - CR10
     - Ideal sources stand between blocks: nbias in five block benches, vcal made by a bench divider and left floating in the loop deck, ph_d loaded by one inverter.
     - serious
     - The bias cell feeds every bench, has its own vcal tap, and ph_d carries its real loads.
     - In part. The bias cell has a vcal port 0.2 V above vmid, and the cp_settle bench (row preset_cal_settling) and the loop and model decks take vcal from it. The cp_settle, vwin, pfdcp, pulsegen and detector benches take nbias from the bias cell, and the pfdcp bench also takes vmid and vcal from it. In the tuning, output and divider benches ph_d drives the divider at N = 18 into a phase detector flip-flop, the mon_count_sel input and the pulse generator's input, and the divider bench also counts from the ring's own ph_d driver in its top band (rows divider_counts, output_frequency and the tuning rows). The model and loop benches' ring staircases drive the divider and mon_count_sel (note model-bench-cost). Their detector and noise decks still load ph_d with two inv_1, which moves the ph_d edge by 65 ps and the ring period and ph_s slope by 0.02 % (one probe run at tt, sim).
   * - CR11
     - The README's set-up is wrong, JOBS is ignored, make shows no progress, a plots target has no rule, figures disagree between documents, and the tuning reductions are untested.
     - minor
     - Job counts honoured, progress through make, one source for each figure, reductions into quietsample with known-answer tests.
     - The README's set-up names the two commands with their cost, a table gives each bench's CPU minutes, and it states how many ngspice processes each bench starts with and without JOBS, which the loop, model, counter, tuning, divider and detector benches and the Makefile honour. The tuning bench's reductions are in quietsample.tuning, with known-answer tests in tests/test_tuning.py, and the import circle between quietsample.blocks and quietsample.transistor_loop is gone (both import quietsample.netlist). The plots target is gone. Each command bench writes its progress to its run's command.log, and `make BENCH` follows that log while the bench runs and prints the figures when it ends (seen with `make counter`). The README's tables and the datasheet take their figures from the same CI run on 344c554.
   * - CR12
     - The reworked ring, the steered detector with its gain code, the ring with bleeders and the watchdog fix were kept off the main line because each missed a sub-target of the plan, and their netlists were lost.
     - serious
     - A cell goes into the loop when it improves a specification row and keeps every met row, and a missed sub-target stays as an own row in pending.
     - The rebuilt low-noise ring with bleeders, the rebuilt steered detector with its 4-bit gain code and the Gray-coded watchdog are in the loop. Rows bandwidth and jitter at every corner, and the own rows ring_noise_tt, ring_noise, ring_band_ratio and ring_lock_kvco.
   * - CR13
     - Range fails at ff, 1.89 V, 125 C; the drawn detector's held gain fails bandwidth and lock time; inwin stays high through slips.
     - serious
     - Open; the documents state each.
     - No bench; signoff/pending corner_crossings, drawn_detector_loop and the detector window rows.
