# Loop bench

The loop bench closes the whole loop at one corner and judges lock, spur, inwin, the model's agreement and its own rows. A closed run of the whole transistor loop costs about 2.6 CPU seconds per simulated nanosecond, so a run long enough to show lock over 64 reference cycles would take about 60 CPU minutes a corner. The bench therefore uses the specification's two-run form at every corner:

- a settling run with a behavioural oscillator and divider fitted at the corner, and every other loop block as transistors (bias, pulse generator, detector, filter, PFD, pump, vwin), 66 closed reference cycles;
- a transistor run of the whole loop, ten closed reference cycles.

Both runs start from a settled detector and take the same phase step, and both name their figures. You run the bench at one corner with

    signoff sim signoff/pll.toml loop --corner tt -j 2

With JOBS=2 (as `-j 2` sets) the bench keeps two ngspice runs going where its order allows: the transistor deck's search for its equilibrium runs beside the detector's steady runs, which need only the ring's tuning curve before them, and the transistor run starts as soon as its preset is known, beside the settling deck's slope fit, held run and settling run. With JOBS=1 the same runs go one after the other. The decks and their inputs are the same in both orders.

## Held start and phase step

Each run begins with the loop held at its equilibrium. vctrl and C1 are preset to the vctrl at which the deck's own ring runs at N times 50 MHz, cp_en and ss_en are low, and the reference is placed so that each sample falls where the detector gives no net charge. The samplers track every reference edge but the transconductor is never gated, so nothing moves vctrl. After four held cycles the hold capacitors, the transconductor's mirrors and the ring's references carry the state of the locked loop, because in lock the net charge of each cycle is zero. On the fifth reference edge ss_en rises, as the logic raises it at the handover, and the reference's edges move 32 ps early from that edge on. The ring then lags its new sampling instants by the step.

The equilibrium vctrl comes from open-loop runs of the deck (a secant search that stops within 50 ppm). The ring's period settles with a time constant of about 5 ns from the operating point, so each open-loop run lasts 40 ns and reads its period and edges from 25 ns on. An earlier version read them from 10 ns and placed the transistor ring 1600 ppm slow, which moved the held samples 33 ps a cycle.

The sampling offset of the hold comes from the model's steady detector measurement at the corner, which places the charge zero relative to the instant at which ph_s falls through the dummy's level as the bottom plates open. The run itself then shows where the deck's own equilibrium lies. The hold's memory, v[n] = α v[n−1] + (1 − α) g (x[n] − x0), is fitted to the held differences of all its cycles, held and closed, and the equilibrium is the offset at which that fit reads the held difference of zero net charge from the detector measurement. The errors of the closed cycles are taken from that equilibrium. The settling deck's start is a row of its own (loop_start), so a held-only run of five cycles finds that deck's equilibrium first, from the held difference of its last two cycles and the measured held gain, and its stepped run is aimed there.

## Settling run

The behavioural oscillator is the model's Verilog-A ring with the tuning law fitted about the lock point of the chosen band. One core output drives ph_s, ph_d and clk_out, each through 1 kOhm, so that the sampler still kicks ph_s back, and clk_out is inverted so that it rises with the sampled ph_s fall as in the ring cell. The divider is an XSPICE counter of N behind bridges. The output buffer and the transmitter load are left out, because they are outside the loop. The oscillator's output slope is scaled so that ph_s falls through the sampling level as steeply as the ring cell's does in the transistor deck. Its frequency does not depend on the time step, so the settling deck runs at a maximum step of 20 ps (55 steps a ring cycle), which saves 28 % of its CPU time and moved no clk_out edge by more than 0.14 ps over 120 ns.

The lock figures (locked over the last 20 reference cycles, period error, phase variation, spur, vctrl ripple) come from this run's closed cycles. The lock test takes the bottom plates' opening, not the samp fall, as the sampling instant, and asks that the ph_s fall lies within a quarter output period of it. inwin is read at each rising reference edge, as the logic reads it, and must be high in at least 60 of the last 64 cycles.

## Transistor run

The whole transistor deck runs four held cycles and ten closed cycles. The bench counts the clk_out rises in each of the ten reference cycles from the last held sample on, the step's own cycle included (transistor_count_errors), and asks that the error's magnitude from the equilibrium falls over the closed cycles: the last closed error must lie below half the first, and none may lie above the first by more than 10 %, which leaves room for the first cycle, in which the loop has not yet acted (transistor_correction_right). The memory fit over its fourteen cycles gives the loop's own steady held gain g for the loop_held_gain row.

loop.locked is 1 only when the settling run locks with inwin high in 60 of its last 64 cycles and the transistor run counts N in every cycle and corrects as above.

## Agreement

The model is the behavioural loop of the model bench, with the detector's memory and offset charge measured at the corner, started at the transistors' first closed error from its own equilibrium. The agreement figure (step_error_pct) is the largest difference of the two trajectories over the ten closed cycles, in percent of the 32 ps step. The same comparison over the settling run is printed as settling_step_error_pct. Both trajectories are written to step_transistor.csv and step_model.csv in the run folder, and scripts/plot_lock.py draws them with the settling run and its vctrl.

## Run time

The figures below are the bench's own CPU minutes (ngspice children) in the clean-clone CI run on commit c819a81, where eight benches ran side by side.

| CPU minutes | tt | ss_hot | ff_cold |
|---|---|---|---|
| Whole bench | 39.8 | 37.9 | 39.7 |
| Block measurements (ring, filter, steady detector) | 9.9 | 9.5 | 10.7 |
| Settling run, 4 held and 66 closed cycles | 11.8 | 12.1 | 12.9 |
| Transistor run, 4 held and 10 closed cycles | 10.7 | 10.2 | 10.3 |

The rest is the open-loop presets of both decks (four transistor runs of 40 ns, one to three of the settling deck for its slope) and the settling deck's held run. On the slower machine of doc/notes/ci-loop-time-out-slow-cores.md the bench took 41.7 CPU minutes and 27 minutes of wall time at tt with JOBS=2 on the idle machine, and 54.7 / 50.9 / 55.9 CPU minutes and 39 / 36 / 40 minutes of wall time under CI's load in the clean-clone run on b0b45bb, where LOOP_JOBS=2 (settling run 16.7 / 15.6 / 17.4, transistor run 13.4 / 12.4 / 12.8). The earlier bench, which searched the charge zero with two-cycle runs and ran the settling run until it counted as locked, took 71 to 77 CPU minutes a corner in the clean-clone CI run on 7740c8c.

The decks run KLU. On the settling deck it saved 13 % of the CPU time over 120 ns, with every clk_out edge within 0.013 ps of the default solver's.

## Preset offsets

`make preset_offsets` runs the bench at tt with vctrl of both stepped runs preset 0, +1, -1, +2 and -2 mV off the equilibrium (LOOP_PRESET_OFFSET_MV). It ran once (note loop-preset-offsets). The 0 mV run repeats the CI figures, but 1 mV already leaves the settling run unlocked within its 66 cycles and moved agreement to 105 / 41 %, because the ring drifts about 7 ps a cycle per mV before the loop closes. The model now starts vctrl and C1 as far off its own lock point as the transistors' preset is (parameter voffset of the behavioural deck), and the +1 and -1 mV runs then read 6.9 and 102.8 % (sim on 20f37ed): at -1 mV the held cycles carry the first closed sample to 81 ps, outside the detector's linear range. The equilibrium search keeps the presets within 50 ppm, 0.02 to 0.11 mV in the CI run.
