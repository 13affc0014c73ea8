# Relock after a reference event

## What failed
Every watchdog event restarted the whole sequence from the preset, band search and gain calibration included. After a 2 us gap while locked at tt, lock came back 12.41 us after the reference did, almost the length of a cold start, although the band and the gain code were still valid and vctrl had held to within 0.01 mV on the filter.

## Fix
The sequencer now treats an event after the calibration differently from one before it. From the FLL, the sampling loop, the locked state, or a preset that leads to the FLL, the event goes through the preset straight to the FLL with the band and the gain code kept. The band step is allowed again, so the FLL may step the band once as it may after the calibration. In the preset after reset, the band search or the gain calibration, the event still restarts the whole sequence, because the window that the reference left is void. The preset still sets vctrl and C1 to vmid. An FLL from vmid within the known band is short enough, so the held vctrl is not reused.

The watchdog's flag falls 15 to 18 reference cycles after the return, about when the 15-cycle preset ends, so it may hold the pump off for part of a cycle after the FLL starts. That costs nothing measurable.

## Results
Every figure below is from the logic bench (sim, `signoff sim signoff/pll.toml logic -j 1`) on the equation model of the loop testbench with each corner's first-cut tuning figures. Each case checks lock within 5 us of the return, no band search or calibration after it, and the same band and gain code as before the gap.

| Case | tt | ss_hot | ff_cold |
|---|---|---|---|
| missing_reference, 2 us gap while locked, N = 16 | 3.63 us | 2.89 us | 3.61 us |
| missing_reference, N = 18 | 3.23 us | 3.01 us | 4.79 us |
| missing_reference, N = 20 | 2.45 us | 3.99 us | 4.87 us |
| late_reference, next edge 5 us late while locked, N = 18 | 3.23 us | | |
| reference_stop_fll, 2 us gap in the FLL, N = 18 | 2.45 us | | |

The handover to the sampling loop comes 1.16 to 2.76 us after the return, and lock follows 1.2 to 2.6 us later. ff_cold at N = 18 and 20 leaves about 0.15 us of margin. With the previous sequencer under the same testbench, missing_reference and late_reference locked 12.41 us after the return and reference_stop_fll 12.39 us after it, each after a band search and a calibration.

The earlier case late_reference held the reference off from power-up. The reference-domain reset then never released before the first reference edge, so that case could not show lock before the reference, and it has no band or gain code to keep. It stays as reference_late_at_power_up, judged against the cold-start limit of 15 us (lock 12.39 us after the first reference edge). late_reference now stops the reference while locked and brings its next edge 5 us late.
