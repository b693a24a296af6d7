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
