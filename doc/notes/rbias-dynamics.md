# Bias too slow for the closed loop

## What happened

The closed DLL rang with a period of 14 to 16 reference cycles and about 10 ps of amplitude, and did not lock at typical and 500 MHz. The fitted bias lag was a double pole of 1.44 ns at typical and 4.89 ns at slow and 600 MHz, and the replica trim loop carried about a third of every change with a damping near 0.19 (see the note on the bias lag in the model).

## Cause

We stepped vctrl by 30 mV on rbias with the whole line, the idle pump and the bias wiring on vbn and vbp, the line held still (scratch deck in runs/dev, schematic). The normalized response at typical was:

| Time after the step | pconv | vbn | vbp |
|---|---|---|---|
| 1.5 ns | 0.70 | 0.18 | 0.01 |
| 2 ns | 0.92 | 0.35 | 0.04 |
| 3 ns | 1.11 | 0.70 | 0.13 |
| 5 ns | 1.03 | 1.01 | 0.43 |
| 10 ns | 1.00 | 1.03 | 1.19 |

Three things add up:
- The converter amplifier drives about 2 pF of gate on pconv (XMout and XMcc) from its 20 uA tails, so pconv needs a nanosecond and a half.
- vbp follows vbn through the feedforward and then its own diode, which carries every load gate. It came another 2 to 3 ns later.
- The trim was a fixed current set by the replica amplifier. While vbp lagged vbn, the replica node fell by about 75 mV and the amplifier pushed trim to three times its final change. This is the overshoot and the slow ringing of the trim loop, and it is also why the trim took a third of every change.

## Fix

- The converter's input tails are twice as wide (XMnt 8u, XMpt 16u), so pconv settles about twice as fast. It overshoots by about 20 percent near 2.5 ns, which vbn's own pole smooths out.
- The vbp diode is two loads wide (48u), fed by a feedforward of 1.2 times the tail current (XMff 96u), so vbp's pole moves close to that of vbn.
- The trim is now a fraction of the load current. A PMOS fed from vbp (XMps) feeds a pair whose one side returns current to vbp (gate trim) and whose other side dumps it (gate l15, about 0.45 V). The feedforward gives slightly more than the diode needs, and the amplifier sets how much the pair takes back. A change of vctrl then reaches vbp through the feedforward alone, and the amplifier only corrects the ratio of load to tail current, which barely moves with vctrl.
- The amplifier and its 4 pF are unchanged, but about 2 kohm (XRz) now sits in series with the capacitor. The zero damps the trim loop, which otherwise rang for 20 to 30 ns after the line started to switch and kept the held delay moving by 1 to 3 ps a cycle.

With these changes the same deck gives vbn at 0.51 and vbp at 0.13 after 2 ns, and vbn at 0.89 and vbp at 0.40 after 3 ns (runs/dev/v6_rstep_typical, schematic, before XRz was added). The replica node still falls by about 55 mV while vbp catches up with vbn, but the trim now moves by less than 2 mV in the end, so its transient is small.

## Schematic

```
 vctrl -> converter amplifier -> pconv -+- XMout -> x -> XRc        (x follows vctrl)
                                        +- XMcc ---+
 l11   -> floor amplifier ----> pfloor -+- XMfc ---+-> vbn diode XMvbn -> cell tails, XMrt
                                                   |
                vdd -- XMvbp (diode, 2 loads) -- vbp <- XMff (1.2 tail, from vbn)
                vdd -- XMps (from vbp) -- psteer -+- XMtrim (gate trim) -> vbp
                                                  +- XMdump (gate l15)  -> vss
 replica xr (tail on vbn, loads on vbp) -> amplifier vs mid -> trim -- XRz -- XCtrim
```

## Figures

The bias step (`python3 -m hilat.line --step --corner C --tuning runs/after_line_C/tuning.csv --dir runs/after_step_C`, schematic) steps vctrl by 30 mV at the lock point of each reference. Each entry gives the figure before and after the change. The before runs are runs/before_step_typical and runs/before_step_slow, and they still held the line for 12 cycles before the step. There, a held settling of about 11.2 cycles means the delay never settled within the window. The fast corner was not run before the change.

| Corner | MHz | Band | first % | second % | overshoot % | backslide % | held settling, cycles |
|---|---|---|---|---|---|---|---|
| typical | 400 | 3 | 43 / 66 | 68 / 98 | 15 / 6 | 8 / 2 | 11.2 / 7.2 |
| typical | 500 | 3 | 28 / 61 | 64 / 96 | 40 / 9 | 11 / 2 | 11.2 / 8.2 |
| typical | 600 | 1 | 2 / 47 | 31 / 88 | 32 / 9 | 10 / 2 | 11.2 / 8.2 |
| slow | 400 | 3 | 35 / 32 | 61 / 69 | 16 / 3 | 4 / 1 | 11.2 / 8.2 |
| slow | 500 | 3, then 2 | 3 / 25 | 23 / 60 | 0 / 2 | 1 / 0 | 11.2 / 5.2 |
| slow | 600 | 0 | 12 / 15 | 26 / 46 | 0 / 2 | 1 / 0 | 9.2 / 6.2 |
| fast | 400 | 3 | 93 | 103 | 9 | 6 | 12.1 |
| fast | 500 | 3 | 89 | 100 | 9 | 6 | 6.2 |
| fast | 600 | 1 | 83 | 99 | 10 | 3 | 7.2 |

The targets are a first share of at least 67 percent, at most 10 percent of overshoot and of backslide, and a held delay settled within 10 cycles. At slow and 500 MHz the lock point moved from band 3 to band 2 with the new tuning curves, so that row compares two different points.

The line bench (`python3 -m hilat.line --corner C --dir runs/after_line_C`, schematic) and the DC sweep of benches/rbias_sweep.sp (runs/dev/v0_rbias_sweep_C before, runs/dev/v11_rbias_sweep_C after, schematic) give the DC figures. The before figures at slow and typical come from runs/before_line_slow and runs/before_line_typical, and those at fast from the note on line reach. The line runs were made before the feedforward went from 90u to 96u, which moves only the trim's operating point.

| Figure | slow, before / after | typical, before / after | fast, before / after |
|---|---|---|---|
| f_high | 701.7 / 692.7 MHz | 744.9 / 742.3 MHz | 765.7 / 762.1 MHz |
| f_low | 383.3 / 381.7 MHz | 373.4 / 371.9 MHz | 368.4 / 368.9 MHz |
| worst overlap | 31.0 / 29.8 % | 42.9 / 41.7 % | 53.2 / 51.6 % |
| drift | 5.6 / 5.9 % | 11.0 / 10.4 % | 12.9 / 12.9 % |
| linearity | 1.30 / 1.52 | 1.20 / 1.19 | 1.44 / 1.60 |
| worst replica node offset, vctrl 0.2 to 0.85 V | 8.6 / 8.2 mV | 11.2 / 7.4 mV | 18.0 / 10.0 mV |
| converter error (x minus vctrl) | 8.0 / 17.6 mV | 8.0 / 11.5 mV | 8.5 / 12.0 mV |
| rbias supply, largest over the lock range | 1.48 / 1.92 mA | 1.70 / 2.28 mA | 1.96 / 2.69 mA |

Every tuning curve point moved by less than 1.7 percent at slow and typical. The cell bench (`signoff sim -j 1 signoff/hilat.toml cell --corner C --out runs/after_cell_C`, schematic) still meets both cell levels at every corner, with a worst high level of 96.9, 97.9 and 98.4 percent and a worst low level of 9.56, 6.17 and 4.49 percent at slow, typical and fast. The wider converter tails cost headroom over the middle of the range, which shows in the converter error and in the linearity at slow and fast.

## Open points

- The first share is still short of 67 percent at typical (66, 61 and 47 percent) and far short at slow (32, 25 and 15 percent). What remains is mostly the pole of vbn, whose diode drives eleven tails' worth of gate. At slow and 125 C it is about twice as slow as at typical. A faster vbn needs a diode with more current, or an active driver on vbn, and both cost power that rbias no longer has.
- At fast the held delay settles only after 12.1 cycles at 400 MHz, and the overshoot at 600 MHz is right at the 10 percent target.
- rbias now draws 2.3 mA at typical (2.7 mW) and 2.7 mA at fast (3.4 mW), against 1.7 and 2.0 mA before. Most of the increase is the wider vbp diode and its feedforward.
- The converter's input tails sit deeper in triode over the middle of the range, so x follows vctrl less closely (see the figures above).
