# Window retiming at ss_hot

## What failed

After the duty fix, the window never reached the counter at ss_hot and 1.52 GHz. The first retiming flip-flop's master node rose to only 1.05 V while the window was at 1.71 V.

## Cause

The master latch is open while pick is high, which at ss_hot lasts about 240 ps. Its input gate was minimum size, so mostly the nfet conducted and the node stopped near a threshold below the supply. The window came straight from the logic's kit flip-flop, whose output sagged to 1.28 V each time the latch drew charge, and the latch's inverter (P/N 3) had its trip point above 1 V.

## Fix

The window passes through two local inverters (the second w=2.52 and 0.84) before the first flip-flop. The master's input pfet is w=1.68 and its inverter is w=0.84 and 0.84, with the trip point near mid-supply.
