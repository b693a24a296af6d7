# lf fault not caught at the present loop gain

## What happened

tests/faults/lf_units.patch draws every loop capacitor unit 9 um square instead of 18 um. The model bench must then print a bw_ratio above 0.1 at one corner at least, so that the loop_bandwidth row fails. We applied the patch to copies of the repository in /tmp and ran `python3 -m hilat.model` on each (model, schematic blocks).

| Copy | Corner | C on vctrl | gain_max | bw_ratio | Caught |
|---|---|---|---|---|---|
| working tree with the new rbias, dcell and vmon | typical | 0.783 pF | 0.111 | 0.019 | no |
| committed circuits (last commit) | fast | 0.632 pF | 1.034 | 0.500 | yes |

Without the patch the working tree gives C = 2.247 pF and a loop gain of 0.024 to 0.040 at typical over every lockable band from 400 to 600 MHz.

## Cause

The pump copies the cell tail through vbn. With the new rbias it gives 47.5 uA at the 500 MHz lock point at typical, where it gave about 225 uA before, so g sits far below the plan's 0.1 to 0.3. The pump and rbias also put 0.29 pF of their own on vctrl (fit_pump.sp on a copy with lf's units removed, typical). A fault in lf can then raise g at most to about 0.3, and bandwidth_ratio(0.3) is 0.06.

## Status

Not fixed in the model or the patch. The fault is caught once the pump is scaled for the planned loop gain (g = 0.16 at typical and 500 MHz, 0.1 to 0.3 everywhere), as the run on the committed circuits shows. The patch must be checked again at that point.
