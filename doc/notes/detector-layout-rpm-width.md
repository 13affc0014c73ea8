# Detector layout: rpm too narrow over a straight resistor

## What failed
When the short degeneration resistors (xrd1 to xrd3) were first drawn as single straight bodies, the KLayout deck reported three rpm.1a errors (`signoff run signoff/detector.toml --only drc,lvs`), one for each of them.

## Cause
The rpm, psdm and npc layers were drawn 0.2 um around the poly, which leaves them 0.75 um wide over a single 0.35 um body. rpm must be at least 1.27 um wide. Folded resistors passed, because their rpm spans several bodies.

## Fix
The three layers now extend sideways until they are 1.27 um wide over a single body. DRC then passes in both decks.
