# Model: sampler tracking lag

The first behavioural run was preset 30 ps from the reference edge, but the loop settled with the ring's falling edge 9.5 ps ahead of that edge, so the run started only 20 ps from lock. The cause is the track phase of the sampler. The hold capacitor follows the ring output through ron, so the held value lags the output by ron·chold (10 ps with 100 Ω and 100 fF), and the loop nulls the held value rather than the output.

The deck now adds ron·chold to the preset phase, so the first sample sees 30 ps from the lock point (30.5 ps measured). Settling times are taken against the mean phase error of the last 20 reference cycles rather than against the reference edge.
