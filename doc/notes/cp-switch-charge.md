# Pump charge at zero offset with the detector's own edges

## What happened

The first-cut detector and pump left -2.4 fC on the loop capacitor at every comparison with no input
offset, about -13.6 ps of static phase error at the 179 uA of that run (typical, vctrl 0.6 V,
development deck, schematic), close to the loop's 13.8 ps. Only -3 ps of it was the difference of the
up and down on-times. Driven from ideal complementary ramps, the pump left under 0.1 fC, but driven by
detector output stages whose on-times matched within 0.7 ps, the charge ranged from -3.5 fC to +6 fC
as the stages were resized (typical, vctrl 0.6 V, development decks, schematic).

## Cause

The pump steers each current at the crossing of its complementary pair, and the charge held on the
source and sink nodes follows their voltage. Two things in the detector's edges move that charge.

- A delay between the two signals of a pair that has the same sign on both edges makes one transition
  break-before-make and the other make-before-break. The node then stores a different charge at
  turn-on than at turn-off. With ideal ramps and an earlier sizing of the pump, 2 ps of such skew on
  both pairs moved 0.28 fC, about 1.4 ps at 190 uA. An asymmetry that is the same on both edges (the
  pair crossing above or below mid-supply on both) costs about a third as much.
- A gate that has not reached its rail when the pulse ends leaves its switch weaker than the other one
  of the pair, so the node sits at a different level in the two steering states and the difference
  flows out through dump.

## Fix

- Both output pairs come from identical stages: an inverter branch and a pass-gate branch into a pair
  of drivers closed by a cross-coupled pair. The inverter's PMOS (1.21 um) is sized so that each pair
  crosses at the same level on both edges.
- The reset starts from up and dn (Detector reset overlap), so both gates settle before either switch
  turns off.
- The switches are fourteen fingers of 0.75 um on each side, with the same gate area for the NMOS and
  PMOS pairs, so the detector's four outputs carry equal loads.

`python3 -m hilat.spice benches/spe.sp --corner CORNER --dir runs/pump/spe_CORNER` (schematic, middle
of the lock range, pump current from the cycle with 400 ps of offset):

| Corner | Detector net pulse | Pump net charge over current | Monitor path skew | Sum, magnitude |
|---|---|---|---|---|
| typical | -0.126 ps | -0.171 ps | 0.000 ps | 0.297 ps |
| slow | -0.183 ps | +0.294 ps | 0.000 ps | 0.111 ps |
| fast | -0.150 ps | +0.146 ps | 0.000 ps | 0.004 ps |

The ends of the lock range are in Pump net charge across the lock range.
