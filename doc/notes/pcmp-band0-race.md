# Band search rejects the top of the range at slow process and -40 C

## What happened

At slow process, 1.14 V and -40 C the band search ended every cold start from 563 to 600 MHz clamped
with err 01, although band 0 reaches T there with both vmon flags clear. The range rows did not show
it, because range_high and range_high_temp are 1/(band 0's clamped delay), the reach with both flags
clear. The search keeps a band only when pcmp reads it fast, and pcmp raced cell9's edge against the
next ref0 edge, so band 0 was kept only while its clamped delay stayed below 8T/9. The corners hid it:
their flag-clear reach (693 / 751 / 771 MHz) leaves room for that lean, and slow process sits at 125 C.

The line bench now also counts the reach that the search keeps (rows range_high_kept and
range_low_kept). For each condition it tries references inward from band 0's clamp level and band 3's
slow end until the search, on pcmp's rule and the committed fit's offsets, keeps a band that reaches T
between the flags. The worst of the corner's own condition and -40 and 125 C at 1.14 and 1.26 V is
the figure. At slow process it read 562.2 MHz (`signoff sim signoff/hilat.toml line --corner slow`,
schematic):

| Condition | Band 0 clamped delay | Flag-clear reach | Kept reach, cell9 race |
|---|---|---|---|
| -40 C, 1.14 V | 1.5816 ns | 632.3 MHz | 309.5 to 562.2 MHz |
| -40 C, 1.26 V | 1.4912 ns | 670.6 MHz | 308.9 to 596.3 MHz |
| 125 C, 1.14 V | 1.4430 ns | 693.0 MHz | 382.5 to 616.3 MHz |
| 125 C, 1.26 V | 1.3419 ns | 745.2 MHz | 387.6 to 662.7 MHz |

## Cause

The lean of one ninth of T keeps a band's lock point away from vfast, so that drift after lock does not
push the line past the clamp level while a faster band could have taken it. Band 0 has no faster band.
A band 0 lock with less room is still a lock, and where later drift does push it past vfast the relock
ends in err 01, the right answer at that temperature. At slow process, 1.14 V and -40 C the line is at
its slowest, so every drift from there speeds it up and moves the lock point away from vfast.

## Fix

- pcmp takes the band bits. In band 0 (both bits low) it races tap7's own edge (mon8) against the next
  ref0 edge, and in bands 1 to 3 cell9's edge (mon9) as before. The bits gate the D inputs of two
  racing flops, a NOR with two swapped pull-up legs merges them, and the ref path has the same NOR
  with one input held low, so either edge reaches the arbiter through the same stack.
- mon8's new flop pin replaces one of the two held pins that matched mon0's comparator pins, so the
  detector's inputs keep equal loads. The spe bench at typical gave the same skew and parts before and
  after.
- The fit carries pcmp's offset in band 0 (pcmp_offset_band0). The model, the logic bench's rule, the
  release and loop benches' band choice, the buffer bench's own search and the line bench race band 0
  at T. The RTL is unchanged, because pcmp makes the choice from the band bits.

The other mend, a band 0 some 8 percent faster at slow process and -40 C, was not built. It needs more
current at the clamp level, which moves the clamp level, vfast's trip and the top of every band at every
corner, and it would still leave the lean cutting the reach that range_high_kept counts, where the race at
T gives back all of it.

pcmp's thresholds after the change, as the delay of the raced edge minus T (fit_pcmp.sp at 500 MHz,
nine halvings of 0.59 ps, schematic):

| Race | typical | slow | fast | slow process, 1.14 V, -40 C |
|---|---|---|---|---|
| band 0, tap7's edge | +0.10 ps | +0.68 ps | +0.10 ps | +0.10 ps |
| band 3, cell9's edge | +0.10 ps | +0.10 ps | +0.68 ps | not run |

Before the change band 3 read +0.10 / +0.68 / +0.68 ps. With twelve halvings the two races agree
within 0.08 ps at every corner, and band 3 moved by at most 0.3 ps.

## After the fix

The same bench at slow process keeps 387.6 to 632.2 MHz (-40 C and 1.14 V sets the top, 125 C and
1.26 V the bottom), the flag-clear reach less one 0.05 MHz step of the scan:

| Condition | Kept reach, band 0 raced at T |
|---|---|
| -40 C, 1.14 V | 309.5 to 632.2 MHz |
| -40 C, 1.26 V | 308.9 to 670.6 MHz |
| 125 C, 1.14 V | 382.5 to 693.0 MHz |
| 125 C, 1.26 V | 387.6 to 745.2 MHz |

The logic bench on the fits made again with the new comparator gave the same single listed miss as
before (pcmp_stuck_fast).

`make loop-cold` ran the transistor loop at 600 MHz at slow process, 1.14 V and -40 C, with the model
fitted in the run at that crossing (doc/records/loop_cold.txt, schematic). The rule kept band 0, whose
lock point sits at vctrl 0.707 V with a loop gain of 0.118. The loop locked to one period (1.002) with
both flags clear and the taps in order, with a static phase error of 3.2 ps and a model agreement of
14.9 percent after the T/8 step. No stepping found the top's operating point there without help, as
in the release bench at -40 C, so the loop bench now repeats such a run with a 1 Tohm shunt on every
node and says so in its log. The run took 1,040 s of CPU.
