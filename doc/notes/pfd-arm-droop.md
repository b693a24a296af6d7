# Detector arm node pulled down by its own stack

## What happened

With the eval stack widened for a faster set, eval stopped falling at 0.22 to 0.39 V after a reference
edge, the state rose over about 80 ps and the reset loop took 140 ps at typical (a development deck of
the detector and pump, schematic). The arm node, which floats high while ref is high, dropped from 1.2
to 0.6 V as eval fell.

## Cause

The arm device sat at the top of the stack, next to eval. Its gate is the whole capacitance of the
floating arm node, so the falling eval pulled arm down through the device's own gate capacitance. The
keeper on eval, which is gated by arm, then turned on and fought the stack.

## Fix

The stack is now ref at the top, resetb in the middle and arm at the foot, where the node below the
device barely moves during the discharge. arm stays above 1.1 V at typical and slow, eval falls to the
rail, and the keeper stays off (same deck). The resetb device in the stack keeps the reset pull-up
from fighting the stack in the one stage before reset clears arm.
