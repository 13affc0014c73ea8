# Ring: degenerated pull-up mirrors flatten the tuning curve

## What failed
A version of the rebuilt ring with every starving mirror degenerated, the pull-up side by about 0.15 V across res_high_po_2p85 strips in the sources of Xmpd, Xmpc and Xsp1 to Xsp3, gave the best noise estimate of the rework, -100.3 dBc/Hz at 1 MHz at tt. Its tuning curves were flat at the top of the control range. The tuning testbench gave a least band ratio of 1.266 at tt and 1.135 at ss_hot, Kvco at the lock point of 184 and 162 MHz/V against at least 200, and f(vmid) at 67.6 to 72.1 % of its band against at most 67.5 % (`signoff sim signoff/pll.toml tuning --corner CORNER -j 1`, schematic). Band 2 at tt rose only from 0.938 to 0.961 GHz between vctrl 1.15 and 1.4 V.

## Cause
The drop across the pull-up degeneration comes out of the V-to-I's headroom. The diode node ni sat at about 0.86 V at tt instead of 0.96 V, so the lvt V-to-I transistor, whose source follows vctrl less one gate-source voltage, left saturation above about 0.9 V. This is the failure of the note on the ring's V-to-I headroom, brought back by the degeneration.

## Fix
Only the pull-down side is degenerated (Xrnd and Xrsn1 to Xrsn3), and the pull-up mirrors are plain lvt pfets as before. This gave -96.2 dBc/Hz at tt on the same estimate, and its tuning curves keep their slope up to 1.4 V. A degenerated pull-up side would need a lower source-gate voltage on Xmpd first, for example twice its width.
