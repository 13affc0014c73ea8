# Noise bench: per-device noise vectors

## What failed
The first frozen-phase run of the noise bench wrote ASCII raw files with only frequency, inoise_spectrum and onoise_spectrum, and the budget stopped with "no device noise vectors".

## Cause
ngspice 45 keeps each device's noise contribution only when the noise command is given its last argument, the points per summary. Without it, only the totals are written.

## Fix
The sweep is `dec 5 1k 1g 1`. The parser reads each device's total and its `1overf` part, and takes the rest as white noise. The bench fails if no device vector is found, so a silent loss of the contributions can't pass as a low noise figure.

At ff_cold the kit returns nan for the channel thermal part (`.id`) of the ph_s pull-down switch xssn at some frozen phases, while its total stays finite. The budget uses only each device's total and its flicker part. A device whose total is not finite is left out, with a printed line, when it reaches the ring nodes only through a buffer, and stops the bench when it belongs to the stages, the references or the bias block.
