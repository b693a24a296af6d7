# Charge pump: ringing of the matching loop and the dump follower

The pump's up sources take their gate from pgate, which the matching amplifier sets so that the replica's up and down fingers carry equal currents with the replica node at vctrl. The down fingers sit on vbn, and vbn follows vctrl through the converter in rbias, so every move of vctrl changes the down current and the matching loop has to bring the up current after it. While both currents are steered away from vctrl, their difference flows into dump, which the follower holds at vctrl.

```
 vctrl --+-- 40k -- replica (two fingers, switches on)
         |              |
         +---------- matching amplifier --+-- pgate --> XMup and the group sources
                                          |
                                       XRpgate (fix tried, see below)
                                          |
                                       XCpgate1, XCpgate2 (4.8 pF to vdd)

 vctrl --> follower input pairs --> fx --+-- XMop --> dump (XCdump, 1 pF)
                                         |
                                      XRz -- XCc (fix) -- dump
```

## What happened

The closed loop at fast and 500 MHz did not lock (runs/loop1_fast_5e8, schematic). Near lock e rang with a period of about 12 cycles and grew to 20 to 35 ps, while the change of vctrl in each pulse lagged e by two to three cycles. After the phase step e stayed between +22 and +37 ps, and for three of those cycles vctrl still fell.

## Cause

We drove a detector and pump with edges at exactly zero offset and injected 20.6 mV into the loop capacitor in one cycle (runs/pumpdyn/pumpdyn.sp, fast, band 3, vctrl 0.57 V, schematic). Ideally vctrl stays where the injection leaves it. Four copies ran side by side in runs/pumpdyn/dyn_fast.

| Copy | Largest change of vctrl per cycle, cycles 12 to 29 |
|---|---|
| as drawn | 2.65 mV, growing |
| pgate held by 1 uF | 3.41 mV |
| dump driven by an ideal copy of vctrl | 1.18 mV, steady ringing |
| rbias fed from an ideal copy of vctrl | 2.72 mV, growing |

Kickback from rbias plays no part, since that copy moves exactly as the one drawn. As drawn, dump minus vctrl grew to -158 mV by cycle 27 with a period of about 8 cycles, and each switch-over then shared the source and sink nodes' charge between dump and vctrl. With pgate held the up current no longer follows vbn, so that copy drifts by the static mismatch on top of the follower's ringing.

The two loops were then stepped alone, with the switches held and vctrl driven by a source stepped by -25 mV (runs/pumpstep/pumpstep.sp, fast, band 3, schematic).

- The matching loop rings with a period of about 18 ns and barely decays. The mismatch reaches +3.9 % and is still +/-2.8 % after 40 ns, with the follower replaced by an ideal one as well (runs/pumpstep/idealdump_fast).
- The follower, sourcing the sink current, oscillates with a growing amplitude up to +/-228 mV (runs/pumpstep/asdrawn_fast). At its idle current it carries the ringing mismatch current and, with a slower compensation, still swings by +/-37 mV (runs/pumpstep/cc4_fast).

Both loops therefore add to the charge of every pulse in a way that depends on vctrl's recent path. The matching loop supplies the mismatch, and the follower turns its current into a dump error that the switches pass to vctrl.

## Fix

The injection and step decks were development decks, kept outside benches/.

- The follower's Miller capacitor (XCc) is 30 um instead of 10 um. With the matching loop damped as well, the follower then settles within about five cycles at both its idle and its full current (runs/pumpstep/f3_fast).
- The matching loop needs a zero below the amplifier's mirror poles. About 1 kohm in series with all the pgate capacitors gives a well damped loop (mismatch 1.8 % peak, settled in about five cycles, runs/pumpstep/fixed_fast), and the closed loop then locks. However, pgate is then soft during the pulses, so the kicks from the source nodes change the up current inside every overlap and the spe bench's net charge grows, by about 1 ps for every pF taken off pgate.
- The pump as built keeps 2.4 pF directly on pgate and puts 4.8 pF behind the 1 kohm. In the injection deck vctrl then moves by at most 0.79 mV a cycle after the injection and the ringing decays (runs/pumpdyn/g4a_fast), and the spe bench at typical gives 0.52 ps in band 0 and 0.71 ps in band 3 (`signoff sim signoff/hilat.toml spe --corner typical`, a development run with this pump, schematic). In the CI run of that commit the closed loop locked at 400, 500 and 600 MHz at every corner, with 0.39, 2.04 and 0.17 ps of deterministic jitter at 500 MHz at typical, slow and fast (see the note on the loop's ringing).

Runs of the injection deck with one copy (runs/pumpdyn/pumpdyn_a.sp, fast, band 3, schematic):

| Pump | Run | Change of vctrl per cycle after the injection |
|---|---|---|
| XCc 30 um | runs/pumpdyn/cconly_fast | rings, up to 1.34 mV |
| XCc 30 um, 1 kohm to the pgate capacitors | runs/pumpdyn/f3_fast | settled, but a steady -0.26 mV |
| XCc 30 um, 1 kohm to the pgate capacitors, 0.5 pF left on pgate | runs/pumpdyn/g2_fast | settled within five cycles, -0.05 mV |

Closed loop at fast and 500 MHz, `python3 -m hilat.loop --corner fast --fref 5e8 --dir runs/X` (schematic):

| Figure | As drawn (runs/loop1_fast_5e8) | XCc 30 um and 1 kohm to the pgate capacitors (runs/loop2_fast_5e8) |
|---|---|---|
| locked | 0 | 1 |
| lock check e | -22.0 to +15.1 ps | 1.0 to 1.1 ps |
| dj_ps | 15.99 | 0.071 |
| spe_ps | 6.66 | 1.04 |
| model_error_pct | 136.8 | 50.0 |

Static phase error parts at typical and band 0 (schematic). The baseline is runs/spe1_typical (signoff), the variants come from benches/spe.sp with the pump replaced (runs/spe_split), and the second row from `signoff sim signoff/hilat.toml spe --corner typical` (runs/spe2_typical).

| Pump | pump_net_ps | spe_parts_ps | spe_parts_range_ps |
|---|---|---|---|
| as drawn | -0.217 | 0.369 | 0.937 |
| XCc 30 um, 1 kohm to the pgate capacitors | -4.167 | 4.285 | 5.174 |
| XCc 30 um | -0.220 | 0.343 | 0.870 |
| XCc 30 um, 1 kohm, 0.5 pF on pgate | -1.920 | 2.049 | 2.306 |
| XCc 30 um, 1 kohm, 1 pF on pgate | -1.003 | 1.131 | 1.461 |

With the follower change alone, `signoff sim signoff/hilat.toml spe --corner typical` (runs/spe3_typical, schematic) gives spe_parts_ps 0.343 ps in band 0 and 0.854 ps in band 3, against 0.369 and 0.863 ps before (runs/spe1_typical). spe_parts_range_ps in band 3 is 1.323 ps, against 1.355 ps before, so that row still misses as it did.

With the follower change alone the pump sweep at typical (runs/cp_sweep2) gives a mismatch of -0.003 to +0.356 % and dump within -0.28 to +0.73 mV of vctrl in every band, as before. tests/faults/cp_sink_finger.patch still applies.

## Open

- With 2.4 pF on pgate the matching loop still rings a little. A zero made with a series resistor costs about 1 ps of net charge per pF taken off pgate, so it needs a stiff pgate at the pulse rate and the zero at the loop's rate together, for example a larger capacitor behind the resistor with 2 pF or more left on pgate, or a faster amplifier whose mirror poles sit well above the crossover.
- The closed loop was not run with the follower change alone.
