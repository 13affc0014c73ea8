# CI: ngspice runs on every core when OMP_NUM_THREADS is unset

## What failed
A clean-clone run of .ci/run on 57d9cb0, started with an environment cleared of everything but PATH, the kit's variables and an empty HOME, took 49 min 56 s of wall time for signoff/detector.toml alone, against 15.9 minutes on 344c554. The detector bench read 29.5 / 27.8 CPU minutes at tt / ss_hot against about 9.2. The run was stopped before signoff/pll.toml ended.

## Cause
ngspice 45 here is built with OpenMP. The machine's usual environment sets OMP_NUM_THREADS=1, and neither .ci/run nor the Makefile set it, so with the variable cleared each ngspice process started a thread a core, and the benches' parallel runs fought over the eight cores.

## Fix
.ci/run and the Makefile export OMP_NUM_THREADS=1, so each ngspice run has one thread, and the benches' own job counts set how many run at once.
