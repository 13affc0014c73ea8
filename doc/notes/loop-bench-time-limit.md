# Loop bench: time limit on a loaded machine

## What failed
In the clean-clone CI run on 7740c8c the loop bench at ss_hot had not ended 80 minutes after signoff started it. Its settling run never counted as locked, so it ran on to its longest length, and the bench's limit of 90 minutes was too tight for a machine that ran seven other benches beside it (the settling run took up to 1.8 CPU seconds per simulated nanosecond there against 1.1 on a quiet machine).

## Cause
The settling run ended only when its last 20 cycles counted as locked. At ss_hot the lock test compared the ph_s fall with the samp fall, but the bottom-plate sampler holds its sample when the bottom plates open, about 330 ps after samp falls at ss_hot, which is more than the quarter output period that the test allows. The run therefore never stopped early.

## Fix
The limit went back to 150 minutes and the run was capped at 0.9 us (fcdabc8, c5b36c1). The reworked loop bench then replaced the open-ended run with runs of fixed length held at the loop's equilibrium, and the lock test takes the bottom plates' opening as the sampling instant.
