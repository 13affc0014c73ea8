# Loop bench

The loop bench closes the whole loop at one corner and judges lock, spur, the model's agreement and its own rows. A closed transistor run costs about 2 CPU seconds per simulated nanosecond, and with the present detector the transistor loop needs about 2 us to settle, so a single run would take about 80 CPU minutes a corner. The bench therefore uses the specification's two-run form at every corner:

- a settling run with a behavioural oscillator and divider fitted at the corner, and every other loop block as transistors (bias, pulse generator, detector, filter, PFD, pump, vwin);
- ten reference cycles of the whole transistor loop, started in lock, which must show N ring cycles in every reference cycle and a correction of the right sign.

loop.locked is 1 only when the settling run locks and the ten transistor cycles pass both checks. Every figure the bench prints names the run it comes from.

You run it at one corner with

    signoff sim signoff/pll.toml loop --corner tt -j 1

## Presets

The bench first measures the ring, filter and detector at the corner as the model bench does, at N = 18. The band is the one that the logic's search picks on those measurements.

In the transistor deck, vctrl for N × 50 MHz comes from open-loop runs (a secant search that stops within 50 ppm). The lock point is found as the edge offset at which a whole sampling cycle gives no net charge to the filter. This is not the zero of the held difference, because the detector delivers about −1 fC a cycle at zero held difference, and the loop settles where the held difference cancels that charge. Each search run samples twice, and the charge of the second cycle is read as C1 dv(nz) + C2 dv(vctrl) across its gate, with C1 and C2 from the filter fit. The search stops within 0.05 fC, and a line through the points nearest the zero gives the lock point, the held gain and the charge gain there.

## Settling run

The behavioural oscillator is the model's Verilog-A ring with the tuning law fitted about the lock point of the chosen band. One core output drives ph_s, ph_d and clk_out, each through 1 kOhm, so that the sampler still kicks ph_s back, and clk_out is inverted so that it rises with the sampled ph_s fall as in the ring cell. The divider is an XSPICE counter of N behind bridges. The output buffer and the transmitter load are left out, because they are outside the loop. The oscillator's slope is scaled once so that the held gain at the settling deck's own charge zero comes within 10% of the transistor deck's, and the bench prints the remaining difference.

The run starts 27 ps late of the settling deck's charge zero and lasts until it is locked. The final lock point lies up to 10 ps before the charge zero (ss_hot), and 27 ps keeps the start within the 20 to 40 ps of the loop_start row at every corner. ngspice runs it in pipe mode and pauses every 0.05 us from 0.5 us on, and at each pause the bench applies the lock criterion to the run so far. The run ends at the first pause at which its last 20 cycles are locked, or at 1.5 us, which keeps it within the 30-minute rule at about 1.1 CPU seconds per simulated nanosecond. A pause leaves the solver's time steps alone, so the edges match those of an uninterrupted run within a few femtoseconds. The fitted model's settling time to 2 ps is still printed (model_settle_us), but it no longer sets the length, because the model settles up to twice as slowly as the settling deck. The lock figures (locked over the last 20 reference cycles, period error, phase variation, spur, vctrl ripple) come from this run.

## Ten transistor cycles

The whole transistor deck runs for ten reference cycles from its own equilibrium, with the first sample 10 ps late of its charge zero. It needs only the transistor deck's presets. With JOBS set to 2 or more it runs in a second ngspice process beside the settling deck's presets and run, and with the default of one job it runs before them. Each run's CPU minutes are read from its own process. The bench counts the clk_out rises between consecutive sampling instants (transistor_count_errors) and checks that the phase error moves toward the charge zero with vctrl moving the right way (transistor_correction_right).

## Agreement

The agreement figure (step_error_pct) compares the ten transistor cycles with the behavioural model started at the same error from its lock point, as the largest difference over those cycles in percent of the initial error. The same comparison over the settling run is printed as settling_step_error_pct.

## Run time

The bench runs one ngspice process at a time with the default JOBS of 1, so its CPU time is close to its wall time. The figures below are the bench's own cpu_minutes (ngspice children only) at each corner, from `signoff sim signoff/pll.toml loop --corner CORNER -j 1` with JOBS=1 on a shared machine. The earlier bench, which ran the settling run for the model's settling time plus 0.4 us (at least 1 us) with the ten transistor cycles beside it, is given from the clean-clone CI run on commit c7a066a.

| CPU minutes | tt | ss_hot | ff_cold |
|---|---|---|---|
| Whole bench, earlier (CI) | 44.3 | 43.6 | 53.0 |
| Whole bench, now (sim) | 34.6 | 38.8 | 42.0 |
| Settling run, earlier (CI) | 19.4 (1.08 us) | 20.0 (1.12 us) | 17.3 (1.00 us) |
| Settling run, now (sim) | 12.6 (0.75 us) | 16.5 (1.00 us) | 11.1 (0.65 us) |
| Ten transistor cycles, earlier (CI) | 10.1 | 9.5 | 10.6 |
| Ten transistor cycles, now (sim) | 9.8 | 9.2 | 9.9 |

The rest is the block measurements (about 1.8 minutes) and the presets of both decks. Their count of runs sets the difference between the corners. At ff_cold the transistor deck's charge zero search takes five runs and the settling deck's two slope fits take six, against two and two at tt. The runs now at tt and ss_hot start 27 ps late of the settling deck's charge zero and show starts of 25.9 and 37.2 ps. The run at ff_cold started 30 ps late and showed 27.6 ps, and an earlier run at ss_hot with that start ended 40.1 ps from its lock point, which is why the start is now 27 ps. The ten transistor cycles took 8.2 and 9.8 CPU minutes in two runs of the same deck at tt, so the machine's load moves these figures by about 15%.

The decks keep ngspice's default Sparse solver. With `.options klu`, 40 ns of the whole transistor deck at tt took 75.5 CPU seconds against 76.3 with the default solver, and 80 ns of the settling deck took 59.9 against 51.8 and 55.1 (ngspice -b on copies of the bench's tt decks, run side by side).
