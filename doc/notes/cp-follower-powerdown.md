# vmid follower power-down

The vmid follower was first powered down when en and vhold were both low, by parking its output-stage gate at vdd. The 1 pF Miller capacitor then kicked the follower output (vdump) to 2.05 V, above vdd, and the open preset switch leaked about 21 nA into vctrl, a drift of 0.68 mV/us at tt.

The follower now stays on (20 uA tail and 50 uA output stage from nbias). vdump stays at vmid, and the drift with vhold low is below 0.001 mV/us at every corner.
