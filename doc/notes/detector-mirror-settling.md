# Detector: output mirrors do not settle within a gate window

## What failed
The detector testbench (benches/detector.py, vctrl held at 0.9 V) measured a gm of about 1.55, 1.3 and 1.35 uA/V at N = 16, 18 and 20 at tt, against 1.6, 1.8 and 2.0 uA/V. The current near the rails saturates at about 1 uA instead of 2 uA x N/16. The charge of one gate window depends on the held difference of the cycle before, so gm is read in the second of two equal cycles. The window flag glitches high for several nanoseconds when the held difference goes to a rail, and it needs most of a reference cycle to rise after the difference returns to 0.2 V.

## Cause
The mirror gate nodes pq and na carry about 1 uA and 10 uA into a few hundred femtofarads of unit gates (the output units and the 80 window units), so they settle over several nanoseconds to tens of nanoseconds. When the gate opens, the source nodes oa and ob step from their parked levels (pq and na) to the rails, and the gate-source capacitance of the output units kicks pq and na. The current is low while they recover, and pq drifts by 0.1 V from cycle to cycle. The window comparison reads the same nodes.

## Fix
Not fixed yet. The testbench reports the figures as measured. A faster pq and na (fewer window units, or a separate replica of the mirror for the window flag) and a parking level that does not step the output unit sources are the candidates.
