# Filter bench: deck without the corner's supply

## What failed
The first clean-clone CI run with the loop filter's AC bench (on bd1d3ff) ended in SIGNOFF FAIL: signoff refused row filter_phase_lead because the deck never used {vdd}, which every corner sets, and the C1 fault aimed at that row could then catch nothing.

## Cause
The filter is passive, and the deck tied vctrl to ground through its 1 TOhm leak, so no node took the corner's supply.

## Fix
The leak now holds vctrl at vdd/2, where the loop works, from a source at {vdd}/2. The phase lead read 71.4 / 71.0 / 70.5 deg at tt / ss_hot / ff_cold before and after, and 47 deg with the C1 fault (CI on 344c554).
