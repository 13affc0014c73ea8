# Detector configuration: two items a row

## What failed
The first clean-clone CI run with signoff/detector.toml (on bd1d3ff) ended in SIGNOFF FAIL for that configuration, although every detector row had a pending line.

## Cause
signoff reports each row of an analog configuration twice. The item ROW holds the row on the extracted layout and is measured only once every cell of the bench is drawn, and the detector bench also simulates the bias cell, the ring, pulsegen, the divider and mon_count_sel, which are schematics. The item ROW/schematic runs the bench as it stands, with the extracted detector and the drivers' schematics, and carries the figures. The pending lines named only ROW.

## Fix
Each pending line of the detector now ends its key in * (for example detector:spec:charge_offset*), so it covers both items, and its reason says which item carries the figures. The next CI run on 344c554 ended in SIGNOFF OPEN.
