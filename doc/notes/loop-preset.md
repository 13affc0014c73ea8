# Loop bench: preset phase missed by 125 ps

## What failed
The loop bench placed its first sample 30 ps before the 50% fall of ph_s, as seen in an open-loop run. The closed run at tt then started 95 ps early of its lock point, not 30 ps late, and a later search that measured the offset on ph_s gave the same offset for two reference delays 9 ps apart.

## Cause
The loop locks where the held main and dummy samples are equal, which is about 100 ps after the sampling instant because of the sampler's aperture. ph_s is also a poor ruler, because the sampler loads it while tracking, so its crossing moves with the sampling instant.

## Fix
The bench measures the ring's phase on clk_out, which the sampler does not load, and finds the lock point by a secant search on the held difference (xdetector.vmain less xdetector.vdum) in short open-loop runs. It then starts the closed run 30 ps late of that point. The same runs give the detector's held gain at the corner, which the behavioural loop uses to set the run length.
