# Charge pump: wide single fingers

## What happened
The first pump had its up and down currents apart by about 20 percent, although the replica loop held the replica node within a few millivolts of vctrl.

## Cause
The output devices were single fingers of 8 to 20 um and the replica devices were narrower. The kit's PSP model does not scale a single finger linearly with width. At the same bias a 20 um PMOS finger gave 73 uA where two 10 um fingers gave 98 uA, so the replica was no longer an exact fraction of the output branch.

## Fix
Every output device is now a whole number of fingers, each as wide as its replica device (`ng` on the kit transistor), and no finger is wider than 10 um. Mirrors elsewhere in the pump and the clamp follow the same rule.
