# Model loop released with nothing in flight

## What happened

The first step response from the model, taken from a loop preset at its lock point with start low from the outset, ran vctrl to the top of the pump's range and stayed there with e near -T/8.

## Cause

The model's detector was live before any line edge was in flight. The first ref0 edge therefore opened an up pulse that only the tap7 edge of the same ref0 edge could close, almost a whole period later, which is the wrong pairing. After that every ref0 edge met the tap7 edge that it had launched itself, and the loop ran to the fast end. The transistor loop is never released this way, because the clamp lets go just after a ref0 edge while the previous edge is still in the line.

## Fix

A model loop released from the outset starts its detector just after its second ref0 edge and ignores tap7 edges before that, which gives the same pairing as the clamp's release for any line delay below 2T. Loops that start clamped are unchanged. The wrong pairing itself is kept, since it is what makes a release with the clamped delay above T lock on a harmonic.
