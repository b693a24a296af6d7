# Flag thresholds from the range reference

## Design

The ends of the lock range are set as cell currents, not as fixed fractions of vdd. rbias and vmon each
hold an identical range reference: an NMOS diode at high current density (0.5u/2u, fed through a 20 um
rppd) with a 32-unit rppd ladder across it. The diode's vgs moves little between corners, because at
this density the threshold's fall with temperature and the mobility's fall cancel. rbias converts vctrl
to the tail current as vctrl over rc plus tap l11 over rf, so at any tap the tail current is the tap's
share of vgs over an rppd, and the range ends follow the cell current.

| Tap | Use | Block |
|---|---|---|
| l28 | vfast trip | vmon |
| l27 | clamp level | clamp, cell bench |
| l11 | slow end, floor current | rbias, cell bench |
| l10 | vslow trip | vmon |
| l9 | slow-end limiter | clamp |

One unit is about 30 mV at the slow corner, so each trip sits one unit beyond its end of the range.
The comparators have 4u/0.5u NMOS and 8u/0.5u PMOS inputs, for a three-sigma offset near 12 mV,
inside the 30 mV guard with the ripple. The clamp level and the limiter are meant to come from an
identical copy in the clamp.

## Figures

Trips from a DC sweep of vmon in the line bench (`python3 -m hilat.line`, schematic):

| Corner | vfast trip | vslow trip | Clamp level | Slow end | Range |
|---|---|---|---|---|---|
| slow | 0.825 V | 0.297 V | 0.795 V | 0.327 V | 0.468 V |
| typical | 0.825 V | 0.295 V | 0.795 V | 0.325 V | 0.470 V |
| fast | 0.817 V | 0.291 V | 0.787 V | 0.321 V | 0.466 V |

The whole range stays inside 0.25 V to vdd minus 0.30 V at every corner, and is 0.468 V wide at slow.
