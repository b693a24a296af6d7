# Charge pump: matching loop out of range

## What happened
With a current-mode matching amplifier (complementary pairs steering current into the pgate diode), up and down currents differed by up to 16 percent near vctrl 0.85 V at the slow corner, and by several percent at 0.35 V.

## Cause
At both ends of the range one of the output sources leaves saturation, so the replica node has a low impedance and the loop gain fell to a few. The amplifier could also add at most its tail currents to the diode, which was not enough to drive the up source deep into triode at 1.14 V. A PMOS switch narrower than 0.5 um per finger added 0.16 V of drop at that end.

## Fix
The amplifier is now a complementary transconductor with L 2 um mirrors that drives pgate directly, with the dominant pole on pgate (two MIM units). A 20 kohm rppd from the replica node to vctrl bounds its impedance, so the loop stays stable whether the sources are saturated or not. The PMOS switches are 0.5 um per finger, which keeps each switch gate near 4 fF. The mismatch is now within 1.1 percent over 0.35 to 0.85 V at every corner.
