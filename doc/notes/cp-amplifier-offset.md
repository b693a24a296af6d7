# Charge pump: matching amplifier offset

## What happened
After the matching amplifier was moved to pgate, the replica node sat 5 mV above vctrl at every point of the sweep, which put 2 to 5 percent of mismatch on the output through the 20 kohm load.

## Cause
The NMOS mirrors in the amplifier were wide, so their diodes sat near 0.33 V while their outputs sat at pgate (about 0.65 V). The drain voltage difference made each NMOS mirror about 12 percent strong, and the pairs had to unbalance to cancel it.

## Fix
The NMOS mirror devices are 1 um wide at L 2 um, so their diodes sit close to the pgate voltage. The residual offset is 1 to 2.5 mV.
