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

## Cause, traced after the CI run
The divider and reference edges of the failing deck around the FLL's start were replayed in Icarus into pll_divider_domain with the heartbeat logic of pll_logic. Where a divider edge lands on the same instant as a falling reference edge, the synchroniser may take the heartbeat's old or new value. With the old value the watchdog stayed quiet. With the new value, which the co-simulation gives, two such edges 40 ns apart (at 8500.25 and 8540.25 ns) made two divider cycles in a row without a heartbeat change, and the watchdog flagged the reference lost at 8581.75 ns, the same instant as in the cold-start run. A real synchroniser resolves such an edge either way, so the false flag is a fault of the logic, not of the model. It needs a divider running within a few percent of the reference, which is the case at the start of the FLL.

## Fix
The watchdog now needs three quiet divider cycles in a row while the loop is active (branch watchdog-quiet, rtl/pll_divider_domain.sv). With that change the replayed edges no longer trip it, a divider period of 35 ns or more still trips it, and the failing cold-start deck, rebuilt with the changed logic, locks from 12.81 us (sampling loop from 11.09 us). The logic bench passes its 37 cases and the reset test, but the stopped-reference case now clears the pump 123 ns after the stop, where it was 96 ns, and vctrl moves 119.7 mV before the watchdog acts, where it moved 93 mV (logic bench, sim on the branch; dr7_vctrl_droop was already open). The change and the ring with bleeders (branch ring-bleeders) are not on the main line yet, because neither has been through a whole CI run. The testbenches used for the replay were not committed.
