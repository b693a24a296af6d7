# Limiter: onset above its tap

## What happened

With the range reference in the clamp, the slow-end limiter compares vctrl with l9, one ladder unit (about 30 mV) below vslow's trip at l10. In a DC sweep of the clamp alone (development deck, schematic) the limiter began to source current (1 uA) well above l9, by 10.6 mV at typical, 7.6 mV at slow and 23.5 mV at fast. At fast that left 5 mV between the onset and vslow's trip.

## Cause

The limiter turns on when the vctrl side of its input pair carries more than the fixed half-tail current from XMlr. The 8 um pair ran at a gm/I of about 4 per volt, so each percent of systematic current error between XMlr, the tail and the NMOS mirror moved the onset by about 2.6 mV. Those errors come from unequal drain voltages and change sign and size over the corners.

## Fix

- The pair is 16 um (two fingers of 8 um), which raises its gm/I and shrinks the spread between corners to about 6 mV. It was later widened to 32 um, with a sixteen-to-one output, to hold vctrl higher under the full pump current (see the note on the limiter droop), which widened the spread to 11 mV.
- XMlr is 9.5 um against the 16 um tail, so the limiter waits until the vctrl side carries about 59 percent of the tail. The onset now lies below l9 at every corner.
- A matched diode on the l9 side of the pair and L of 1 um in the NMOS mirror were tried first. They moved the onset further up (17.5 mV above l9 at typical) and were taken out.

| Corner | l9 | Onset (1 uA) before | Onset after | vslow trip |
|---|---|---|---|---|
| typical | 0.2655 V | 0.2761 V | 0.2527 V | 0.2947 V |
| slow | 0.2670 V | 0.2746 V | 0.2651 V | 0.2963 V |
| fast | 0.2628 V | 0.2863 V | 0.2532 V | 0.2913 V |

The onset now sits 31 to 42 mV beyond vslow's trip. With the kit's 3.9 mV um, the three-sigma input-pair offset is about 3 mV for the limiter (32 by 0.5 um) and 6 mV for vmon's slow comparator (8 by 0.5 um), so the two blocks' errors leave room for their mirrors as well.
