# Charge pump: follower tails in triode at the slow corner

## What happened
The DC sweep at the slow corner showed both input-pair tails of the dump follower below vdsat from vctrl 0.4 to 0.8 V, the same gap that a single-type input pair has.

## Cause
The tails were biased straight from vbn at a small width, so they ran in strong inversion with about 0.3 V of vdsat. The NMOS pair also needed a large gate overdrive at its 14 uA.

## Fix
The tails now take their bias from low-density diodes (nbias and pbias) and the input pairs are four times wider. At the slow corner the NMOS tail is saturated from vctrl 0.39 V and the PMOS tail up to 0.54 V, so one pair always has a saturated tail. The matching amplifier uses the same bias and pair sizes.
