# Loop bench: held start, open-loop period and the model's lock point

## What failed
The ten transistor cycles started with the detector's hold at its DC state and moved 77 to 181 ps away from their start before turning back, so agreement read 738 to 917 % and lock_corners failed (CI on 7740c8c). The first runs of the reworked bench, held at the equilibrium for four cycles and then stepped, still failed at tt: the held samples moved 33 ps a cycle, and after that was corrected the model lagged the transistors, so agreement read 36.4 % (`signoff sim signoff/pll.toml loop --corner tt -j 2`, schematic).

## Cause
Three causes were found, one after the other.
- The DC state of the hold is far from its level in lock, and the hold keeps 0.31 to 0.42 of its previous level, so a run started there spends several cycles delivering charge that the locked loop never sees.
- The ring's period settles with a time constant of about 5 ns from the operating point. The open-loop runs read the period from 10 to 25 ns, while it was still settling, so the equilibrium vctrl left the transistor ring 1600 ppm slow in the held cycles.
- The model took its ring law about the transistor deck's vctrl, 23 mV below the model's own lock point. The deck presets vctrl from the law's linear term only, so the model started 145 ppm off frequency and drifted against its own correction.

## Fix
The loop is held at its equilibrium with ss_en low for four cycles, so the hold, the mirrors and the ring's references settle as in lock, and then closed on a 32 ps step of the reference. The open-loop runs last 40 ns and read from 25 ns, which leaves the held samples drifting 0.1 to 2.2 ps a cycle. The model takes its law about its own lock point. Agreement is then 13.3 / 10.0 / 6.7 % at tt / ss_hot / ff_cold (sim; tt replayed from its run's data with the corrected model start).

The settling run's lock test also compared the ph_s fall with the samp fall, but the bottom plates open 330 ps after samp falls at ss_hot, more than the quarter output period the test allows, so the ss_hot settling run never counted as locked. The test now takes the bottom plates' opening as the sampling instant, and the ss_hot settling run locks.
