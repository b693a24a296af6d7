# Clamp: held level against vfast's trip

## What happened

The clamp holds vctrl at l27 of its copy of the range reference, one ladder unit (about 30 mV) inside vfast's trip at l28. vfast itself trips 1 to 5 mV under l28. With the output mirrors as first sized, the held level sat 4 to 6 mV above l27, so at slow the clamp came within 25 mV of the trip. An earlier clamp on a fixed ladder had the same kind of error in the other direction (0.80 V against a 0.85 V tap), which 7 fingers against 8 on the pull-down output had corrected.

## Cause

The amplifier holds vctrl where its two output mirrors cancel, so any error between them shows up as input offset. The pull-down output works at about 0.3 V more drain voltage than its diode. The PMOS pull-up at L 1 um was at the edge of triode at 1.14 V (vds 0.31 V against a vdsat of 0.34 V at slow), which made its share change with the corner.

## Fix

- The PMOS mirrors are L 0.5 um, which leaves the pull-up output 80 mV beyond its vdsat at slow.
- The pull-down diode (XMcd) is 3.7 um rather than 4 um. This holds vctrl 6.6 to 7.4 mV under l27, so the clamp stays at least 30 mV inside vfast's trip at every corner.

Development deck: clamp held in reset with rbias, cp (idle) and lf, and vmon swept on its own, ideal supply, schematic.

| Corner | l27 | Held level | vfast trip | Inside the trip |
|---|---|---|---|---|
| typical | 0.7965 V | 0.7899 V | 0.8248 V | 34.9 mV |
| slow | 0.8010 V | 0.7935 V | 0.8256 V | 32.1 mV |
| fast | 0.7883 V | 0.7815 V | 0.8165 V | 35.1 mV |
