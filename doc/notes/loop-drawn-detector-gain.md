# Loop: bandwidth and lock time with the drawn detector's held gain

## What failed
The bandwidth, phase-margin and lock-time figures of the model bench come from the detector's schematic, whose held gain is 5.25 / 4.85 mV/ps at tt / ss_hot. The drawn detector holds 1.98 / 2.65 mV/ps with a memory of 0.40 (detector bench on the extracted netlist, datasheet, Detector layout). The project's linear loop, loop_figures in quietsample/loop_model.py, given the datasheet's N = 18 figures (Kvco 321 / 192 MHz/V, gm 2.43 / 2.86 uA/V at codes 8 / 12, k = 2, R = 20 kOhm, C1 = 30 pF, C2 = 0.83 pF), gives 2.66 MHz and 60.2 deg at tt with the schematic's held gain, and 0.97 MHz and 58.3 deg at tt and 0.92 MHz and 57.7 deg at ss_hot with the drawn held gain, under the 1.5 MHz floor (a hand calculation with that function on 12e41f7, build/venv). A cold start of the shipped RTL around a loop model with the drawn held gain and memory took 16.5 / 16.1 / 12.3 us at tt and 13.3 / 17.1 / 15.6 us at ss_hot for N = 18 / 16 / 20, lock time as doc/cold_start.md defines it, against 15 us; with the schematic's gain it took 12.3 us at tt, N = 18. The cold starts used a deck outside the project's benches, which is not committed, and were not repeated for this note.

## Cause
The switch timing chain, slowed by the drawn wiring, opens the top switches before the bottom plates, so the drawn detector samples on its top plates at a lower gain (note detector-layout-switch-timing). The model and loop benches simulate the detector's schematic, so they cannot show this.

## Fix
Not fixed. The repair is the switch timing chain's, under the charge_offset entry of signoff/pending; the drawn_detector_loop entry holds the two rows until then.
