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

The run starts 30 ps late of the settling deck's charge zero and lasts until it is locked. ngspice runs it in pipe mode and pauses every 0.05 us from 0.5 us on, and at each pause the bench applies the lock criterion to the run so far. The run ends at the first pause at which its last 20 cycles are locked, or at 1.5 us, which keeps it within the 30-minute rule at about 1.1 CPU seconds per simulated nanosecond. A pause leaves the solver's time steps alone, so the edges match those of an uninterrupted run within a few femtoseconds. The fitted model's settling time to 2 ps is still printed (model_settle_us), but it no longer sets the length, because the model settles up to twice as slowly as the settling deck. The lock figures (locked over the last 20 reference cycles, period error, phase variation, spur, vctrl ripple) come from this run.

## Ten transistor cycles

The whole transistor deck runs for ten reference cycles from its own equilibrium, with the first sample 10 ps late of its charge zero. It needs only the transistor deck's presets. With JOBS set to 2 or more it runs in a second ngspice process beside the settling deck's presets and run, and with the default of one job it runs before them. Each run's CPU minutes are read from its own process. The bench counts the clk_out rises between consecutive sampling instants (transistor_count_errors) and checks that the phase error moves toward the charge zero with vctrl moving the right way (transistor_correction_right).

## Agreement

The agreement figure (step_error_pct) compares the ten transistor cycles with the behavioural model started at the same error from its lock point, as the largest difference over those cycles in percent of the initial error. The same comparison over the settling run is printed as settling_step_error_pct.
