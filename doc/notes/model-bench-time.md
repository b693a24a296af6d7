# Model bench and reduced fit run time

The model bench fits the phase-domain model to block simulations of the schematic at one corner, and every loop point runs a reduced fit of its own before the transistor run. Both repeat the same kinds of deck, and none of them shares results with another bench. At the slow corner the model bench took 1,206 s of CPU (20.1 core-minutes, runs/model_before_slow) and the reduced fit at 500 MHz took 323 s (runs/lockpoint_before).

## Where the time went

Every figure below is from the slow corner, on the schematic, on a machine that other jobs loaded to between four and eight busy cores. The CPU time of one deck moved by up to 25 % between runs with the same number of time points (isf_nominal.sp took 1,013 points and 102 s in one run and 129 s in the next), so the time points and the races are the firmer measure.

| Deck | Runs | Before |
|---|---|---|
| line.sp, 6 levels in each band | 4 | about 125 s each, 18 to 20 s a level, of which about 2.4 s is the operating point |
| fit_pcmp.sp | 1 | 9 races of about 14 s, each from its own operating point |
| fit_lag.sp | 1 | 2,556 points, about 100 s |
| isf_kicks.sp, 32 kicks over 18 cycles | 1 | 2,638 points, 157 s |
| isf_nominal.sp | 1 | 1,013 points, 102 s |
| noise_pump.sp | 1 | 63 s, of which 8 s is the transient |
| fit_levels.sp | 1 | 17 s, almost all in a 1 mV sweep of 1,141 points |
| the others (clamp, release, pump currents, cell, rail and buffer noise) | 6 | about 80 s together |

In the reduced fit the lag deck took 105 s, the seven pcmp races 102 s, five line levels 82 s, and the levels and pump decks 35 s.

Each of the five operating points in noise_pump.sp failed dynamic and true gmin stepping before source stepping found it, at about 11 s each. ngspice also saved every node of the line at every time point, although each deck writes out at most 20 of them.

## What we changed

- noise_pump.sp sets `option noopiter gminsteps=0`, so each operating point goes straight to source stepping. The deck now takes about 12 s, and its noise densities moved by under 0.02 %.
- line.sp, fit_lag.sp, isf_nominal.sp and isf_kicks.sp save only the nodes that they write out. This cut a line level by about 13 %, with the same delays to the last printed digit.
- fit_levels.sp finds each trip in a 20 mV sweep and then places it with a 1 mV sweep across the nearest 60 mV. The trips are the same to the last printed digit. vmon has no hysteresis, so the short sweep starts on the right branch.
- fit_pcmp.sp starts its halving in a bracket from -3.125 to 1.5625 ps, the cell of the -200 to 100 ps sweep six halvings deep that holds zero. pcmp's threshold has been inside it at every corner. An end of the bracket is raced only when the last bracket still touches it, and where that race gives the other answer the halving goes on out to the end of the sweep. Inside the bracket the result is the same as that of the plain halving. A full fit now takes 3 races instead of 9, and the reduced fit 2 instead of 7.
- isf_kicks.sp takes 20 kicks over 10 cycles instead of 32 over 16, and noise_cell.sp holds 10 bias points. This is the low end of the 20 to 50 kicks in the plan. The deck took 1,798 points instead of 2,638.
- hilat/jitter.py runs noise_pump.sp beside isf_nominal.sp, and the rail and buffer noise beside isf_kicks.sp, one ngspice thread each. This saves wall time only.

## Results

The runs below are at the slow corner on the schematic, with three block simulations side by side.

| Figure | Before | After | Limit |
|---|---|---|---|
| CPU of the model bench (s, user and system) | 1,206 | 920 | |
| fit_cpu_s | 1164.5 | 889.1 | |
| pcmp races and time points | 9, 4,365 | 3, 1,521 | |
| CPU of the reduced fit at 500 MHz (s) | 323 | 236 | |
| bw_ratio | 0.04821 | 0.04821 | 2 % |
| lock_time_400_us | 1.1791 | 1.1791 | 5 % |
| lock_time_600_us | 1.0460 | 1.0460 | 5 % |
| rj_ps | 1.4239 | 1.4378 | 3 % |
| rj_cell_thermal_ps | 0.8845 | 0.9064 | |
| pcmp_offset_ps | 0.68 | 0.68 | 1 ps |
| largest change of a fitted line delay (ps) | | 0.000 | 1 ps |
| lag_tau_ns, trim_period_ns, trim_damping, trim_share | 0.556, 13.26, 0.832, 0.976 | the same | 5 % |

The model bench runs are runs/model_before_slow and runs/model_final_slow, and the reduced fits are runs/lockpoint_before and runs/lockpoint_after. runs/model_after_slow is an earlier run with 5 pcmp races instead of 3 and the same figures. It took 1,068 s, and the two races account for only about 30 s of the difference, so the load on the machine moves the CPU time by about 10 %. The line bench gave the same figures before and after (runs/line_before and runs/line_after). Only the random-jitter estimate moved, by 1.0 %, because the kicks sample the cell's sensitivity at 10 phases instead of 16.

At typical and fast the model bench took 1,125 s and 1,165 s (runs/model_after_typical and runs/model_after_fast). pcmp's threshold sat inside the bracket there too (0.10 and 0.68 ps), so each took 3 races. No run of the unchanged tree at those corners was made on the present pump.

## What was left

The line levels still cost about 110 s a band in the full fit, and the lag deck costs about 95 s of the 236 s reduced fit. The lag deck's 24 settling cycles are kept for the reasons in the note on the lag fit's time. A T/40 step instead of T/50 saved only 7 % of its points and moved the lag keys by up to 1.7 % (runs/exp/lag40), so we kept T/50. Each line level could stop about 1.5 ns earlier at 400 MHz, but a level whose edge does not reach tap7 in time is left out of the curve without an error, so we kept the line bench's run length.

## Blind-time deck and the estimate's shaping

The model bench now also runs fit_blind.sp, the detector's blind time (the note on the detector blind time in the model). It is queued behind the line levels and takes about 20 to 45 s of one core when run alone (development runs at the three corners), against about 1,150 s for the whole bench. The random-jitter estimate's decks still run beside the lag deck, and the shaping by the model's loop with the fitted lag, done once both have ended, takes well under a second.

`python3 -m hilat.model --corner slow --dir runs/model_slow`, pinned to one core with every deck sharing it, took 1,149 s of CPU and 1,164 s from start to end (fit_cpu_s = 1148.3). The blind deck took 191.6 s of wall time there beside seven others. Its figures and the committed slow fit agree exactly (every fit_gap figure 0). Under `signoff sim` the same bench on a core that another job loaded did not end within the bench's 30 minutes (887 s of CPU in 1,801 s), which says nothing of CI, where the bench has the machine's cores to spread its decks over.

## Typical corner with the stacked range reference

We timed the model bench deck by deck at typical after rbias moved to the range reference of two stacked diodes. Each run below is `python3 -m hilat.model --corner typical` pinned to two cores (`taskset -c 6,7`), with up to eight decks sharing them, on the schematic. Other jobs ran on the machine's other cores. The CPU time of one deck moved by up to 11 % between runs with the same time points (isf_nominal.sp took 59.7 and 66.4 s for 1,349 points), so the time points are the firmer measure. The wall times are those of decks that shared two cores with up to seven others.

The bench as it stood stopped in the random-jitter estimate (see the note 'Jitter estimate refused at typical: line not settled'). The column before is therefore runs/model_before12_typical, the same tree with only the estimate's nominal line run lengthened to twelve cycles, and the column after is runs/model_final_typical.

| Deck | Runs | Time points before | Time points after | CPU before (s) | CPU after (s) | Wall after (s) |
|---|---|---|---|---|---|---|
| line.sp, 3 levels a deck | 8 | 1,017 to 1,052 | 820 to 924 | 210.4 | 182.6 | 79 to 96 |
| fit_lag.sp | 1 | 4,193 | 4,025 | 80.9 | 73.0 | 86.3 |
| fit_pulse.sp | 4 | 4,110 each | 1,710 each | 76.0 | 36.3 | 26 to 31 |
| isf_nominal.sp | 1 | 1,349 | 1,349 | 68.9 | 66.4 | 78.4 |
| isf_kicks.sp | 1 | 1,779 | 1,779 | 47.4 | 46.8 | 48.4 |
| fit_pump.sp (sweeps), fit_cap.sp | 1, 1 | 404 and 2,020 in one deck | 404, 820 | 35.1 | 11.1 | 27.6 |
| noise_pump.sp | 1 | 649 | 649 | 24.8 | 23.8 | 36.5 |
| fit_pcmp.sp, 3 races | 1 | 1,546 | 1,546 | 22.4 | 21.2 | 65.5 |
| fit_blind.sp | 1 | 4,862 | 1,982 | 11.8 | 5.7 | 21.3 |
| fit_clamp.sp | 1 | 907 | 907 | 11.8 | 10.9 | 26.0 |
| fit_release.sp | 1 | 679 | 679 | 11.5 | 11.0 | 26.6 |
| fit_levels.sp | 1 | 181 | 181 | 6.4 | 6.1 | 14.1 |
| noise_rbias.sp, noise_tapbuf.sp, noise_cell.sp | 3 | | | 2.9 | 2.8 | under 2 |
| all decks | 25 / 26 | | | 610.5 | 497.8 | |
| whole bench (user and system, fit_cpu_s) | | | | 627.7 (624.6) | 514.8 (512.1) | 326 / 275 s from start to end |

The model's own figures take 12.5 s of the bench's CPU (model_cpu_s). The decks that we did not change took 1 to 8 % more CPU in the run before than in the run after, so the load of the machine accounts for a few percent of the difference.

## What we changed at typical

- fit_pulse.sp runs at a 5 ps step instead of 2 ps. The pulse gains of the four bands moved by 0.005 to 0.011 %.
- fit_pump.sp held the whole vctrl node of the capacitance run, with the clamp's flops and vmon, while it swept the pump's currents, so every point of the four sweeps solved that node too. The capacitance run is now its own deck, fit_cap.sp, at a 5 ps step instead of 2 ps. The sweeps take 6.4 s instead of about 19 s, their currents agree with the combined deck's within 4e-9 of their value, and the loop capacitance moved by 0.0005 %.
- fit_blind.sp runs at a 5 ps step instead of 2 ps. The blind time came out at 760.0 ps instead of 759.7 ps, a change of 0.33 ps against the 5 ps of the fit_gap_blind row.
- The line levels stop after 3.8 reference cycles in the slower half of each band's levels and after 3.4 in the faster half, instead of 4.2. The measured edge leaves ref0 near 5.6 ns and reaches tap7 by 8.8 ns in the slower half and by 7.5 ns in the faster one at typical, and by 9.0 and 7.7 ns at slow, against stops at 9.5 and 8.5 ns. A run is the same as the full one up to its stop, and all 24 delays came out the same to the last digit. A level whose edge has not reached tap7 by the stop is run again for 4.2 cycles, so a level that the full run leaves out is still left out. No level needed that in make fits at any corner.
- fit_lag.sp ends six reference cycles after the phase step instead of eight. The sixth edge that the fit reads reaches cell8 1.6 cycles before the end. The lag keys and phase-step changes came out the same, and one printed edge delay moved by 0.1 ps in its last digit.
- isf_nominal.sp runs twelve cycles instead of nine, so that the estimate can run at all.

The loop bench's reduced fit uses fit_pump.sp, fit_cap.sp, fit_pulse.sp and fit_lag.sp too, so it gains from the same changes. It was not run here.

## Results at typical

| Figure | Before (runs/model_before12_typical) | After (runs/model_final_typical) |
|---|---|---|
| line delays, clamp, limiter, vmon's trips, pcmp_offset_ps | | the same to the last digit |
| pfd_blind_ps | 759.7 | 760.0 |
| loop_cap_pf | 2.2211 | 2.2211 (0.0005 % higher) |
| lag_tau_ns, trim_period_ns, trim_damping, trim_share | 2.451, 9.98, 0.879, -1.000 | the same |
| gain_500, reaction_cycles_500 | 0.1653, 7.06 | the same |
| lock_time_400_us, lock_time_600_us | 1.1791, 0.7794 | the same |
| bw_ratio | 0.06885 | 0.06886 |
| harmonic_locks | 0 | 0 |
| rj_ps (estimate) | 1.6878 | 1.68781 |
| fit_gap figures against the committed fit | 10.03 mV, 40.13 ps, 0 ps, 0.054 ps, 0.029 % (the fits of the earlier rbias) | 0 each (fits made again by make fits) |

make fits took 616 s from start to end and 1,030 s of CPU for the three corners, fit only, on the same two cores (runs/fit_typical, runs/fit_slow, runs/fit_fast).

The whole bench ran at typical only. Slow and fast ran the fit of make fits, where every line level reached tap7 before its stop, and not the random-jitter estimate. `signoff sim -j 2 signoff/hilat.toml model --corner typical` on the same two cores gave the same figures, every fit_gap row at 0, random_jitter_stretch missed at 1.688 ps against 1.5 ps (an estimate) and the other model rows met, in 286 s from start to end with fit_cpu_s = 532.9 (runs/signoff_model_typical).

## What is left

The bench now takes about 18 % less CPU at typical, short of the third that we aimed at. What remains is mostly in decks whose length or step sets their figures.

- The eight line decks take 183 s. About 1.2 s of each level goes to its operating point, and most of the rest to the 5.6 ns before the measured edge leaves ref0, which the line bench's own deck and its settling rule set.
- fit_lag.sp takes 73 s. Its 24 cycles of settling were chosen for a trim loop that rang with a damping near 0.2, and the present rbias gives 0.66 to 0.88. A shorter settling would move the lag keys, and at typical the fit already sits at the bound of trim_share (-1.0), so we kept it.
- The estimate's nominal line run and its kicks take about 113 s one after the other. Both run at T/100, the nominal run with three copies of the line and the kicks with two, so neither can share the other's settling.
- noise_pump.sp takes 24 s, about 3.6 s for each of its four operating points, which only source stepping finds. Two of them give the pump current, which the fit's sweeps give within 0.01 %.
- fit_clamp.sp runs 160 ns. The limiter's ripple falls below its 2 mV check by 100 ns at typical (0.45 mV from 80 to 100 ns), which would save about 4 s, but slow and fast were not checked.
