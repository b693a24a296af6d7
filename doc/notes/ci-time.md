# CI time

## What happened

CI's run of `signoff run signoff/hilat.toml` took longer than the 60 minutes that CI allows this project on eight cores, with 30 as the aim.

| Attempt | Change | .ci/run on a clean clone |
|---|---|---|
| 1 | loop points start from a preset vctrl, cheaper block fits in the model bench (the notes on the preset start and on the model bench's run time) | 95 minutes, before the change (CI run of the commit that damped the pump's matching loop); the rehearsal of the changed tree was cut off before its end |
| 2 | every loop point settles and takes the T/8 step at T/50, the 500 MHz window run at T/200 beside it (the note on the window run) | 79.5 minutes (clean-clone run of the commit that split the loop runs) |
| 3a | benches run their independent decks side by side: the model bench's blocks as soon as their inputs are known, the bands that the search can try beside pcmp in the reduced fit and the release bench, the line bench's bands and drift points at once | 62.7 minutes: spec 49.3, faults 13.3 (clean-clone run of the commit that ran the decks side by side) |
| 3b | at 500 MHz a start run settles from the preset and the settling and window runs restart from its state (second fix in the note on the window run); the model bench splits each band's line levels into two decks, starts the clamp beside the thresholds and computes the model's figures beside the jitter estimate | 53.9 minutes: spec 42.0, faults 11.8 (clean-clone run of the commit that restarts the 500 MHz runs from a start run's state) |
| 4 | none: the detector's blind-time and mismatch runs of the spe bench, the release bench at three frequencies with three mismatch samples, the buffer bench's lock point search in every sample, the cell bench's comparison cells and the model's jitter by source were added | 87.7 minutes (5,264 s; CI run of the commit that merged the blind-time bench, the spe spread samples and the release bench over frequency), over the 60 allowed; no per-stage split was kept |
| 5 | the release and buffer benches take the band and lock point from the committed fits, the model bench's pulse, pump, blind-time and lag decks are shorter, the spe deck runs on KLU without the direct operating-point attempt; the loop bench gained a second step at 500 MHz and T/100 at 400 MHz, the line bench its temperature ends | 33.7 minutes: spec 27.1, faults 6.5 (clean-clone run of the commit that lists the longer runs in the README); the loop points took 252 to 878 s of CPU each; the next commit, whose buffer bench searches off the corners, took 36.3 minutes (spec 28.6, faults 7.5) with the same figures |
| 6 | the loop bench's start and settling runs at T/100 with the lock check after the bias ring, and the 500 MHz settling run from the preset beside the start run; the lag deck takes a T/16 step as well | 42.6 minutes: spec 36.1, faults 6.4 (clean-clone run of the commit that settles the loop points at T/100); the loop points took 444 to 1,713 s of CPU each, the slow 500 MHz point the most |
| 7 | none: pcmp's band 0 race doubles the pcmp deck in every fit and release search, and the line bench runs every band's clamp level and band 0's slow end at each temperature and supply end for the kept reach | 51.3 minutes: spec 43.0, faults 8.1, 366 CPU-minutes (clean-clone run of the commit that records the cold transistor loop); the unchanged transistor runs took 12 to 20 percent more CPU than in attempt 6, and the line bench 464 to 638 s of CPU at 463 to 530 s from start to end |

## Where the time went in attempt 2

Minutes from the start of the spec check, read from the run folders' file times. signoff starts the benches in the order of the rows of the locked limits, eight at a time. The line and model rows come first, so six of the first eight jobs were line and model benches, and the loop points queued behind them.

| Jobs | Start | End | Each |
|---|---|---|---|
| line bench, three corners | 0 | 14.6 to 18.9 | 14.6 to 18.9 |
| model bench, three corners (four ngspice threads each at most) | 0 | 14.6 to 16.5 | 14.6 to 16.5 |
| loop, typical 400 and 500 MHz | 0 | 27.3, 35.1 | 27.3, 35.1 |
| loop, the seven other points | 14.6 to 27.3 | 36.2 to 48.6 | 20.1 to 31.5 (slow 500 MHz) |
| buffer (twelve samples), cell, interp, divider, logic | 35.1 to 47.0 | 37.0 to 47.9 | 0.1 to 2.6 |
| limiter, spe (six runs) | 47.0 to 50.4 | 50.4 to 53.3 | 2.6 to 5.3 |
| release, three corners | 50.4 to 50.6 | 55.2 to 57.9 | 4.8 to 7.3 |

The spec check took 58 minutes, with the machine loaded to between 9 and 13 runnable jobs for its first 45. The faults took 21 more: signoff reruns a fault's row at every corner two jobs at a time, and lf_units reruns the model bench, which took about ten minutes a corner (levels 15 s, clamp 30 s, the four bands of the line side by side 175 s, the pulse gains 52 s after them, then the lag deck beside the random-jitter estimate 280 s), in two rounds. cp_sink_finger (six spe runs) and logic_lock_window ended inside that time.

## Where the time went in attempt 3

Minutes from the start of the spec check in the run of attempt 3b, read in the same way.

| Jobs | Start | End | Each |
|---|---|---|---|
| line bench, three corners (bands and drift points side by side) | 0 | 8.5 to 10.2 | 8.5 to 10.2 |
| model bench, three corners (up to eight ngspice threads each) | 0 | 13.0 to 14.5 | 13.0 to 14.5 |
| loop, typical 400 and 500 MHz | 0 | 23.8, 27.7 | 23.8, 27.7 |
| loop, the seven other points | 8.5 to 23.8 | 24.7 to 37.1 | 13.3 to 21.1 (slow 500 MHz) |
| buffer (twelve samples), cell, interp, divider, logic | 24.6 to 33.7 | 26.1 to 34.7 | under 2.6 |
| limiter, spe (six runs) | 33.7 to 36.5 | 36.0 to 39.0 | under 4 |
| release, three corners | 36.6 to 37.1 | 40.4 to 42.0 | 3.8 to 4.9 |

The load average reached 39 while the line and model benches ran, because each runs its decks side by side, and stayed between 9 and 14 until the loop points ended at 37 minutes. A 500 MHz point took 1,050 to 1,214 s of CPU in its three transistor runs and a 400 or 600 MHz point 451 to 543 s, against about 1,650 to 1,950 and 540 to 710 before. The faults took 11.8 minutes: lf_units reruns the model bench at two corners at once (6.6 minutes, beside cp_sink_finger's spe runs) and then at the third (about 5.2 minutes).

## The line bench's temperature ends

The line bench now also runs band 0's clamp level and band 3's slow end at -40 and 125 C and 1.14
and 1.26 V, and the bands that the search asks for at each temperature end. Its trips come from a
deck of vmon and rbias alone (5 s against 23 s with the line), the operating points skip the direct
iteration that never converged (about 5 percent), and the decks stop after 3.8 cycles (3.2 for decks
of clamp levels) instead of 4.2.
On this machine under other runs' load, with two decks side by side, a corner took 638 / 828 / 772 s
of CPU at slow / typical / fast, against 498 s at slow without the ends. It has not been timed in CI;
scaled by its CPU time from the last clean-clone run (8.5 to 10.2 minutes) it would take about 11
minutes at slow and up to 17 at typical, over the 12 minutes a corner that it should stay under.

## What is left to try

CI is within its 60 minutes and misses its aim of 30. The cuts of attempt 5 save only part of what attempt 4 spent (the release, buffer, model and spe benches together about 30 CPU-minutes, measured one bench at a time), so much of the drop from 87.7 to 33.7 minutes may come from the load of the machine that ran attempt 4, which was not recorded.

- The fault stage is two rounds of the model bench. Its longest chain after the fit is the jitter estimate's nominal line run and its kicks, one after the other (about 200 s), beside the lag deck (about 190 s).
- The 400 and 600 MHz points still settle from the preset in one run of 54.5 to 106.5 cycles at T/50.
- The release bench still comes last and its release run takes about three minutes.

## Rows added for the detector's blind time and the mismatch spread

Each figure is the CPU time of one run on a shared machine (schematic, `signoff sim -j 2` on two
cores, or `-j 1` with HILAT_DECKS=1 for the release bench).

| Bench | Runs | CPU each | In all |
|---|---|---|---|
| spe, bands 0 and 3 at three corners (the deck now runs to 15.6 ns) | 6 | 167 to 196 s | about 18 minutes |
| spe, ten mismatch samples at slow, range ends left out | 10 | 94 to 121 s | about 18 minutes |
| release, 400 / 500 / 600 MHz at slow, 6 cycles after the release at T/50 | 3 | 256 / 232 / 179 s | |
| release, 400 / 500 / 600 MHz at typical and fast, 5 cycles at T/40 | 6 | 227 to 322 s | |
| release, three mismatch samples at slow and 600 MHz, 5 cycles at T/40 | 3 | 213 to 421 s | |
| buffer, two samples a corner with the lock point search | 6 | about 194 s | about 39 minutes for twelve |

The spe bench stays within its 45 CPU-minutes. The release bench at three frequencies, every corner,
with the three samples comes to about 56 CPU-minutes (3,353 s) against the 40 planned. A run at
typical spends about 55 s in the comparator's offset search (fit_pcmp.sp, 144 to 218 s in the
mismatch samples), 62 s in the three clamped band decks that the search may ask for, 26 s in the
clamp and vmon levels before and after, and 156 s in the release deck itself. Going from 50 to 40
steps a cycle did not cut the release deck's time points (679 at typical and 500 MHz, against 667 at
slow with 50 steps), since the solver's own step control sets them.

## Band and lock point from the committed fits

The model bench holds the committed fits to the circuits in every CI run, within 3 ps on a band's clamped delay, 1 ps on pcmp's offset and 2 mV on the levels. The release and buffer benches found the same band again on transistors in every run, so they now take it from the fit of their corner.

- A release run without mismatch applies the logic's band rule to the committed fit's clamped delays and pcmp offset, and no longer runs fit_pcmp.sp or the clamped band decks. The held clamp level and vmon's trips still come from the circuit at the run's supply, because the margin row is a difference of circuit levels. The run prints the fit that it used and the circuit's clamp level beside the fit's.
- Mismatch samples keep their own search, because mismatch moves pcmp's offset and the levels. So does a run at another supply or temperature than the corner's own, and `--search` forces it.
- The buffer bench takes its band and vctrl from benches/buffer_lock.inc. `python3 -m hilat.committed` writes it from the committed fits: the band that the logic's rule picks at 400, 500 and 600 MHz, and the vctrl at which that band's fitted delay is one period. Where no entry matches its supply, temperature and frequency, as at the other temperature end in `make temp-ends`, the deck searches the band and vctrl on its own transistors as before (typical at 125 C: band 2, duty 48.9 to 50.3 percent over two samples, `signoff sim --samples 2`). A test fails when the include no longer matches the fits, and `make fits` writes it again.

The runs below were made on one core of this machine, before and after the change (schematic, `signoff sim -j 1 signoff/hilat.toml BENCH --corner C`, HILAT_DECKS=1 for the release bench). The release figures are each run's cpu_s, and the buffer figures the user time of the whole `signoff sim`.

| Bench | Runs | Before | After |
|---|---|---|---|
| release, slow, 600 MHz | 1 | 83.1 s | 52.2 s (48.8 s in a second run) |
| release, nine runs without mismatch | 9 | 944 s (83 to 134 s a run) | 540 s (48 to 78 s a run) |
| release, three mismatch samples at slow and 600 MHz (unchanged) | 3 | | 340 s (79 to 132 s a sample) |
| buffer, slow, four mismatch samples | 4 | 318 s | 142 s |
| buffer, twelve samples at three corners | 12 | 1,022 s (65 to 89 s a sample) | 428 s (34 to 38 s a sample) |

At slow and 600 MHz the release run spent 17 s in fit_pcmp.sp and 5 s in each of the four clamped band decks (band 3 runs ahead of the search, although it is not asked for at 600 MHz), against 36 s in the release deck and 5 s for each of the two level decks. The release bench as CI runs it now takes about 880 s (14.7 CPU-minutes) on this machine, against about 1,285 s before. The 56 CPU-minutes in the table above were measured on a shared machine, some of them with the earlier step settings, so only the ratio compares.

The nine release runs kept their band, and every row figure (vfast_margin_mv, flags_clear, first_pairing) is the same to the last printed digit. Only the printed pcmp_offset_ps, pcmp_threshold_ns and clamped_delay_ns changed, since they are now the fit's.

In the buffer bench the lock point is now the corner's and no longer each sample's. The fit's vctrl is 37 to 59 mV above the one that the search found at slow and 600 MHz, and 41 to 63 mV above it at typical, because the bench's line is faster than the fitted line of the whole top (band 0's clamped delay at slow was 1.4237 ns in the bench's search, against 1.4534 ns in the fit). At fast the search kept band 2 in three of the four samples, and the fit gives band 1, as the release bench's search on the whole top does too. The duty figures moved by 0.054 points at most:

| Corner | duty_min_pct, before | after | duty_max_pct, before | after |
|---|---|---|---|---|
| slow | 48.559 to 49.210 | 48.558 to 49.198 | 50.118 to 50.361 | 50.116 to 50.311 |
| typical | 49.226 to 49.613 | 49.237 to 49.623 | 50.409 to 50.543 | 50.397 to 50.518 |
| fast | 49.300 to 49.529 | 49.312 to 49.525 | 50.169 to 50.298 | 50.181 to 50.271 |

The committed fits predate the stacked-diode range reference. At slow the held clamp level is 0.7687 V on the circuit against 0.7936 V in the fit, and the clamped delays at 600 MHz are 1.4320, 1.5472 and 1.6612 ns (bands 0 to 2) against the fit's 1.4534, 1.5714 and 1.6859 ns. Band 3 at typical is 1.6539 ns against 1.6871 ns, and band 1 at fast 1.3796 ns against 1.4241 ns. The fit-gap rows of the model bench will catch it. Every band stayed the same, because each clamped delay that the search asks for lies at least 21 ps from pcmp's threshold in the fits and 12 ps on the circuits (band 3 at slow and 500 MHz). The fits must be made again with `make fits`, followed by `python3 -m hilat.committed`, and the buffer and release figures checked once more.

## The spe bench's transient

The spe bench runs 22 times in CI (bands 0 and 3 at three corners, ten mismatch samples at slow and
the six runs of the fault cp_sink_finger). Its transient, `tran 5p 15.6n`, takes the 5 ps print step
as its maximum step, so 3,120 of its 3,338 time points lie on that grid and the rest follow the
sources' breakpoints. No point is rejected and the transient needs about three Newton iterations a
point. Loading the transistor models takes about 85 percent of the analysis time and the sparse
solver's factoring 6 to 9 percent.

A longer maximum step moves the parts by more than the 0.05 ps that we allow, because the crossings
that the measurements read fall at other places on the coarser grid. The table gives the largest
change of any part or sum (detector net pulse, pump net charge over its current at the middle and
both ends of the lock range, skew, spe_sum_ps and spe_parts_range_ps) against the 5 ps deck.
These are direct ngspice runs, one a core, of the decks that `signoff sim` wrote (schematic).
Samples 3 to 10 are sample 2's deck with its seed changed.

| Maximum step | Time points | Runs compared | Largest change of a part | Blind time |
|---|---|---|---|---|
| 6 ps | 2,808 | slow, typical, fast, both bands; samples 1 to 10 | 0.071 ps (worst of the range, typical, band 3) | 0.18 ps |
| 7 ps | 2,435 | slow and fast, both bands; samples 1 and 2 | 0.062 ps (sum, sample 1) | 0.32 ps |
| 7.5 ps | 2,313 | the same | 0.066 ps (sum, sample 2) | 0.34 ps |
| 8 ps | 2,166 | slow, band 0 | 0.083 ps | 0.35 ps |
| 10 ps | 1,783 | slow, band 0 | 0.078 ps | 0.55 ps |
| 20 ps | 1,006 | slow, band 0 | 0.75 ps | 2.64 ps |
| 20 ps, trtol 1 | 1,091 | slow, band 0 | 0.48 ps, and the sum changes sign | 2.36 ps |
| 50 ps, trtol 1 | 1,036 | slow, band 0 | 0.32 ps | 3.48 ps |

The 6 ps step would save about 15 percent. It stays within 0.05 ps in 13 of the 16 runs, misses in
typical band 3 and samples 7 and 9, and takes spe_parts_range at fast in band 0 from 0.978 to
1.007 ps, across its limit. So the deck keeps its 5 ps step and its 15.6 ns stop. The stop can't
come much earlier, because ref's arm is back at 15.01 ns at slow and the arm's lowest level is read
up to 15.6 ns. Stopping at 15.3 ns would save about 2 percent.

What we kept is a change of solver on the same grid. The deck now sets `option klu noopiter`. KLU
factors the matrix in 1.5 to 2.9 s against 2.8 to 7.2 s, and noopiter goes straight to gmin stepping,
because the direct operating point never converges in this deck (about 100 iterations saved). The
time points and the transient's iterations are unchanged, and every printed figure is the same to all
ten digits at slow, typical and fast in both bands and in samples 1 and 2.

| Run (direct ngspice, one core each) | CPU before | CPU after |
|---|---|---|
| slow, band 0 (two pairs) | 85.5 / 82.0 s | 83.4 / 72.8 s |
| slow, band 3 | 80.9 s | 78.0 s |
| fast, band 0 | 87.1 s | 75.9 s |
| fast, band 3 | 75.5 s | 72.3 s |
| slow, sample 1 | 53.3 s | 53.3 s |
| slow, sample 2 | 52.0 s | 46.7 s |
| all seven | 516 s | 482 s (7 percent less) |

Each pair ran side by side on a shared machine, so a single pair can be off by 10 percent. The
factor time, which moves little with the load, puts the saving at about 5 percent, or about
3 CPU-minutes of the spe bench's 55 in CI.

The figures before and after come from `signoff sim signoff/hilat.toml spe` at slow and fast with
`--samples 0` and at slow with `--samples 2`, on two or four cores, and after the change also at
typical (schematic, band 0 and the middle of the lock range only for the samples):

| Run | Detector net pulse | Pump net charge over current | mon0 to mon8 skew | Sum | Worst of the range | Blind time |
|---|---|---|---|---|---|---|
| slow, band 0 | -0.211 ps | 0.339 ps | 0 ps | 0.128 ps | 5.018 ps | 1054.46 ps |
| slow, band 3 | -0.124 ps | 0.815 ps | 0 ps | 0.691 ps | 5.735 ps | 1054.08 ps |
| typical, band 0 | -0.131 ps | -0.376 ps | 0 ps | -0.507 ps | 1.239 ps | 755.94 ps |
| typical, band 3 | -0.066 ps | 0.542 ps | 0 ps | 0.476 ps | 1.249 ps | 757.42 ps |
| fast, band 0 | -0.142 ps | 0.131 ps | 0 ps | -0.011 ps | 0.978 ps | 549.16 ps |
| fast, band 3 | -0.070 ps | 0.436 ps | 0 ps | 0.366 ps | 0.678 ps | 549.27 ps |
| slow, sample 1 | -2.709 ps | -2.626 ps | -11.783 ps | -17.118 ps | | 1059.28 ps |
| slow, sample 2 | 9.438 ps | 6.108 ps | 3.859 ps | 19.405 ps | | 1049.25 ps |

The typical runs before the change were direct ngspice runs of the decks written for the runs after
it, with the option line taken out. The ten-sample run was not repeated through signoff.

## The loop points at T/100

The loop bench's start and settling runs now take T/100 and hold their lock check once the bias ring has died out, and the 500 MHz settling run goes from the preset beside the start run (the note 'Loop bench: numerical noise, a second step and the first reaction'). Each figure is cpu_s of one bench run on two cores of this machine beside one other run (schematic).

| Point | Before | After | Runs |
|---|---|---|---|
| fast, 400 MHz | 6,284 points, 295 s (the note on the loop's run time) | 8,431 points, 458 s | runs/noise5_fast_4e8 |
| fast, 600 MHz | 4,084 points, 240 s | 9,362 points, 448 s | runs/noise0_fast_6e8, runs/noise2_fast_6e8 |
| slow, 600 MHz | 252 to 488 s in clean-clone CI | 16,978 points, 744 s | runs/noise5_slow_6e8 |
| typical, 600 MHz | not run | 11,938 points, 556 s | runs/noise3_typical_6e8 |
| fast, 500 MHz, settling run restarted | 739 s in clean-clone CI | 19,281 points, 960 s | runs/noise1_fast_5e8 |
| typical, 500 MHz, settling run restarted | 748 s in clean-clone CI | 23,401 points, 1,095 s | runs/noise3_typical_5e8 |
| typical, 500 MHz, settling run from the preset | 748 s in clean-clone CI | 28,553 points, 1,342 s | runs/noise4_typical_5e8 |

At typical and 500 MHz the bench took 837 s from start to end with the settling run from the preset, against 1,082 s with it restarted, because the start and window runs together are no longer than the settling run. A time point at T/100 costs 44 to 50 ms here. From the committed fits the nine points plan about 142,000 time points in all their runs against about 71,500 before. At 48 ms a point we estimate the loop bench's transistor runs at about 6,800 s of CPU, against 3,900 to 5,300 s in the last clean-clone run (its 500 MHz points took 739 to 878 s and the others 252 to 488 s). The slow 500 MHz point stays the longest chain, with about 870 s of transistor runs after its fit (the settling run from the preset, 33,650 points in its three runs), so CI may grow by several minutes. In the clean-clone run of the commit that settles the loop points at T/100 the nine points took 444 to 1,713 s of CPU (the slow 500 MHz point the most, 37,253 time points) and CI took 42.6 minutes, spec 36.1 and faults 6.4, against 38.0 before.
