# Model: charge zero out of reach at ss_hot

The model bench at ss_hot on the cells of main reports no lock in its cold start (−1806 ppm at the end) and no lock in its behavioural step, where the same cells locked at 14.15 us with single-sample gains.

## Cause
The ring drifted 5.8 ps a reference cycle in the first steady run, so its two offsets came out 5 ps apart and gave no usable fit. The second run was then aimed at zero held difference by the probe's ph_s slope and measured 8.96 mV/ps and 1.26 fC/V there, with −1.42 fC at zero held difference. A straight line through those levels puts the charge zero at 1.1 V of held difference, beyond the 0.9 V that the model's hold can reach, so the model's loop never finds a zero. At tt the charge gain grew from 2.7 to 3.5 fC/V between small and large held differences, so the line understates the charge far out, and the transistor loop does lock at ss_hot.

## Fix
Not done in this change. A third steady run aimed at the charge zero that the second run predicts would measure the gains where the loop locks, at about two more CPU minutes. The ring with bleeders removes most of the drift, and the steered detector's offset charge of at most 0.05 fC puts the charge zero next to zero held difference, so with those cells one steady run should do.
