# Loop bench: numerical noise, a second step and the first reaction

## What happened

The model-agreement row compares the loop's reaction to a T/8 reference phase step, whose peak is 20 to 65 ps. In CI's settling runs at T/50 with a truncation tolerance of 14, e moved by up to 5.7 ps peak to peak over the lock check, where the loop should hold still (fast, 400 MHz). That alone is a large part of the 20 percent the row allows.

We reran fast and 400 MHz from the same preset and the same fit (runs/loopn0_fast_4e8, schematic). e did not scatter at random. It swung by plus and minus 6 ps with a period of about 6.5 cycles through the lock check and on after the step, and the bench printed locked = 0.

## Cause

The swing is numerical. We cut the same deck to 34 cycles (the lock check ends at cycle 32) and changed only the step and the integration settings (runs/stepexp_fast_4e8, schematic):

| Step, tolerance, method | Time points | CPU | e over the lock check, peak to peak |
|---|---|---|---|
| T/50, trtol 14, trap (the bench, 55.5 cycles) | 4,838 | 258 s | 11.76 ps, not locked |
| T/50, trtol 7, trap | 4,100 | 189 s | 4.65 ps |
| T/50, trtol 14, gear | 4,748 | 215 s | 6.54 ps |
| T/50, trtol 7, gear | 6,723 | 274 s | 2.48 ps |
| T/62.5 (40 ps), trtol 14, trap | 2,949 | 158 s | 6.73 ps, a decaying swing |
| T/75, trtol 14, trap | 3,108 | 165 s | 0.98 ps, settled near +10.5 ps |
| T/100, trtol 14, trap | 3,854 | 167 s | 0.74 ps |
| T/200, trtol 7, trap | 7,217 | 257 s | 0.59 ps |

At T/50 (50 ps) the truncation-error control shortened many steps below the maximum (median 38.8 ps), so each cycle met another grid. Whatever the cause in detail, the swing goes away once the maximum step sets every step. At T/100 e settles smoothly and the run costs about as much per cycle as the T/50 run, because each point needs fewer Newton iterations (4.8 against 5.9). What is left at T/100 is the last of the settling, -2.2 to -2.8 ps over the first six cycles of the check. The level differs from the T/200 run's by about 4 ps, the step size's own shift of the delay (see the note on the loop's run time). At T/75 the settled level was 9 ps away from T/200's for about the same CPU as T/100, and at 40 ps (T/62.5) the swing was smaller than at T/50 but still there, so 40 ps is no safe step at the fast corner, although the typical 500 MHz runs at 40 ps are smooth.

At fast and 600 MHz the T/50 run (33 ps, runs/loopn0_fast_6e8) scattered by about 1 ps from cycle to cycle, 3.58 ps peak to peak over the check. At 25 ps (T/67) and at T/100 (runs/stepexp_fast_6e8) the scatter went and a slow ring of 1.81 and 1.65 ps was left, which is the loop still settling, not the step. T/67 took 2,779 points and 171 s for the first 35.5 cycles against 2,288 points at T/50, about a third more CPU.

At fast and 500 MHz the T/50 runs scatter as at 600 MHz: the start run's steps had a median of 34 ps against the 40 ps maximum, and the settling run's 8-cycle lock check moved by 1.74 ps, with the same scatter of about 1 ps after both steps (runs/loopn2_fast_5e8). At typical and 500 MHz the T/50 runs were already smooth. Every step of the start run sat at the maximum of 40 ps, and e moved by 0.2 ps over the last ten cycles of the lock check. What the check saw there was the restart: e moved from -5.5 to -4.6 ps over the first four cycles after the settling run started from the start run's state.

## Fix

- The bench prints e's peak to peak over each run's lock check (noise_settling_ps, noise_window_ps) and its share of the room that each judged figure of the same run leaves: 20 percent of the peak reaction for both agreement rows, 10 percent of the transistors' first reaction for the first-reaction row, and the 50 ps of the static phase error row. numerical_noise_pct is the largest share, judged under the project row numerical_noise (at most 5).
- A settling run from the preset takes T/100 where T/50 would be longer than 40 ps, which is the 400 MHz points. At fast and 400 MHz (runs/loopn2_fast_4e8) the point now locks, the lock check moves by 0.74 ps, and model_error_pct reads 11.57 against 18.50 at T/50. At typical and 400 MHz (runs/loopn0_typical_4e8 against runs/loopn2_typical_4e8) the lock check's spread fell from 1.99 to 0.15 ps and model_error_pct from 13.97 to 11.67 percent.
- The 600 MHz points stay at T/50. A finer step there halves the noise for about a third more CPU, but the ring that is left still fails the noise row, so it would not be bought back by the step alone.
- At 500 MHz the settling run starts its lock check once the restart has settled to 0.5 ps, and holds it for 8 cycles instead of 16, because the window run holds the 16-cycle check from the same state. The lock check then moves by 0.16 ps at typical (runs/loopn2_typical_5e8). At fast the start and settling runs still scatter at T/50, and a finer step there would need the start run at the same step, which was not tried.

## Second step and first reaction

The model's phase-step keys (line delay changes of the edge in flight and the next five) were measured for a T/8 step and applied only to a step of exactly that size. They now scale with the step, so the model answers any step by the same mechanism. At 500 MHz the settling run takes a T/16 step once the reaction to the T/8 step has settled (its three time constants and 30 percent more), and the model takes the same two steps. The bench prints the second agreement (model_error_second_pct, row model_agreement_second) and the model's first reaction after the T/8 step over the transistors' (first_reaction, row first_reaction).

| Figure (schematic) | Typical, 500 MHz (runs/loopn2_typical_5e8) | Fast, 500 MHz (runs/loopn2_fast_5e8) | Typical, 400 MHz (runs/loopn2_typical_4e8) | Fast, 400 MHz (runs/loopn2_fast_4e8) | Row |
|---|---|---|---|---|---|
| model_error_pct, T/8 step | 14.40 % | 12.53 % | 11.67 % | 11.57 % | at most 20 |
| model_error_second_pct, T/16 step | 21.98 % | 13.43 % | not taken | not taken | at most 20 |
| first_reaction, model over transistors | 1.050 (16.67 against 15.88 ps) | 1.421 (19.73 against 13.88 ps) | 1.102 (18.00 against 16.33 ps) | 1.352 (24.15 against 17.86 ps) | 0.9 to 1.1 |
| noise_settling_ps | 0.16 ps (T/50) | 1.74 ps (T/50) | 0.15 ps (T/100) | 0.74 ps (T/100) | |
| its share for model_error_pct / model_error_second_pct / first_reaction | 2.3 / 5.2 / 10.1 % | 18.7 / 39.6 / 125.6 % | 1.4 / - / 9.2 % | 5.1 / - / 41.4 % | |
| noise_window_ps, share for spe | 0.46 ps, 0.9 % | 0.16 ps, 0.3 % | no window run | no window run | |
| numerical_noise_pct | 10.1 % | 125.6 % | 9.2 % | 41.4 % | at most 5 |

At fast and 400 MHz the model reacts a third more than the transistors in the first cycle after the step (24.2 against 17.9 ps, counted from the settled e) and less on the way down, by up to 8.4 ps, which sets the 11.6 percent against the 72.7 ps peak. We did not find which part of the model gives the larger first reaction.

At fast and 500 MHz the second agreement is met (13.43 percent). At typical it misses because the transistors' reaction to the T/16 step is not half of their reaction to the T/8 step. In the first two cycles after the step it is 11.2 and 1.5 ps against 15.9 and 4.8 ps for T/8, 70 and 31 percent, while the linearly scaled keys give the model 8.4 and 5.0 ps. The keys are measured at T/8 alone, so the model has no second point to scale by. The lag deck would have to take a T/16 step as well.

The first reaction's room is only 1.6 ps at typical and 500 MHz, so even the settled T/50 run leaves 10 percent of it in noise. numerical_noise stays listed with these figures.

### Phase-step changes at T/16

fit_lag.sp now takes a second refclk step of T/16, ten cycles after the T/8 step and with vctrl still held, and the model draws each change through zero and the two measured steps (see the note on the model against transistors after the T/8 step). At the typical 500 MHz lock point the T/16 changes are 3.9, 7.2, -7.1, -3.5, -1.9 and -1.3 ps against 5.9, 13.5, -11.3, -4.0, -0.9 and 0.5 ps for T/8, so the first three edges see 54 to 66 percent of the T/8 change and the later ones more. At fast they are 5.4, 6.3, -6.8 against 9.9, 10.0, -13.1 ps. A first try ran the deck twice with one step each, at the lock point of the committed typical fit, and gave 4.3, 8.0 and -6.1 ps for T/16 against 5.8, 13.4 and -10.2 ps for T/8 (runs/lagk/typ_0.0625 and typ_0.125). Taking both steps in one run is cheaper than a second run. The second step adds 1,541 time points at typical and 500 MHz (5,544 against 4,003) and about 21 s of CPU (115 against 94 s, runs/lagk/typ500_loop and runs/lagk/olddeck_typ500). The deck runs in every loop point's reduced fit and in the model bench.

We compared each model with the transistor e of the same run, so the transistors do not change between columns. The reduced fit was made again with the new deck from the run's own header.

| Figure (schematic, 500 MHz) | Typical, keys scaled from T/8 | Typical, two steps | Fast, keys scaled from T/8 | Fast, two steps | Row |
|---|---|---|---|---|---|
| model_error_second_pct | 21.20 % | 16.93 % | 19.39 % | 18.38 % | at most 20 |
| model_error_pct | 13.65 % | 13.65 % | 11.21 % | 11.21 % | at most 20 |
| first_reaction | 1.027 | 1.027 | 1.377 | 1.377 | 0.9 to 1.1 |

The typical columns use the transistor e of runs/model1 (typical, bench run before the change: 21.98 %, 14.41 % and 1.050), and the fast columns that of runs/model2 (fast, bench run after the change: 18.51 %, 11.25 % and 1.378). The offline models are in runs/offline/typ500 and runs/offline/fast500.

The loop bench with the change met the second agreement at every 500 MHz point that we ran:

| Figure (loop bench, schematic, 500 MHz) | Typical (runs/model3) | Slow (runs/model4) | Fast (runs/model2) | Row |
|---|---|---|---|---|
| model_error_second_pct | 17.17 % | 9.87 % | 18.51 % | at most 20 |
| model_error_pct | 13.64 % | 12.57 % | 11.25 % | at most 20 |
| first_reaction | 1.028 | 0.931 | 1.378 | 0.9 to 1.1 |
| T/16 changes (ps) | 3.9 7.2 -7.1 -3.5 -1.9 -1.3 | 2.5 10.5 -5.3 -3.2 -2.2 -1.6 | 5.4 6.3 -6.8 -2.4 -1.6 -0.7 | |

Note that at fast e's spread over the lock check is still 39.9 percent of the second agreement's room (numerical_noise), so 18.51 % has little margin there. The 400 and 600 MHz points were not run. Their first reaction is unchanged by the law, because the T/8 step keeps its own changes. The reduced fit took 202.0 s of CPU at typical against 157.3 s in runs/model1.

The T/16 reaction at typical is now lower than the transistors' in the first cycle (8.6 against 11.2 ps) and no longer higher in the second (3.2 against 1.5 ps, where the scaled keys gave 4.7 ps). The largest gap moved from the second cycle to the first.

### What does not give the shape

- The pump. fit_pulse.sp with net pulses of 50 to 250 ps, up and down, gave 0.0826 to 0.0802 mV/ps at typical (runs/pulsek/typ500), so the charge is linear within about 0.3 ps of offset, and a down pulse delivers what an up pulse does.
- The pump's switching. With the detector on mon0 and mon8 and the pump switching into the held vctrl, the keys moved by 0.4 ps at most (runs/lagk/typ500_pump against runs/lagk/typ500_loop). The pump kicks vbn every cycle in the loop, but not in a way that depends on the step.
- The bias lag's timing. The model moves the lag on at each cell0 entry with vctrl as it stands then, and we tried the vctrl of the last launch instead, so that a down pulse ending at the launch would not count for the whole period before it. Near lock the step cycle's pulse falls after the entry, so nothing changed (1.027 again), while the release transient of model_errors then met the reduced fit's half-period guard. It was taken out.

### The tail of the edge ahead

The lag deck holds vctrl where the settled line is 43 ps (fast) to 58 ps (typical) longer than the period, so the head of each edge overlaps the tail of the one ahead, and its phase steps start from that overlap. In the loop the two meet within a few ps. The step's own cycle shows the change of the edge in flight directly: at fast the transistors' e in that cycle lies about 7.3 ps above the step for T/8 and 7.6 ps for T/16, where the deck gives 9.9 and 5.4 ps.

We ran the deck at fast with refclk at 489.4 MHz, so that the period equals the held delay (runs/lagk/fast_gap0b, e = -1.7 ps as in the loop). The edge in flight then moved by 8.3 ps for T/8 and 7.7 ps for T/16, and the next edge by 10.7 and 7.3 ps. The in-flight change saturates within T/16 once the edges start apart, which matches the transistors' own cycle. With these keys the fast model gave 19.23 % and a first reaction of 1.432 (runs/offline/fast500), so the keys at the lock's spacing do not explain the first reaction, and the deck cannot know its held delay before it runs. They are not kept.

### First reaction at fast

At fast and 500 MHz the transistors' first reaction hardly depends on the step: 13.9 ps after T/8 and 13.5 ps after T/16 (runs/model2). The model gives 19.1 and 10.9 ps, of which the changes of the edge give 10.0 and 6.3 ps and the pump through the bias lag the rest. No measured change of the edge gives a pump share that grows as the step halves, so the first reaction at fast stays open. The next step is to read the line's delay cell by cell in the loop's own step cycle.

## Settling past the bias ring at T/100

### What we saw

At fast and 600 MHz the bench as it was (T/50, trtol 14, lock check from cycle 18 to 34) gave the figure of the clean-clone CI run again, 3.58 ps over the lock check and 262.8 percent of the first reaction's room (runs/noise0_fast_6e8, schematic). e jumped by up to 2.5 ps from one cycle to the next, with lone cycles at -3.7 and -3.5 ps. Cubic interpolation of the crossings instead of linear moved the spread only to 3.24 ps on the same data, so the scatter is in the simulation and not in the measurement.

### Cause

We cut the same deck to 50.5 cycles without the step and ran it at T/100 (trtol 14) and at T/200 (ngspice's default tolerance) in direct ngspice runs side by side, schematic (runs/study_fast_6e8/t100_long and t200_long). Both show the same ring, which the T/50 run hides under its scatter:

| Cycle | 17 | 21 | 25 | 30 | 34 | 38 | 42 to 50 |
|---|---|---|---|---|---|---|---|
| e at T/100 (ps) | -3.85 | -1.61 | -3.03 | -2.51 | -2.78 | -2.65 | -2.68 to -2.72 |
| e at T/200 (ps) | -3.96 | -1.62 | -3.12 | -2.56 | -2.78 | -2.72 | -2.73 to -2.80 |

The ring has a period of about 10 cycles and dies out near cycle 42. The two steps agree within 0.1 ps through it, so it is the loop's own settling with the bias lag and not a numerical effect. The lock check from cycle 18 lay inside it. The first-order decay that placed the check (1 - 7g/8 a cycle, from 30 ps down to 1 ps) reaches 1 ps after 16 cycles, while the transistors need about 40. The model with its fitted lag settles faster than the transistors as well, to 0.05 ps after 32 cycles from the same start.

At T/100 every step sat at the maximum (no rejected point) and each point took 4.5 Newton iterations. The T/200 run took 10,714 points and 477 s of analysis against 5,666 points and 310 s at T/100 for the same 50.5 cycles.

A second, smaller fault showed at typical and 600 MHz once the ring was gone. From cycle 61 on, e jumped by 0.1 ps in every third cycle. refclk's PWL times were written with seven digits, which leaves steps of 0.1 ps once t passes 100 ns, and at 600 MHz the rounding of k T repeats every three cycles. The 400 and 500 MHz periods are exact in seven digits and were not affected.

### Attempts

Each run is one bench point (schematic, `signoff sim` on two cores, beside one other run).

| Attempt | Run | Lock check | Time points | cpu_s | Spread | Share of the first reaction's room |
|---|---|---|---|---|---|---|
| T/50, trtol 14, the bench as it was | runs/noise0_fast_6e8 | cycles 18 to 34 | 4,084 | 240 | 3.58 ps | 262.8 % |
| 1: T/100, check once the first-order decay reaches 0.02 ps | runs/noise1_fast_6e8 | 38 to 54 | 9,026 | 457 | 0.067 ps | 5.45 % |
| 2: T/100, the same down to 0.01 ps | runs/noise2_fast_6e8 | 41 to 57 | 9,362 | 448 | 0.040 ps | 3.25 % |
| 3: start and settling runs at T/100, start run to 0.02 ps (fast, 500 MHz) | runs/noise1_fast_5e8 | 8 to 16 of the settling run | start 4,380, settling 7,572, window 7,329 | 960 | 0.041 ps | 2.73 % |
| 4: as 2 at typical and 600 MHz | runs/noise2_typical_6e8 | 55 to 71 | 11,938 | 525 | 0.106 ps | 7.66 % |
| 5: as 4 with refclk's PWL times in ten digits | runs/noise3_typical_6e8 | 55 to 71 | 11,938 | 556 | 0.010 ps | 0.72 % |
| 6: as 3 and 5 at typical and 500 MHz, start run to 0.01 ps | runs/noise3_typical_5e8 | 10 to 18 of the settling run | start 6,284, settling 9,364, window 7,753 | 1,095 | 0.138 ps | 9.31 % |
| 7: settling run from the preset beside the start run (typical, 500 MHz) | runs/noise4_typical_5e8 | 56 to 64 | start 6,284, settling 14,516, window 7,753 | 1,342 | 0.014 ps | 0.92 % |
| 8: as 2 at fast and 400 MHz | runs/noise5_fast_4e8 | 36 to 52 | 8,431 | 458 | 0.024 ps | 1.35 % |
| 9: as 5 at slow and 600 MHz | runs/noise5_slow_6e8 | 81 to 97 | 16,978 | 744 | 0.031 ps | 1.77 % |

In attempt 1 the first two cycles of the check still carried the ring's tail (-2.651 and -2.657 ps against -2.68 to -2.72 ps after them). Attempt 4 had settled to 0.03 ps by cycle 45, and the rest of its spread was the PWL rounding above, which attempt 5 removed. At fast and 500 MHz the window run's lock check moved by 0.14 ps, 0.3 percent of the static phase error's room. The earlier figure there was 125.6 percent.

In attempt 6 the start run ended settled at -4.56 ps within 0.01 ps over its last 14 cycles. The restarted settling run began at -4.08 ps, rang down to -5.25 ps and was still drifting by 0.025 ps a cycle through its check (-4.31 to -4.41 ps). The window run rang in the same way from -4.49 ps. The restart does not carry the whole state, because the ladder nodes and the driven nodes are left to the operating point, and the kick of about 1 ps starts another bias ring. At fast it had died out in time (attempt 3), at typical it had not. In attempt 7 the settling run no longer restarts. It settles from the preset beside the start run, as the 400 and 600 MHz points do, and only the window run goes on from the start run's state. Its check then moved by 0.014 ps (0.92 percent). The window run's check still moves by 0.26 ps after the restart, which is 0.5 percent of the static phase error's room.

### Fix

- Every start and settling run takes T/100 (with trtol 14, which no longer shortens any step).
- A run from the preset starts its lock check, or stops in the case of the 500 MHz start run, once the first-order decay from the preset error would be down to 0.01 ps in place of 1 ps. This is a count of cycles fixed before the run, 41 at fast and 600 MHz against 18 before.
- At 500 MHz the settling run goes from the preset beside the start run, and the window run follows the start run. The chain of runs is about as long as before, because the start run and the window run together take about as many time points as the settling run.
- refclk's PWL times are written with ten digits.

tests/test_loop_run.py replays the ring of attempt 1 (tests/cases/loop_ring_fast_600.txt) through the lock check. The check that the timeline now places leaves 3.2 percent of the room, and the one placed by the decay to 1 ps leaves 134 percent. Another test holds the reference edges on the period grid after 100 ns.

### Effect on the judged figures

The finer step and the later check moved the transistors' reaction to the step as well. The model's side was not changed.

| Point and step | Run | model_error_pct | model_error_second_pct | first_reaction (transistors' first reaction) |
|---|---|---|---|---|
| fast, 400 MHz, T/100, check from cycle 36 | runs/noise5_fast_4e8 | 10.17 % | | 1.255 (17.86 ps) |
| slow, 600 MHz, T/100, check from cycle 81 | runs/noise5_slow_6e8 | 12.32 % | | 0.965 (17.38 ps) |
| fast, 600 MHz, T/50 | runs/noise0_fast_6e8 | 13.09 % | | 1.221 (13.61 ps) |
| fast, 600 MHz, T/100 | runs/noise2_fast_6e8 | 12.68 % | | 1.352 (12.29 ps) |
| fast, 500 MHz, T/50 | clean-clone CI | | 20.79 % | 1.425 |
| fast, 500 MHz, T/100 | runs/noise1_fast_5e8 | 10.14 % | 29.98 % | 1.307 (15.13 ps) |
| typical, 600 MHz, T/50 | clean-clone CI | | | 1.190 |
| typical, 600 MHz, T/100 | runs/noise3_typical_6e8 | 18.40 % | | 1.094 (13.78 ps) |
| typical, 500 MHz, T/50 | clean-clone CI | | 21.98 % | 1.050 |
| typical, 500 MHz, T/100, restarted | runs/noise3_typical_5e8 | 15.21 % | 17.61 % | 1.127 (14.80 ps) |
| typical, 500 MHz, T/100, from the preset | runs/noise4_typical_5e8 | 14.81 % | 17.66 % | 1.119 (14.90 ps) |

### Not run

Slow 400 and 500 MHz and typical 400 MHz were not run with these settings, and fast 500 MHz was not run with its settling run from the preset. From the committed fits the nine points plan about 142,000 time points in all their runs against about 71,500 before, most at the slow corner, where the decay to 0.01 ps takes 63 to 81 cycles. The note on CI time gives the cost.
