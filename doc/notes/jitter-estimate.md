# Random jitter estimate at tap7

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter at tap7 is an estimate. We build it from small-signal noise densities at the cycle's bias points and from sensitivities found with charge kicks in one transient. hilat/jitter.py runs six plain decks at the corner and lock point it is given, refers every source to the rising edge of tap7 against the reference source's own edges, shapes each by the model's closed loop with the fitted bias lag and integrates from 10 kHz to 250 MHz at 500 MHz. Every figure here comes from the schematic.

## Sensitivity

Both line decks hold the receiver, rbias and the ten cells with their band capacitors. Every cell output carries a tapbuf, a monbuf, an ibuf and its wire, and every tap carries 20 fF and its wire. refclk comes from a 50 ohm source with 80 ps edges at fref. The decks name the blocks by their ports only, so they follow the circuits as they change.

- isf_nominal.sp runs three copies of the line on one time grid for twelve cycles, because the rails take about eight to settle (see the note 'Jitter estimate refused at typical: line not settled'). Two of them carry a small DC current into vbn (2 uA) or vbp (1 uA). Their tap7 edges against the clean copy, over the last three cycles, give tap7's delay per volt on each rail. The run also gives the edge times that place the kicks. A point where tap7's delay in the clean copy still moves by more than 5 ps over those three cycles is refused.
- isf_kicks.sp runs a clean copy and a kicked copy. The kicked copy takes 20 triangles of 0.5 fC on cell4's outp, one in each half period over 10 cycles, at 10 phases. Eight phases cover the switching event from 1.3 cell delays before the crossing to 1.5 after it, and one sits in each quiet gap. The shift of each tap7 edge against its twin, over the charge, is the impulse sensitivity (ISF) of that phase.
- A kick on outp near the falling edge stands for a kick on outn near the rising edge, because the cell is symmetric.

We checked the kicks once at typical, band 1 and vctrl 0.6 V by changing one constant of hilat/jitter.py at a time. The integral of the squared ISF moved by these amounts.

| Check | outp | outn |
|---|---|---|
| charge doubled to 1 fC | +1.3 % | -0.5 % |
| 200 steps a period instead of 100 | +1.6 % | +1.3 % |
| every kick moved to outn (no symmetry) | +0.4 % | +0.2 % |

The quiet phases read 4 to 8 % of the peak ISF at the three corners (make jitter), so the dense phases hold nearly the whole event. The deck took 32 kicks at first. With 20 the total at slow moved by 1.0 % and the cells' thermal part by 2.5 % (see the note on the model bench's run time). The rails' delay per volt depends more on the step. At typical, band 1 and vctrl 0.57 V it came out at 6.51, 6.75 and 7.38 ps/mV of vbp for 100, 200 and 50 steps a period, so the bias part carries about 4 % from the step.

## Noise sources

| Part | Deck | Simulated | Reaches tap7 |
|---|---|---|---|
| cells, thermal and flicker | noise_cell.sp | one dcell at each of the 10 kick phases, with its inputs, outputs and rails held at the clean copy's voltages, and the currents into the held outputs and their difference | through both ISFs with the outp and outn correlation kept, for nine cells (cell1 to cell8 inside the loop, cell0 through ref0) |
| vbn and vbp | noise_rbias.sp | rbias with the static line and an idle pump as loads, and the two rails weighted by tap7's delay per volt into one output | averaged over the edge's passage through the line and high-passed by the loop |
| pump and vctrl | noise_pump.sp | noise current into vctrl held at the lock level, idle and with both switches on, the pump current, and the up and dn widths from the detector driven at zero phase error | as an error at the detector of (noise current)/(Icp p fref), low-passed by the loop |
| tap7 buffer | noise_tapbuf.sp | the buffer held at six points from 10 % of tap7's rise to its crossing, and the current into the held output | as charge over the drive current at the crossing, not shaped by the loop |

Each held spectrum is fitted as W + F/f between 1 kHz and 1 GHz, and the fits stay within 1 % of the simulated densities. W gives a variance per edge, white across edges. F gives a flicker amplitude, taken in phase over the whole edge, which is an upper bound. The pump's extra noise with both switches on keeps the square of the pulse share at low frequency and the share itself where it folds from the harmonics of fref.

## Loop shaping

The transfers come from the model's own loop (hilat/analog.py, the note on the phase-domain model) at the lock point's loop gain, with the bias lag fitted at the same corner and sampled once a period. With w = exp(-j 2 pi f / fref), a move of the delay that vctrl asks for reaches the taps through Hd(w) and cell0 through Hc(w). The detector compares tap7's edge n with ref0's edge n + 1, so it sees the move through G = Hd + Hc (1 - 1/w)/8. tap7 against the reference source carries cell0 and the eight cells after it, R = Hd + Hc/8. The loop cancels the share H = g w G / (1 - w + g w G) of a disturbance at the detector (closed_loop), and its correction reaches tap7 as H R/G of that disturbance. Without a lag Hd = 1 and Hc = w.

| Source | Enters the detector as | Transfer to tap7 | At low frequency |
|---|---|---|---|
| cell1 to cell8 | itself | \|1 - H R/G\|^2 | (1/8)^2 |
| cell0 | (1 - 1/w) of itself | \|1 - (1 - 1/w) H R/G\|^2 | 1 |
| vbn and vbp (all nine cells) | 8/9 + (1 - 1/w)/9 of itself | \|1 - (1 - 1/(9w)) H R/G\|^2 | 0 |
| pump | an error of (noise current)/(Icp p fref) | \|H R/G\|^2 | (9/8)^2 |
| tap7 buffer | not at all | 1 | 1 |

Icp p is the charge of a net pump pulse per second of it, the DC current times the fitted pulse gain (0.90 to 0.96). At low frequency the loop holds ref0 to tap7 at one period. A slow change of the line's own cells is then taken back by vctrl through the same eight cells plus cell0, so tap7 against the source keeps an eighth of it. The first-cycle ratios that shaped the earlier estimate (a = 7g/8 and a correction of 9/7 at tap7) left (2/7)^2 there instead.

The lag delays the correction, so the noise left at tap7 peaks where the loop's phase runs out. With the fitted lags of the committed fits the line's transfer peaks at 1.87 times in power at 41 MHz at typical (g = 0.158), 1.90 at 26 MHz at slow (g = 0.115) and 1.98 at 55 MHz at fast (g = 0.223). Without the lag the same gains peak at 1.15 to 1.30 near 80 to 100 MHz. tests/test_jitter.py checks every transfer, with and without a lag, against the model's recurrence run cycle by cycle with a sine at each source, and the noise left at the detector against 1 - closed_loop.

## Results

`make jitter` runs `python3 -m hilat.jitter --fit tests/cases/fit_C.json` at each corner. Each run takes the lock point that the logic's rule gives at 500 MHz from the committed fit, with its loop gain, pulse gain and bias lag, and simulates the schematic at the corner's own temperature. `make jitter-hot` runs the whole model bench at 125 C at fast and typical process (`signoff sim signoff/hilat.toml model --corner C --at temp=125`), which fits the model there first. The records are doc/records/jitter_C.txt and jitter_hot_C.txt, each headed by its command. All figures are ps rms over 10 kHz to 250 MHz and are estimates.

| Run | Band, vctrl (V) | g | Line periods | Cells thermal | Cells flicker | vbn and vbp | Pump and vctrl | tap7 buffer | Total | Total without the lag |
|---|---|---|---|---|---|---|---|---|---|---|
| typical, 27 C | 3, 0.596 | 0.158 | 0.998 | 0.78 | 0.09 | 1.45 | 0.39 | 0.08 | 1.70 | 1.56 |
| slow, 125 C | 2, 0.538 | 0.115 | 1.005 | 0.89 | 0.10 | 1.19 | 0.46 | 0.14 | 1.57 | 1.44 |
| fast, -40 C | 3, 0.573 | 0.223 | 0.993 | 0.83 | 0.10 | 1.51 | 0.36 | 0.05 | 1.76 | 1.64 |
| typical, 125 C | 3, 0.449 | 0.146 | 1.008 | 0.88 | 0.10 | 1.43 | 0.43 | 0.10 | 1.74 | |
| fast, 125 C | no 500 MHz lock point | | | | | | | | | |
| plan (Hilat architecture, Budgets) | | | | 0.7 | 0.4 | 0.5 | 0.3 | 0.3 | 1.1 | |

The last column shapes the same runs with the model's loop but no lag. The lag adds 7.6 to 9.4 percent to the totals, nearly all of it in the rails' part, whose noise reaches up to where the lag peaks the noise left at tap7. The earlier shaping, with the first cycle's ratios and no lag, gave 1.54, 1.44 and 1.60 ps on the circuits of the same commit (model bench, clean-clone CI run of the commit that restarts the 500 MHz runs from a start run's state).

At 125 C typical process gives 1.74 ps, 2.4 percent above its figure at 27 C. The cells' thermal part rises from 0.78 to 0.88 ps and the pump's from 0.39 to 0.43 ps, while the rails' part falls a little, from 1.45 to 1.43 ps. At fast process and 125 C the model bench finds no 500 MHz lock point. The line speeds up when hot, and band 3, the slowest, reaches 2 ns only at vctrl 0.293 V, below vslow's trip at 0.319 V, so 120 of the 210 searched cold starts, the lower references, end in err 10. That is the line's range over temperature, still open on the pending list (range_low_temp). The estimate cannot be made there, and its record shows the failure. Of the runs that give a lock point, fast at -40 C is the worst at 1.76 ps.

The specification's 2.5 ps holds at every run with at least 0.7 ps to spare. The stretch figure of 1.5 ps is missed everywhere, and the rails are still the largest part (the note on the bias rails). Each estimate of make jitter took 232 to 291 s of one core. The plot is the fast row, the largest of the three corners.

![phase noise at tap7, fast, estimate](../plots/phase_noise.png)

## What the estimate leaves out

- The receiver, the monitor buffers and the detector are not estimated.
- Only the tap buffer's output stage is counted, because its inner nodes are not ports. A .noise at a DC switching point does not serve either. The restoring pairs make the buffer bistable at DC while half the differential input lies within about 135 mV of zero (typical), so the operating point sits on a latched state.
- The held bias points are quasi-static. The dcell has one inner node (its tail), so this matters little for the cells.
- Rail noise above fref/2 is not folded back. rbias's output rolls off near 100 MHz.

## Running it

`python3 -m hilat.jitter --fit tests/cases/fit_C.json [--plot FILE --title RUN]` prints every part as `name = number`, then the same runs shaped without the lag as a comment, and exits non-zero when a run fails or a figure is missing. The model bench runs the same decks beside its lag deck and shapes them with the lag it has just fitted. Its netlist must then hold dcell, bandcap, rbias, rx, tapbuf, monbuf, ibuf, pfd and cp.
