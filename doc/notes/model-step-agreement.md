# Model against transistors after the T/8 step

The loop bench gives the settled transistor loop a reference phase step of T/8 and compares its e[n] with the model's over three time constants, leaving out the step's own cycle. In a DLL the step shows in e for one cycle only, so what is compared is the loop's own reaction to the pump pulse of that cycle, a swing of 25 to 50 ps that decays over ten to twenty cycles. A gap of 20 percent of it is 5 to 10 ps.

## What happened

The CI run of the commit that damped the pump's matching loop gave 53 to 94 percent where a figure came out. The transistors' reaction rose later and peaked lower than the model's (runs/loop3_fast_6e8, fast, 600 MHz, schematic): 7.9, 15.2, 31.6, 33.9 ps against the model's 3.4, 32.5, 44.6, 40.9 ps, 45.9 percent.

## Cause

We read the line delay edge by edge and vctrl at every edge of the transistor run at fast and 500 MHz (runs/loop2_fast_5e8) and repeated the lag deck with each difference of the loop put in, one at a time (runs/lagtest, fast, band 3, 500 MHz, schematic). Three things were missing from the model.

- The line moves when refclk steps with vctrl held. The first cell's switching reaches the last cells of the edge ahead through the shared bias and supply, and a phase step moves that moment. The delay of the edge in flight changes by +7.1 ps, the next by +10.4 ps and the one after by -11.0 ps (runs/lagtest/f). The lag deck with a pump pulse instead of an ideal source (b), with the pump switching (d) and at T/200 (c) all gave the same response as the plain deck.
- The loop capacitance left out the clamp and vmon, and was taken in AC at 1 MHz. With both on the node and 50 fC put in over 500 ps, the capacitance is 5 to 10 percent higher than the AC figure for the same node without them (runs/lagtest/cap2).
- A net pump pulse delivers 93 to 98 percent of its DC current times its length (runs/eta, every corner, bands 0 and 3), and the pump's matching loop gives back about 5 percent of a move of vctrl in the next cycle, ringing over about eight cycles.

The lag was also fitted on a 40 mV step toward the middle of the range, while the loop's step pulls vctrl down by about 20 mV, and the bias follows a fall of the cell current more slowly.

## Fix

- fit_lag.sp ends with a T/8 phase step of refclk with vctrl held. The model adds the measured changes to the edge in flight and the next five when it takes the same step.
- fit_cap.sp measures the loop capacitance in a transient, with the clamp released and vmon on the node.
- fit_pulse.sp gives each band's pulse gain, the charge of a 100 ps net up pulse over the DC current times 100 ps. The model's pump and its loop gain carry it.
- The lag deck steps vctrl by the move that a T/8 step causes, downward.

The rebound of the matching loop is not modelled.

| Point (schematic, model fitted in the run) | Before | Phase step and capacitance | With the downward lag step and the pump's idle-group gates | Run |
|---|---|---|---|---|
| fast, 600 MHz | 45.9 % | 17.5 % | 21.5 % | runs/loop3, loop4, loop5_fast_6e8 |
| typical, 400 MHz | 65.1 % | 40.0 % | 19.8 % | runs/loop3, loop4, loop5_typical_4e8 |

The third column's runs had no pulse gain yet. What is left is mostly the tail: from the sixth cycle after the step the transistors decay more slowly than the model, by 4 to 5 ps at fast and 600 MHz, which fits the matching loop's rebound.

## With the settling run at T/50

Since the loop points settle and take the step in a run at T/50 with a truncation tolerance of 14 (the note on the window run), the clean-clone CI run of that commit gave 13.9 / 12.3 / 18.1 percent at typical (400 / 500 / 600 MHz), 13.3 / 14.5 / 11.8 at slow and 18.7 / 15.4 / 25.8 at fast (loop bench, schematic, model fitted in each run). At fast and 600 MHz the gap is largest in the second cycle after the step: the transistors react by 12.0 ps where the model gives 21.3 ps, against a peak of 34.8 ps. That is the early part of the reaction, which the phase-step keys of the lag deck carry, not the tail. The row stays listed with these figures after the three attempts above.

## Phase-step keys for any step

The keys were applied only when the model took a step of exactly T/8, the row's own stimulus, so the model's agreement said nothing about any other step. They now scale linearly with the step: a zero step moves no edge, a T/16 step moves each edge by half the T/8 change, and an edge that has already reached tap7 when the step arrives is not moved. A step that comes while earlier changes are still due adds to them. The loop bench judges a T/16 step at 500 MHz as well (see the note on the lock check's noise), and at typical it misses by a little (21.98 percent, runs/loopn2_typical_5e8): the transistors' first reaction to T/16 is 70 percent of their reaction to T/8, not half, so linear keys from one step size are not enough.

fit_lag.sp now takes a T/16 step ten cycles after the T/8 step, with vctrl still held, and reads the same six edges after it from the held delay before the first step (key phase_step_half). Each change follows a line through zero and the fitted changes at T/16 and T/8, and the T/16 to T/8 segment goes on beyond T/8. A step that moves refclk earlier takes the changes with the opposite sign, because no earlier step is measured. A fit without phase_step_half takes half of phase_step, which is the linear law, so the committed fits still load. The figures are in the note on the lock check's noise.
