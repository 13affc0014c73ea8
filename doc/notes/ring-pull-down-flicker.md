# Ring: pull-down reference flicker after the nbias filter

## What failed
The first rebuild of the low-noise ring filtered the floor's gate, used 3:1 starving mirrors on a reference of about 160 uA and left every mirror undegenerated. Its impulse-sensitivity estimate at tt was -85.8 dBc/Hz at 1 MHz (band 5, vctrl 0.754 V, 0.895 GHz), against -94. The bias block had fallen to 1 % of the jitter, so the filter did its work, but the ring's references gave 72 % and its stages 24 %.

## Cause
Per device, the pull-down reference diode Xmnd (nfet w=3 l=1, eight units) gave 60 % of the noise power at 1 MHz, mostly flicker (-89.3 dBc/Hz flicker against -93.9 white). The three pull-down mirrors Xsn1 to Xsn3 gave 5 % each, and the pfet references Xmpd and Xmpc about 6 % each. The nfet's flicker coefficient is far above the pfet's in this kit, and the diode's noise reaches every stage at once through nn.

## Fix
Every starving mirror is degenerated with a res_high_po_2p85 strip in its source. Xmnd carries about 0.2 V across Xrnd and the pull-down mirrors a third of its resistance, while Xmpd and Xmpc carry about 0.15 V across Xrpd and Xrpc and the pull-up mirrors a third of theirs. With degeneration alone on the pull-down side the estimate was -96.2 dBc/Hz, and with both sides -100.3 dBc/Hz at tt (band 3, 0.910 GHz). Degeneration moved the ring about 19 % faster, so the lock band at tt moved down by one or two bands.

The figures come from `noise_runs.jitter_budget` called at tt with the first-cut loop figures, on the cells as they stood before each change, with the per-device listing read from the same frozen-phase runs.
