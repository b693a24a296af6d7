# Random jitter estimate at tap7

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter at tap7 is an estimate. We build it from small-signal noise densities at the cycle's bias points and from sensitivities found with charge kicks in one transient. hilat/jitter.py runs six plain decks at the corner and lock point it is given, refers every source to the rising edge of tap7 against the reference source's own edges, shapes each by the loop and integrates from 10 kHz to 250 MHz at 500 MHz. Every figure here comes from the schematic.

## Sensitivity

Both line decks hold the receiver, rbias and the ten cells with their band capacitors. Every cell output carries a tapbuf, a monbuf, an ibuf and its wire, and every tap carries 20 fF and its wire. refclk comes from a 50 ohm source with 80 ps edges at fref. The decks name the blocks by their ports only, so they follow the circuits as they change.

- isf_nominal.sp runs three copies of the line on one time grid for nine cycles. Two of them carry a small DC current into vbn (2 uA) or vbp (1 uA). Their tap7 edges against the clean copy, over the last three cycles, give tap7's delay per volt on each rail. The run also gives the edge times that place the kicks. A point where tap7's delay in the clean copy still moves by more than 5 ps over those three cycles is refused.
- isf_kicks.sp runs a clean copy and a kicked copy. The kicked copy takes 20 triangles of 0.5 fC on cell4's outp, one in each half period over 10 cycles, at 10 phases. Eight phases cover the switching event from 1.3 cell delays before the crossing to 1.5 after it, and one sits in each quiet gap. The shift of each tap7 edge against its twin, over the charge, is the impulse sensitivity (ISF) of that phase.
- A kick on outp near the falling edge stands for a kick on outn near the rising edge, because the cell is symmetric.

We checked the kicks once at typical, band 1 and vctrl 0.6 V by changing one constant of hilat/jitter.py at a time. The integral of the squared ISF moved by these amounts.

| Check | outp | outn |
|---|---|---|
| charge doubled to 1 fC | +1.3 % | -0.5 % |
| 200 steps a period instead of 100 | +1.6 % | +1.3 % |
| every kick moved to outn (no symmetry) | +0.4 % | +0.2 % |

The quiet phases read under 3 % of the peak ISF at all three corners, so the dense phases hold the whole event. The deck took 32 kicks at first. With 20 the total at slow moved by 1.0 % and the cells' thermal part by 2.5 % (see the note on the model bench's run time). The rails' delay per volt depends more on the step. At typical, band 1 and vctrl 0.57 V it came out at 6.51, 6.75 and 7.38 ps/mV of vbp for 100, 200 and 50 steps a period, so the bias part carries about 4 % from the step.

## Noise sources

| Part | Deck | Simulated | Reaches tap7 |
|---|---|---|---|
| cells, thermal and flicker | noise_cell.sp | one dcell at each of the 10 kick phases, with its inputs, outputs and rails held at the clean copy's voltages, and the currents into the held outputs and their difference | through both ISFs with the outp and outn correlation kept, for nine cells (cell1 to cell8 inside the loop, cell0 through ref0) |
| vbn and vbp | noise_rbias.sp | rbias with the static line and an idle pump as loads, and the two rails weighted by tap7's delay per volt into one output | averaged over the edge's passage through the line and high-passed by the loop |
| pump and vctrl | noise_pump.sp | noise current into vctrl held at the lock level, idle and with both switches on, the pump current, and the up and dn widths from the detector driven at zero phase error | as an error at the detector of (noise current)/(Icp fref), low-passed by the loop |
| tap7 buffer | noise_tapbuf.sp | the buffer held at six points from 10 % of tap7's rise to its crossing, and the current into the held output | as charge over the drive current at the crossing, not shaped by the loop |

Each held spectrum is fitted as W + F/f between 1 kHz and 1 GHz, and the fits stay within 1 % of the simulated densities. W gives a variance per edge, white across edges. F gives a flicker amplitude, taken in phase over the whole edge, which is an upper bound. The pump's extra noise with both switches on keeps the square of the pulse share at low frequency and the share itself where it folds from the harmonics of fref.

## Loop shaping

The loop is e[n+1] = e[n](1 - a) with a = 7g/8, so an error at the detector reaches e through L = a/(z - 1 + a). A move of vctrl shifts tap7 through nine cells but the detector through seven, because ref0's cell moves too. Against the reference source this gives the following power transfers.

| Source | Transfer |
|---|---|
| cell1 to cell8 | \|1 - 9L/7\|^2, which is (2/7)^2 at low frequency |
| cell0 | \|1 + 9(z - 1)L/7\|^2 |
| vbn and vbp | \|1 - L\|^2 |
| pump | (9/7)^2 \|L\|^2 |
| tap7 buffer | 1 |

Near fref/2 the correction lags by a cycle and adds to the noise, so \|1 - L\| rises to 2/(2 - a) there. In the first slow and typical runs the total moved by under 1 % for g from 0.1 to 0.3, so the loop model's details hardly matter here.

## Results

Each row is estimate() at 500 MHz and g = 0.16 on the dcell and rbias of commit e6dbe77, at a lock point read off the line's tuning curves. The netlists were written by `python3 -m hilat.jitter --corner C --band B --vctrl V --gain 0.16` while circuits/ held those two blocks. All figures are ps rms over 10 kHz to 250 MHz.

| Corner | Band | vctrl (V) | Line periods | Cells thermal | Cells flicker | vbn and vbp | Pump and vctrl | tap7 buffer | Total |
|---|---|---|---|---|---|---|---|---|---|
| typical | 1 | 0.57 | 1.013 | 1.01 | 0.16 | 1.73 | 0.26 | 0.08 | 2.02 |
| slow | 0 | 0.53 | 1.009 | 1.41 | 0.19 | 1.85 | 0.38 | 0.14 | 2.37 |
| fast | 2 | 0.525 | 1.003 | 0.75 | 0.13 | 1.60 | 0.19 | 0.05 | 1.78 |
| plan (Hilat architecture, Budgets) | | | | 0.7 | 0.4 | 0.5 | 0.3 | 0.3 | 1.1 |

The worst corner is slow, at 2.37 ps against the specification's 2.5 ps. The stretch figure of 1.5 ps and the plan are missed at every corner, and the bias rails' note explains why. Each estimate took 199 to 216 s of one core. The plot below is the slow row.

![phase noise at tap7, slow](../plots/phase_noise.png)

## What the estimate leaves out

- The receiver, the monitor buffers and the detector are not estimated.
- Only the tap buffer's output stage is counted, because its inner nodes are not ports. A .noise at a DC switching point does not serve either. The restoring pairs make the buffer bistable at DC while half the differential input lies within about 135 mV of zero (typical), so the operating point sits on a latched state.
- The held bias points are quasi-static. The dcell has one inner node (its tail), so this matters little for the cells.
- Rail noise above fref/2 is not folded back. rbias's output rolls off near 100 MHz.

## Running it

`python3 -m hilat.jitter --corner slow --band 0 --vctrl 0.53 --gain 0.16 --plot doc/plots/phase_noise.png` prints every part as `name = number` and exits non-zero when a run fails or a figure is missing. The model bench calls estimate() with its own lock point. Its netlist must then hold dcell, bandcap, rbias, rx, tapbuf, monbuf, ibuf, pfd and cp.
