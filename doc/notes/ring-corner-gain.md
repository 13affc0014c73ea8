# Ring gain over corners

## What failed
With one V-to-I setting, the band ratio over vctrl 0.4 to 1.4 V spreads widely between corners. The ratio is 1.42 to 1.49 at tt and 1.64 to 1.72 at ff_cold, but 1.24 to 1.29 at ss_hot, under the 1.30 that each band needs. Kvco near 0.9 V rises with the band and with the corner: 157 to 287 MHz/V at ss_hot, 301 to 550 MHz/V at tt and 509 to 894 MHz/V at ff_cold, so most bands exceed 350 MHz/V at tt and every band does at ff_cold.

## Cause
Two effects add up. The V-to-I current is set by the res_high_po source resistor (14% high at ss_hot, 15% low at ff_cold) while the floor current comes from the corner-independent bias units. The ring's frequency also follows its starving current more weakly at ss_hot, where the l=0.2 inverters are slow and share the limit with the starving devices. A ratio of at least 1.30 means Kvco of about 0.27 times the band's centre frequency, so a band centred above 1.3 GHz can't hold both the ratio and the 350 MHz/V limit.

## Fix
Not closed yet. A V-to-I gain that tracks the ring (for example a floor current taken from the same resistor type), wider ring inverters that keep the ring current-limited at ss_hot, and band centres held below 1.3 GHz at ff_cold are the next steps.
