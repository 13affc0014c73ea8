# Ring: phase noise set by the shared bias

## What failed
The noise bench on the present ring (schematic, each corner's lock band at 0.9 GHz, first-cut loop figures) gives the free-running ring -74.2 dBc/Hz at 1 MHz at tt, -78.0 at ss_hot and -73.3 at ff_cold, against -94 at tt and -92 at every corner. Its 1/f^3 corner lies at 890, 529 and 1465 kHz, against 300 kHz. The estimated integrated jitter of the closed loop is 47.6, 67.6 and 37.4 ps, against 12 ps.

## Cause
Almost all of it comes from noise that moves the three stages together. At tt the bias block accounts for about 70% of the jitter and the ring's own V-to-I and starving references (Xmv, Xrv, Xmoff, Xmpd, Xmpc, Xmnd) for about 29%. At 1 MHz the bias block's nbias diode (xmn1) gives about half of the ring's phase noise, Xmnd a fifth, the bias block's two pfet mirrors a sixth and Xmoff 5%. The bias block's noise is about one third flicker at 1 MHz, the references' about four fifths. The twelve inverter and mirror devices of the stages give only -97 dBc/Hz at 1 MHz at tt.

## Fix
The ring needs the fix recorded as LR6 in the design review, Review of the first transistor loop. nbias must be filtered at the ring (about 1 MOhm of res_high_po and 10 pF of MIM, a pole near 16 kHz), which takes the bias block's share down by about 36 dB at 1 MHz. The stages alone take about half of the -94 dBc/Hz budget at tt, so the V-to-I and starving references must fall by at least 17 dB at tt and 16 dB at ff_cold (hand calculation from the group figures of these runs), which means far larger reference devices. The noise bench must then be rerun on the new ring at every corner.
