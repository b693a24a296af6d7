# Replica bias with a linear converter

## Design

rbias sets the cell current from vctrl through a linear converter and holds the load current to the
tail current with a replica of one half cell. It replaces the fixed-mirror converter, whose tail sat
270 mV into triode at the output crossing and whose current followed vctrl through a transistor's vgs.

- The converter forces vctrl across an rppd (rc) with an amplifier that has NMOS and PMOS input pairs,
  because vctrl runs from 0.25 to 0.96 V and neither pair alone covers it at 1.14 V. A second amplifier
  forces tap l11 of the range reference across rf for a floor current. Four times both currents feed a
  full-size tail diode, which is vbn.
- The range reference is a stack of two 5u/2u NMOS diodes near their zero-temperature-coefficient
  bias with a 32-unit rppd ladder across it; vmon and the clamp hold identical copies (see the note on
  the flag thresholds). It was first a single diode at high current density (0.5u/2u), which rose by
  60 mV from -40 to 125 C (note on the line range at the ends of the temperature range).
- vbp is a PMOS diode fed from vbn, with a trim from the replica amplifier. It was first a load-size
  diode with 0.375 of the tail current and a fixed trim current. It is now two loads wide, and the trim
  steers a fraction of the load current (see the note on the bias dynamics).
- The replica is a quarter-scale half cell: input device on, tail on vbn, both loads on vbp, latch
  devices present but off. Its amplifier holds the replica node at vdd/2 (the crossing level), so the
  two loads carry exactly the tail current and rise and fall are alike at the crossing.

## Figures

Tail diode current at the ends of the range, from the line bench's DC sweep (`signoff sim -j 1
signoff/hilat.toml line --corner ...`, schematic), and the DC sweep of benches/rbias_sweep.sp
(`python3 -m hilat.spice benches/rbias_sweep.sp --corner ...`):

| Corner | Slow end | Clamp level | Replica error | Converter error | Converter margin | rbias supply |
|---|---|---|---|---|---|---|
| slow | 415 uA at 0.327 V | 664 uA at 0.795 V | 0.11 % | 8.0 mV | 77 mV | 1.48 mA |
| typical | 465 uA at 0.325 V | 744 uA at 0.795 V | 0.09 % | 8.0 mV | 177 mV | 1.70 mA |
| fast | 521 uA at 0.321 V | 832 uA at 0.787 V | 0.13 % | 8.5 mV | 271 mV | 1.96 mA |

Replica error is a cell tail's current over twice a cell load's, minus one, with the tail's drain at
the replica's tail node and the load's at vdd/2; converter error is x minus vctrl; converter margin is
the output device's vds minus vdsat; all three are worst over the lock range, and the supply is the
largest over it. The current at the range ends is about 25 percent higher at fast than at slow, because
rppd is 22 percent lower there; at a fixed current the latched cell is about 20 percent slower at fast
(its latches are stronger when cold), so the two cancel and the reach moves little.

The table was made with the single-diode reference. With the stacked reference the line bench's sweep
(`python3 -m hilat.line --corner ...`, schematic) gives 419 and 655 uA at slow (0.317 and 0.769 V),
477 and 757 uA at typical (0.321 and 0.785 V) and 538 and 854 uA at fast (0.319 and 0.781 V); the
other columns were not rerun.

## Open points

- Over the middle of the lock range neither input pair's tail of the converter amplifier is saturated:
  the better of the two is 122 mV into triode at slow, 81 mV at typical and 32 mV at fast, near vctrl
  0.48 V. The converter still follows vctrl within 8.5 mV at every corner, but with less loop gain
  there. Wider input pairs and lower-vdsat tails would restore it.
- rbias draws 1.5 to 2.0 mA, mostly the full-size tail diode and the vbp feedforward, against 0.2 mW
  in the power plan.
