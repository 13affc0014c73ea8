# Ring: phase noise set by the shared bias

## What failed
The noise bench on the present ring (schematic, each corner's lock band at 0.9 GHz) gives the free-running ring about -74 dBc/Hz at 1 MHz at tt and -78 at ss_hot, against -94 at tt and -92 at every corner. The 1/f^3 corner lies at 0.5 to 0.9 MHz. The estimated integrated jitter of the closed loop is 48 ps at tt and 68 ps at ss_hot, against 12 ps.

## Cause
Almost all of it comes from noise that moves the three stages together. At tt the bias block (mostly its nbias diode) accounts for about 70% of the jitter and the ring's own V-to-I and starving references (Xmv, Xrv, Xmoff, Xmpd, Xmpc, Xmnd) for about 29%. Both are dominated by flicker noise, which a ring turns into frequency noise through the mean of its ISF-weighted noise current. The twelve inverter and mirror devices of the stages give only -97 dBc/Hz at 1 MHz at tt.

## Fix
The ring needs the fix of the design review's LR6. nbias must be filtered at the ring (about 1 MOhm of res_high_po and 10 pF of MIM), which removes the bias block's share above a few tens of kHz, and the reference devices must grow in area until their flicker share falls by more than 15 dB. The stages alone already take about half of the -94 dBc/Hz budget at tt, so the reference devices need a wide margin. The noise bench must then be rerun on the new ring at every corner.
