# CI: the loop bench passes its 60-minute time-out on slower cores

## What failed
The clean-clone run of .ci/run on c0224ae, started with an empty HOME, ended in SIGNOFF FAIL for signoff/pll.toml after 86.9 minutes of wall time and 582.0 CPU minutes: the loop bench had not finished after its 60 minutes at any corner, so every loop row gave no value. signoff/detector.toml ended in SIGNOFF OPEN as before, after 50.0 minutes against 15.9 on 344c554. Every figure that the run did give matches the README's (range_low 0.611 GHz, lock_time 12.01 us, bandwidth 1.78 MHz and phase_margin 57.55 deg at their worst corners).

## Cause
The machine's eight cores (AMD EPYC, family 23, model 1, at 2.0 GHz under KVM) run the benches about 2.6 to 3 times slower than the machine of the runs on 344c554 and a3c9386. The logic bench, which runs one Icarus process and no ngspice, took 93 CPU seconds alone on the idle machine (`make logic` on c0224ae) against 36 in CI on 344c554 under a load of about 13; the model bench took 34.5 to 37.7 CPU minutes a corner against 11.4 to 12.4, and the detector bench 27.7 / 29.8 at tt / ss_hot against about 9.2.

An earlier clean-clone run on 57d9cb0, started with a cleared environment in which OMP_NUM_THREADS was unset, took 49.9 minutes for signoff/detector.toml and was stopped before signoff/pll.toml ended. .ci/run and the Makefile now export OMP_NUM_THREADS=1, since ngspice here links libgomp, but the detector bench's CPU figures were the same with and without it (29.5 / 27.8 against 27.7 / 29.8 CPU minutes), so the thread count was not the cause.

## Fix
Not fixed. The bench's time-out and the CI limits stay as they are; the loop bench's CPU cost stays with the ci_time entry of signoff/pending.
