# Detector measurement: steady levels on one side of the charge zero

## What failed
The model bench read the detector's held gain at ss_hot as 5.06 mV/ps (CI on 7740c8c) and 5.35 mV/ps after its aiming run was shortened (sim), while the transistor loop's own fit of the hold's memory over the loop bench's held and stepped cycles reads 6.00 mV/ps there (sim). The bandwidth for N = 20 at ss_hot came out at 1.40 and then 1.48 MHz against 1.5, and loop_held_gain missed by 11 to 16 %.

## Cause
The steady run places its two levels about a target from the aiming run, and the aiming run aims at the probe's zero, which lies 50 to 70 ps late at every corner. At ss_hot the aiming run's charge zero was still 17 ps short, so both steady levels sat before the charge zero, at held differences of -174 and -18 mV. The hold's transfer flattens away from zero, and the gain at the charge zero was extrapolated from the flatter side. At tt and ff_cold the levels also sat on one side, by smaller margins.

## Fix
When the charge zero that a steady run finds lies outside its two levels, the run is repeated once about that charge zero, on the previous run's ring edges. The repeat ran at every corner (sim on 849ff40), and the held gain and charge gain at N = 18 became 5.72 mV/ps and 4.45 fC/V at tt, 5.59 and 4.98 at ss_hot, 5.99 and 4.15 at ff_cold. The bandwidth row is then met at every corner (1.59 MHz for N = 20 at ss_hot), and the phase margin at ff_cold rises to 57.0 deg. The repeat costs one steady run, about 2.5 CPU minutes a corner, in the model and loop benches.
