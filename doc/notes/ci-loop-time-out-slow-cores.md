# CI: the loop bench passes its 60-minute time-out on slower cores

## What failed
The clean-clone run of .ci/run on c0224ae, started with an empty HOME, ended in SIGNOFF FAIL for signoff/pll.toml after 86.9 minutes of wall time and 582.0 CPU minutes: the loop bench had not finished after its 60 minutes at any corner, so every loop row gave no value. signoff/detector.toml ended in SIGNOFF OPEN as before, after 50.0 minutes against 15.9 on 344c554. Every figure that the run did give matches the README's (range_low 0.611 GHz, lock_time 12.01 us, bandwidth 1.78 MHz and phase_margin 57.55 deg at their worst corners).

## Cause
The machine's eight cores (AMD EPYC, family 23, model 1, at 2.0 GHz under KVM) run the benches about 2.6 to 3 times slower than the machine of the runs on 344c554 and a3c9386. The logic bench, which runs one Icarus process and no ngspice, took 93 CPU seconds alone on the idle machine (`make logic` on c0224ae) against 36 in CI on 344c554 under a load of about 13; the model bench took 34.5 to 37.7 CPU minutes a corner against 11.4 to 12.4, and the detector bench 27.7 / 29.8 at tt / ss_hot against about 9.2.

On top of that, both configurations took every core. The times of the run's folders show signoff starting the benches in the order of the specification's rows, so the loop bench began 23 minutes into the run, after the tuning bench and the 60 runs of the output bench, and about twenty ngspice runs then shared the eight cores: the loop, model, tuning and divider benches each start two or three. The loop bench's block measurements took 28.5 minutes at tt against 12 on the idle machine, and the model bench 36.8 CPU minutes against 19.2 (`make model JOBS=2` on the idle machine, on the code of 0c5a18e). One detector deck of 192 ns took 119 CPU seconds when two ran at once; sixteen copies at once on the eight cores took 143 CPU seconds and 284 seconds of wall time each, and eight at once 131 and 132.

An earlier clean-clone run on 57d9cb0, started with a cleared environment in which OMP_NUM_THREADS was unset, took 49.9 minutes for signoff/detector.toml and was stopped before signoff/pll.toml ended. .ci/run and the Makefile now export OMP_NUM_THREADS=1, since ngspice here links libgomp, but the detector bench's CPU figures were the same with and without it (29.5 / 27.8 against 27.7 / 29.8 CPU minutes), so the thread count was not the cause.

## Fix
No time-out, limit or deck changed: each bench runs the same decks in another order, and the figures of the runs below equal those of the README.

- The loop bench runs the transistor deck's equilibrium search beside the detector's steady runs, and starts the transistor run as soon as its preset is known, beside the settling deck's runs. The model bench sweeps the centre ratio's band first and starts the detector's steady runs as soon as its lock point is known, with the other sweeps, the probes, the filter, the helper blocks and the ring's noise runs beside them. On the idle machine at tt the loop bench took 27 minutes and 41.7 CPU minutes (`make loop JOBS=2`, on the code of 0c5a18e but for the order of the ring's sweeps, which a single band does not change) and the model bench about 14 minutes and 19.2 CPU minutes.
- .ci/run sets JOBS=1, and gives `signoff run -j` a quarter of the cores for signoff/detector.toml and the rest for signoff/pll.toml. `nproc` reads OMP_NUM_THREADS, so .ci/run asks it without that variable; with it, the first try gave each configuration one core.
- With every bench at one ngspice, the clean-clone run on 0c5a18e ended in SIGNOFF OPEN for both configurations with exit 0 after 71.0 minutes and 459.4 CPU minutes, but the loop bench took 44 to 51 minutes a corner (47.6 / 43.6 / 50.5 CPU minutes), close to its 60. .ci/run therefore sets LOOP_JOBS=2, which the loop bench reads before JOBS.
- The clean-clone run on b0b45bb, on the same machine, started with an empty HOME and without ../shared beside it, ended in SIGNOFF OPEN for both configurations with exit 0 after 68.3 minutes and 474.1 CPU minutes. The loop bench took 36 to 40 minutes a corner, the model bench 28 to 30 against its 40, the tuning bench 20 to 25 against its 30, and signoff/detector.toml 32.3 minutes. Its report gives the same worst figures and ranges as the README's rows, but for loop_closed_cpu (15.6 to 17.4 CPU minutes).

Both runs stay over the aims of 30 minutes and 200 CPU minutes, which stay in the ci_time entry of signoff/pending. The loop bench measures the ring and the detector's steady state again, as the model bench does at the same corner, and that share is the next to cut.
