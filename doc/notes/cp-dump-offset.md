# Dump node offset

## What happened

The one-stage follower held dump between +6.3 and -14.0 mV of vctrl from 0.35 to 0.85 V at the slow
corner (bias-sweep record of the first pump, schematic), and the offset grew further at the ends of
the lock range. With an earlier sizing of the pump driven from ideal edges, 5 mV of deliberate dump
offset moved the net charge of each comparison by about 0.09 fC at vctrl 0.25, 0.6 and 0.9 V (typical,
development deck, schematic), which is 0.4 ps at 200 uA. While both switches of a pair conduct during
a transition, dump and vctrl are briefly joined through them.

## Cause

The follower's output mirrors worked with their drains at dump, which follows vctrl from 0.25 to 0.9
V, while their diodes sat at a fixed gate voltage. The drain-voltage difference set a current error
that changed sign across the range.

## Fix

The follower now has two stages. The complementary pairs sum into fx, which sits near the level of
their PMOS diodes at every vctrl, and a common-source PMOS with an NMOS current sink drives dump, with
Miller compensation from dump to fx. The PMOS loads are 8 um at L 1 um so that the NMOS pair stays
saturated at the top of the range at 1.14 V. The two NMOS pull-downs at fx are 4 percent narrower than
their diodes, which cancels the extra current that they draw with fx above the diodes' gate voltage.
Before that trim the offset was a steady +2 to +3 mV at every corner.

`python3 -m hilat.spice benches/cp_sweep.sp --corner CORNER` (schematic), dump minus vctrl from 0.25 V
to vdd - 0.30 V:

| Corner | Lowest | Highest |
|---|---|---|
| typical | -0.28 mV | +0.74 mV |
| slow | -1.54 mV | +0.32 mV |
| fast | +0.59 mV | +1.71 mV |
