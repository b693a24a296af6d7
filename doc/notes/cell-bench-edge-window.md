# Cell bench edges at the edge of the window

## What happened

The first run of the cell bench with the new measurements stopped at typical and 400 MHz, in band 0 at
the clamp level: the next cell's rising edge was not found in the last period of the run, and the
measurement quit.

## Cause

The edges were searched from the start of the last whole period. At that point the next cell's output
crossed a tenth of its swing within a time step of the window's start, so one rising crossing fell
just before the window and the next just after the end of the run.

## Fix

Levels and times within 5 percent of a rail still come from the last whole period, but every edge is
searched from half a period before it, so one edge of each kind always lies in the searched span. The
known-answer deck (tests/cases/cell_measure_pwl.sp) gives the same answers as before the change.
