# Flag thresholds from the range reference

## Design

The ends of the lock range are set as cell currents, not as fixed fractions of vdd. rbias, vmon and
the clamp each hold an identical range reference: two stacked 5u/2u NMOS diodes fed through a 20 um
rppd, with a 32-unit rppd ladder across them. The diodes run near the bias where the threshold's fall
with temperature and the mobility's fall cancel, so the stack moves by about 3 percent from -40 to
125 C. rbias converts vctrl to the tail current as vctrl over rc plus tap l11 over rf, so at any tap
the tail current is the tap's share of the stack over an rppd, and the range ends follow the cell
current. The note on the line range at the ends of the temperature range tells why a single diode at
high current density was replaced.

| Tap | Use | Block |
|---|---|---|
| l28 | vfast trip | vmon |
| l27 | clamp level | clamp, cell bench |
| l11 | slow end, floor current | rbias, cell bench |
| l10 | vslow trip | vmon |
| l9 | slow-end limiter | clamp |

One unit is about 29 mV at the slow corner, so each trip sits one unit beyond its end of the range.
The comparators have 4u/0.5u NMOS and 8u/0.5u PMOS inputs, for a three-sigma offset near 12 mV,
inside the 30 mV guard with the ripple. The clamp level and the limiter are meant to come from an
identical copy in the clamp.

## Figures

Trips from a DC sweep of vmon and rbias in the line bench (`python3 -m hilat.line`, schematic), with
the stacked reference:

| Corner | vfast trip | vslow trip | Clamp level | Slow end | Range |
|---|---|---|---|---|---|
| slow | 0.799 V | 0.287 V | 0.769 V | 0.317 V | 0.452 V |
| typical | 0.815 V | 0.291 V | 0.785 V | 0.321 V | 0.464 V |
| fast | 0.811 V | 0.289 V | 0.781 V | 0.319 V | 0.462 V |

Over -40 to 125 C and 1.14 to 1.26 V at each corner's process the vfast trip stays between 0.761 and
0.873 V and the vslow trip between 0.273 and 0.311 V (the line bench's temperature ends), so both trips
stay inside 0.27 V to vdd minus 0.31 V. The range is 0.452 V wide at the slow corner.
