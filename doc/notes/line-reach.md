# Line reach, band overlap and drift after lock

## Design

Each band runs from the clamp level (30 mV inside vfast's trip) to the slow end (30 mV beyond vslow's
trip), both taken from vmon's own trips at the corner. Because the range ends are set as tail currents
that follow vgs over rppd, and a cell with rail-to-rail levels has a delay near C vdd / I, the reach
moves little between corners. The band units are 1C near 8 fF; the current covers most of each band,
so adjacent bands overlap widely.

## Figures

`signoff sim -j 1 signoff/hilat.toml line --corner slow|typical|fast` (schematic, every IP load on every
cell output, driven at 400 MHz, delay ref0 to tap7 from the third reference edge):

| Corner | f_low | f_high | Worst overlap | Band 0 fastest | Band 3 slowest | Drift | CPU |
|---|---|---|---|---|---|---|---|
| slow | 383.3 MHz | 701.7 MHz | 31.0 % | 1.425 ns | 2.609 ns | 5.6 % | 351 s |
| typical | 373.4 MHz | 744.9 MHz | 42.9 % | 1.342 ns | 2.678 ns | 11.0 % | 405 s |
| fast | 368.4 MHz | 765.7 MHz | 53.2 % | 1.306 ns | 2.715 ns | 12.9 % | 466 s |

At the 500 MHz lock point (the slowest band whose fastest delay is below T by the drift):

| Corner | Band | vctrl | Kdl | Tail current | Linearity | Supply | Temperature |
|---|---|---|---|---|---|---|---|
| slow | 3 | 0.624 V | 1.40 ns/V | 568 uA | 1.30 | -0.12 %/% | -869 ppm/C |
| typical | 3 | 0.589 V | 1.93 ns/V | 617 uA | 1.20 | 0.14 %/% | -1925 ppm/C |
| fast | 3 | 0.569 V | 2.27 ns/V | 683 uA | 1.44 | 0.33 %/% | -1959 ppm/C |

Linearity is the largest over the smallest of Kdl I / T over a band's range, worst band. Drift is the
delay change at the lock point for the supply moving across 1.14 to 1.26 V plus the junction moving by
50 C, in percent of T; every band overlap is larger than it at every corner. At 500 MHz the worst drift
(fast) is 259 ps, which is the lean that the period comparator needs.

## Open points

- The fast corner reaches 368.4 MHz at the bottom, short of the 360 MHz that leaves 10 percent for
  extraction. Going deeper at fast also deepens the slow corner's band 3, where the cell's low level at
  600 MHz has about 0.6 percent of vdd to spare (see the note on the 600 MHz low level).
- The drift is set by temperature. At a fixed current the latched cell is faster when hot, by about
  2000 ppm/C at the typical and fast corners, because its latches weaken. A current that falls with
  temperature would cancel it, but would also give the fast (cold) corner more current and cut its
  band 3 below 2.5 ns, so it was not done.
