# Filter preset settling time

## What failed

The preset must bring C1 from 0 V to within 5 mV of vmid in 0.3 us. With a preset switch on vctrl alone, C1 took 3.6 us at tt, 4.8 us at ss_hot and 2.6 us at ff_cold.

## Cause

The switch could only reach vctrl, and C1 sits behind the filter's 20 kOhm, so C1 charged with a time constant of R C1 = 0.6 us however strong the follower was. Settling 0.9 V to 5 mV takes ln(180) R C1 = 3.1 us even from an ideal source on vctrl.

## Fix

The filter now brings out the junction of R and C1 as the port nz, and the pump has a second preset switch (w=10 nfet, w=20 pfet, about 200 Ohm) from the follower output to nz. The vctrl switch stays, so C2 is held directly and the resistor carries no current at the end of the preset.

The follower now drives 31 pF while it presets. A 250 uA sink is switched onto its output with vhold, which raises the driver current to 300 uA and its transconductance to a few mS, so the output pole stays well above the 2 pF Miller loop. The boost is switched at its drain, because a switch at the source would kick nbias through the gate capacitance of 25 units. When vhold falls, the follower output jumps by about 0.4 V for a few tens of ns, but the switches are already open, so nothing reaches the filter.

A transmission gate pair selects vmid or vcal (vmid + 0.2 V) for the follower input with calsel. The same follower therefore presets the filter for the gain calibration. See the note Preset follower headroom for the sizing of the follower and its settling figures at each corner.
