# Cold start: the reference watchdog trips at the start of the FLL

## What failed
With the ring that has bleeders across its band capacitors (note on the ring's band-plate drift), the model bench's cold start at tt did not lock within its 20 us run. The band search and the gain calibration ran as before (band 4, gain code 5), but 90 ns after the FLL enabled the pump, cp_en fell while vhold was still low, and 50 ns later the sequencer preset the loop and started over. The second pass ended with the sampling loop still settling, so lock_time read inf. The fitted model differed from the one that locked in 12.81 us (CI on 8fa5952) only in the band frequencies at vmid (band 4 at 0.90914 GHz where it was 0.90962 GHz) and a 0.2 % smaller held gain.

## Cause
cp_en falling with vhold low is the divider-clocked watchdog clearing the pump, and the preset after it is the sequencer's answer to the lost reference. The reference was present. Three runs of the same cold-start deck (on this machine, each to 12 or 14 us) show how narrow the case is:

| Change to the failing deck | FLL | Sampling loop from | Lock from |
|---|---|---|---|
| none | stopped after 90 ns | never | never |
| band 4 at 0.90962 GHz, as in the run that locked | ran | 11.05 us | 12.77 us |
| held gain as in the run that locked | stopped after 90 ns | never | never |
| ring edges bridged 3 ps after the reference's instead of together | stopped after 90 ns | never | never |

Around the trip the divider's period went 18.0, 18.0, 19.5, 20.5, 20.5, 21.0 and 19.0 ns while the FLL pulled the ring down from vcal, and two divider edges fell on the same time point as a falling reference edge, which launches the fast heartbeat. The watchdog alone (pll_divider_domain with its synchroniser, in Icarus) never tripped for divider periods from 18.0 to 29.0 ns at five phases each, nor at 81 phases of an 18.0 ns divider whose edges coincide with the heartbeat's, and tripped as intended from about 31 ns (run on this machine, testbench not committed). The trip therefore needs something that the co-simulated model gives and the plain RTL run does not. It was not traced further.

## Fix
Open. The ring with the bleeders is kept off the main line (branch ring-bleeders) until the cold start passes with it, because the lock_time row would otherwise fail at tt. The fragility is listed in signoff/pending. The next step is to log the watchdog's inputs and state inside the co-simulated logic in the failing deck.
