# Pump current and matching after the bias change

## What happened

With the replica-biased cell (a tail of 80 um in 10 um fingers on vbn), the pump's eight 1 um sink
fingers delivered about 40 uA instead of 200 uA (typical, vctrl 0.6 V, a 1 ns up pulse into the loop
capacitor, development deck, schematic).

## Cause

vbn now sits at the cell's own current density, and a narrow finger carries less than its share of
width. In a DC sweep of rbias with a unit finger and a whole cell tail on vbn (typical, development
deck, schematic) a 1 um finger carried 5.1 uA, a 2.5 um finger 13.9 uA and the cell tail 599 uA at
vctrl 0.6 V.

## Fix

The sink is fourteen fingers of 2.5 um at L 0.8 um, and the source and both switch pairs have the same
fourteen fingers, so the pump current is set by that one count. The replica branch has two fingers of
each device. With a single 2.5 um finger, 1 mV of matching-amplifier offset cost 0.4 percent of
mismatch through the 20 kohm bound, and the mismatch reached 1.22 percent at vctrl 0.25 V at the fast
corner. Two fingers and 40 kohm bring that point to 0.42 percent.

`python3 -m hilat.spice benches/cp_sweep.sp --corner CORNER --dir runs/pump/cp_sweep_CORNER`
(schematic, DC, switches held):

| Corner | Up at 0.6 V | Down at 0.6 V | Mismatch, 0.25 V to vdd - 0.30 V | Within 1 percent | Pump power at 0.6 V |
|---|---|---|---|---|---|
| typical | 209.3 uA | 209.1 uA | -0.01 to 0.36 % | 0.20 to 0.985 V | 0.49 mW |
| slow | 189.3 uA | 189.3 uA | -0.40 to 0.30 % | 0.20 to 0.87 V | 0.42 mW |
| fast | 238.1 uA | 237.7 uA | 0.10 to 0.43 % | 0.20 to 1.00 V | 0.60 mW |

The sweep starts at 0.20 V and ends at 1.00 V, so a limit given as one of those values lies beyond it.
