# Line range when hot at typical and fast process (not met)

## What happened

With the stacked range reference the line reaches 400 to 600 MHz over -40 to 125 C and 1.14 to 1.26 V
at slow process, and reaches 600 MHz at every process. At 125 C it does not come down to 400 MHz at
typical and fast process: band 3's slow end is 2.268 ns at typical and 1.931 ns at fast, both at
1.26 V, so the lowest reference is 440.8 and 517.8 MHz (line bench at each corner, schematic; see the
note on line reach, band overlap and drift after lock). A lock at 500 MHz at fast process and -40 C
is lost on heating to 125 C, because band 3 then ends below 2 ns.

## Cause

The product of line delay and tail current at band 3's slow end is the same at every process
(1.08 pC at 125 C, note on the line range at the ends of the temperature range), so 400 MHz at 125 C
needs no more than about 433 uA at the slow end at typical and fast process. At slow process and
125 C the same point must keep at least about 415 uA, because the cell bench's low level at 600 MHz
in band 3 at the slow end is 9.7 percent of vdd there and rises by about 0.5 percent of vdd for each
30 mV (7 percent of current) that the slow end moves down. The slow-end current would therefore have
to be the same within 4 percent at slow, typical and fast process. It is set by ladder taps over an
rppd, and the rppd alone moves by 10 percent either way between the corners, the reference by a
further 3 to 4 percent with the supply.

## What was tried

Each attempt was run at every process at both temperature ends and both supply ends (line deck,
schematic, band 3 at the slow end, development runs):

| Attempt | Change | Typical, 125 C | Fast, 125 C | Cost |
|---|---|---|---|---|
| 1 | rsil share in rc and rf, so the current falls with temperature, anchored at slow and 125 C | 446 MHz (1.20 V) | 532 MHz | fast at -40 C lands on 400.2 MHz |
| 2 | stacked diodes near zero temperature coefficient as the range reference (the design) | 440.8 MHz | 517.8 MHz | none found |
| 3 | slow-end current lowered until typical reaches 2.5 ns at 125 C (about 10 percent) | 400 MHz | about 470 MHz | slow corner's low level at 600 MHz 10.2 to 10.9 percent of vdd |

Attempt 3 was judged with the level probe (three cells of the cell bench's chain at the slow corner,
600 MHz, band 3), which gave 9.6, 10.2 and 10.9 percent of vdd at the slow end and 30 and 60 mV below
it, so it would lose the cell_low_level row at the slow corner. A stronger or weaker latch, wider
loads, tail and input devices did not move that level before (note on the 600 MHz low level).

## What would reach

- A range whose ends do not hang on an absolute resistor, for example the slow end trimmed once per
  part against the line delay, or vslow tripping on a delay comparison instead of a vctrl level.
- A cell that keeps its low level at 600 MHz with band 3 at 3 ns at slow process and 125 C.

Both change the architecture, so they go to the design review rather than into this change.
