# Line reach, band overlap and drift after lock

## Design

Each band runs from the clamp level (30 mV inside vfast's trip) to the slow end (30 mV beyond vslow's
trip), both taken from vmon's own trips at the corner. The range ends are tail currents, ladder taps of
the range reference over rppd, and a cell with rail-to-rail levels has a delay near C vdd / I. The
product of line delay and tail current hardly depends on process, so the reach follows the rppd
corner, the reference and the temperature. The reference is a stack of two diodes near their
zero-temperature-coefficient bias (note on the line range at the ends of the temperature range). The
band units are 1C near 8 fF, and the current covers most of each band, so adjacent bands overlap
widely.

## Figures at the corners

`python3 -m hilat.line --corner slow|typical|fast` (the line bench's command, with two decks side by
side instead of four; schematic, every IP load on every cell output, driven at 400 MHz, delay ref0 to
tap7 from the third reference edge):

| Corner | f_low | f_high | Worst overlap | Band 0 fastest | Band 3 slowest | Drift | CPU |
|---|---|---|---|---|---|---|---|
| slow | 382.5 MHz | 693.0 MHz | 30.0 % | 1.443 ns | 2.614 ns | 4.4 % | 638 s |
| typical | 384.9 MHz | 750.8 MHz | 41.5 % | 1.332 ns | 2.598 ns | 10.0 % | 828 s |
| fast | 380.0 MHz | 771.4 MHz | 50.0 % | 1.296 ns | 2.632 ns | 13.0 % | 772 s |

The CPU time is the whole bench with the temperature ends below, on a machine loaded by other runs.
The same bench before the ends were added took 498 s at slow under the same load.

At the 500 MHz lock point (the slowest band whose fastest delay is below T by the drift):

| Corner | Band | vctrl | Kdl | Tail current | Linearity | Supply | Temperature |
|---|---|---|---|---|---|---|---|
| slow | 3 | 0.612 V | 1.54 ns/V | 572 uA | 1.46 | -0.10 %/% | -660 ppm/C |
| typical | 3 | 0.563 V | 2.10 ns/V | 620 uA | 1.19 | 0.14 %/% | -1716 ppm/C |
| fast | 3 | 0.543 V | 1.89 ns/V | 688 uA | 1.57 | 0.45 %/% | -1738 ppm/C |

Linearity is the largest over the smallest of Kdl I / T over a band's range, worst band. Drift is the
delay change at the lock point for the supply moving across 1.14 to 1.26 V plus the junction moving by
50 C, in percent of T. Before the reference changed the temperature column read -869, -1925 and
-1959 ppm/C.

## Figures at the ends of the temperature range

The same runs, at each corner's process and passives, with only band 0 at the clamp level and band 3
at the slow end at each temperature and supply end (worst of the four), and the 500 MHz lock at each
temperature end at the corner's supply in the band that the band search picks there:

| Corner | f_low over -40 to 125 C | f_high over -40 to 125 C | Band at -40 C | Band at 125 C | Hold |
|---|---|---|---|---|---|
| slow | 387.6 MHz (125 C, 1.26 V) | 632.3 MHz (-40 C, 1.14 V) | 1 | 2 | 1 |
| typical | 440.8 MHz (125 C, 1.26 V) | 686.6 MHz (-40 C, 1.14 V) | 2 | 3 | 1 |
| fast | 517.8 MHz (125 C, 1.26 V) | 757.3 MHz (-40 C, 1.14 V) | 3 | 3 | 0 |

The 400 MHz end is missed when hot at typical and fast process (note on the line range when hot). At
fast process band 3 at 125 C ends at 1.931 ns, so it has no 500 MHz lock point there, and the lock
taken at -40 C is lost on heating.

Loop gain at each temperature end, g = Icp Kdl / C with Kdl from this bench (two levels 30 mV apart
around the lock point) and Icp, the pulse gain and C from the committed fit of the corner, its pump
current scaled by the tail current at that temperature over the tail current at the corner's own:

| Corner | Kdl at -40 C | g at -40 C | Bandwidth / fref | Kdl at 125 C | g at 125 C | Bandwidth / fref |
|---|---|---|---|---|---|---|
| slow | 1.59 ns/V | 0.148 | 0.045 | 1.92 ns/V | 0.140 | 0.042 |
| typical | 1.60 ns/V | 0.150 | 0.036 | 2.06 ns/V | 0.138 | 0.031 |
| fast | 1.68 ns/V | 0.158 | 0.033 | no lock point | | |

Every figure lies within the loop gain row's 0.1 to 0.3 and under the bandwidth row's 0.1. The fits
were made before the reference changed, so their pump currents are those of the old rbias at the same
vctrl.

## Blocks at the other temperature end

`make temp-ends` ran the cell, buffer, interpolator, limiter and release benches at each corner's
process and passives at the other end of the temperature range (record temp_ends.txt in doc/records,
schematic, with the stacked reference):

| Process, temperature | Cell high / low | Duty | Interpolator step | Limiter | Release vfast margin |
|---|---|---|---|---|---|
| typical, -40 C | 98.2 / 5.4 % | 49.3 to 50.6 % | 20.1 ps | held | no operating point |
| typical, 125 C | 97.7 / 7.7 % | 49.0 to 50.3 % | 16.5 ps | held | 31.3 mV |
| slow, -40 C | 97.8 / 7.7 % | 48.9 to 50.8 % | stops at 500 and 600 MHz | held | no operating point |
| fast, 125 C | 98.5 / 7.8 % | 49.1 to 50.1 % | 14.6 ps | held | 31.9 mV |

The two release runs and the interpolator at slow process and -40 C fail in the same way on the
circuits before the stacked reference; they are listed in their own notes. With the single-diode
reference the cell's low level at slow process and -40 C was 10.1 percent of vdd.

## Accuracy

At 50 steps a cycle the line deck's delays move by about 1 percent between decks that differ only
slightly. Band 3's slow end at fast process, -40 C and 1.26 V read 2.545 ns and 2.499 ns for converter
resistors 0.5 percent apart, and 2.540 and 2.527 ns at 200 steps a cycle. Margins of a percent or two
in the tables above are within that.

## Open points

- Typical and fast process miss 400 MHz at 125 C, and fast loses its lock on heating.
- The fast corner reaches 380.0 MHz at the bottom, short of the 360 MHz that leaves 10 percent for
  extraction.
- The drift is still set by temperature. The cell's own coefficient (the latches weaken when hot) was
  left in place, because cancelling it with the current gives fast process at -40 C more current and
  cuts its band 3 below 2.5 ns.
