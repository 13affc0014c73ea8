# Model: DC sweeps of the preset follower

The first deck for the helper blocks swept the preset follower's outputs and the vwin input with .dc. With the signoff start-up file (ngbehavior=hsa) every sweep point below about 0.6 V and every point after such a sweep needed dynamic gmin stepping, and the deck ran for over four CPU minutes. The same deck without the start-up file took six seconds, so the cost only showed under signoff.

## Fix
The deck now ramps the forced outputs and the vwin input slowly in a transient (1 V/us, 2 ns steps). The capacitive current of the ramp is under a microampere against follower currents of hundreds of microamperes, and a comparator delay of 1 ns moves a trip point by 1 mV. The deck takes about 7 CPU seconds.
