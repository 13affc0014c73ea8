# Ring: lowest band above 0.8 GHz at ff, 1.89 V, 125 C

## What failed
At ff, 1.89 V, 125 C with nominal resistors and capacitors the ring schematic runs band 0 at 0.825 GHz with vctrl at 0.5 V, 0.815 GHz at 0.444 V (5 mV above the vwin low trip, 0.439 V there) and 0.809 GHz at 0.4 V, against the range row's 0.8 GHz at most. The ring was driven from the bias cell with vctrl from a source, the divider and mon_count_sel on ph_d, and outbuf with the transmitter load on ph_o, in 12 ns transients, which read 0.7 to 0.8 % high at tt: too little to close the gap. The shipped RTL around a loop model with these tuning points, at N = 16, let the FLL take vctrl below the vlow trip in band 0 and stopped in state 7 with cal_fail; N = 18 locked in band 0. These runs used decks outside the project's benches, which are not committed, and were not repeated for this note.

## Cause
The ring's floor of ten unit currents from the beta multiplier rises when hot (11.80 uA a unit at ff, 1.89 V, 125 C, note bias-crossings), and the lvt V-to-I adds to it, so the bottom of band 0 moves from 0.611 GHz at ff_cold to above 0.8 GHz. The tuning bench runs at tt, ss_hot and ff_cold only, so it cannot see this crossing.

## Fix
Not fixed. The range row fails at this crossing, and the repair stays with the corner_crossings entry of signoff/pending.
