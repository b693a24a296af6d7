# pcmp: lean toward slow

## What happened

The band search keeps a band only if its clamped delay lies below T by the worst drift after lock, and pcmp's threshold is the only comparison it has. The first comparator's threshold sat 15.7 to 32.3 ps below T (fast to slow), which was the residue of its setup compensation and not a designed margin.

## Cause

The decision was a kit flop, with the line edge on D and the next ref0 edge, delayed by two inverters, on its clock. The lean was the flop's setup time minus that delay. Both follow the gate delay, so the residue doubled from fast to slow and could not be set on its own.

## Fix

- The decision flop is replaced by a cross-coupled NAND arbiter. It has no setup time, and with matched paths its threshold would sit at T.
- The lean is one resistor, XRlean (rppd, 0.5 by 6 um), between two inverters on the line side, into a 3.6 by 3.6 um MIM capacitor. The ref side has the same inverters and capacitor without the resistor.
- The length of XRlean sets the lean, at about 10 ps per um (31.2 ps at 4 um, 50.5 ps at 6 um, typical). An RC lean spreads less over the corners than gate delays do, because the inverters' share partly cancels between the two paths.
- While arm is low all five flops are held in reset, both arbiter inputs are low, and slow reads 1.

## Threshold

The threshold is the line delay (mon0 to mon8 at the inputs of three identical monitor buffers) at which slow turns from 0 to 1. It was found by bisection to 0.6 ps in a development deck that drives the buffers with 80 ps edges and loads mon0, mon4 and mon8 as in the top (detector held in reset, clock buffer and its dummy, sampler pins), 5 ps time step, schematic.

| Corner | 400 MHz | 500 MHz | 600 MHz | 500 MHz, duty 40 % | 500 MHz, duty 60 % |
|---|---|---|---|---|---|
| typical | T - 50.5 ps | T - 50.5 ps | T - 50.5 ps | T - 50.5 ps | T - 50.5 ps |
| slow | T - 54.0 ps | T - 54.0 ps | T - 54.0 ps | T - 54.0 ps | T - 54.0 ps |
| fast | T - 44.6 ps | T - 44.6 ps | T - 44.6 ps | T - 44.6 ps | T - 44.0 ps |

A recheck at 500 MHz with the detector's later output stages as the load gave T - 50.5, T - 54.0 and T - 44.0 ps at typical, slow and fast. The race uses rising edges only, so the duty cycle does not enter. The lean is a fixed time, so as a share of T it runs from 1.8 to 2.2 percent at 400 MHz and from 2.7 to 3.2 percent at 600 MHz.

## Drift after lock

The lean was sized before the line bench gave the drift after lock. That bench now puts the worst drift at 5.6, 11.0 and 12.9 percent of T at slow, typical and fast (see the note "Line reach, band overlap and drift after lock"), which is 259 ps at 500 MHz. A fixed lean of that size would make band 0 read slow at 600 MHz at the slow corner, where its clamped delay is 1.425 ns against a threshold of 1.667 - 0.259 = 1.408 ns, and the search would end with err 01 inside the range. The lean is therefore still 44 to 54 ps, short of the drift.

The drift is a share of the line delay, so a lean that follows the line would cover it at every corner and frequency. An edge one cell after mon8 (from cell9's output) raced against the next ref0 edge gives a lean of one ninth of T, 11.1 percent, but pcmp has no such input today. Until then XRlean is the only knob, and every 10 ps of lean comes out of the 600 MHz margin at the slow corner (242 ps there).
