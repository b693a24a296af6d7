# Hilat

Hilat is a multiphase delay-locked loop for IHP SG13G2 1.2 V CMOS. It locks a line of latched
differential delay cells to one period of a 400 to 600 MHz forwarded clock and hands eight equally
spaced taps, one interpolated phase and lock status to the receivers of a cluster of 2 Gb/s lanes.
Each cell has cross-coupled latches on both its NMOS and PMOS sides, tied to the rails, so its high and
low levels stay full while a replica-biased current sets only its speed.

The cell bench compares the latched cell with two cells that are not in the IP, at the same tail
current and with the IP's load on every output. Against the conventional symmetric-load replica-bias
cell (Maneatis, "Low-jitter process-independent DLL and PLL based on self-biased techniques"), whose
low level is its vbp, the latches buy full levels. From the clamp level down to the limiter that
cell's low level sits at 35 to 56 percent of vdd and its outputs cross at 69 to 77 percent, its tap
buffer's duty is off by up to 5 points, and at the same current its slowest delay is only 1.4 to 1.5
times its fastest (1.9 to 2.3 for the latched cell), too little for 400 to 600 MHz. Against the same
cell without its latches they buy nothing in level at the corners, because current-source loads
against a tail of twice their current hold the levels full on their own; only at fast process and
125 C does that cell's low level pass 10 percent (11.1 at 1.14 V). The latches move the crossing to
mid-supply (40 to 57 percent against 58 to 66) and make the next cell wait until its inputs are
further apart. They cost twice the delay at the same current, a delay that falls with temperature
about five times as fast under the same bias (-2100 against -390 ppm/C at the slow end, typical),
and a line that stops if they are made too strong. These are schematic figures from the cell bench
at the three corners and at the temperature ends (`make cell-temperature`); the note 'Latched cell
beside the plain and the symmetric-load cells' has them all.

```
refclk - rx - cell0 - cell1 - ... - cell8 - cell9 (next-stage load, comparator edge)
                |       |             |
             tapbuf  tapbuf        tapbuf  -> ref0 (20 fF MIM dummy), tap0 ... tap7 (20 fF receivers)
             monbuf  monbuf        monbuf  -> mon0 ... mon9
             ibuf    ibuf          ibuf    -> interpolator (cell4, cell5) or dummy
   mon0, mon8 - pfd - cp (fingers by band) - vctrl (lf) - rbias (replica) - vbn, vbp to every cell
   mon0 - clkbuf - samplers (mon1..mon8), clamp flops, div4 - clk_div
   mon0, mon4, mon8 (band 0) or mon9 (bands 1 to 3), band - pcmp;  vctrl - clamp, vmon (vfast, vslow)
   smp, slow, vfast, vslow - logic (rtl/, clk_div) - band, start_req, arm, lock, err, code
   ibuf(cell4), ibuf(cell5) - interp - tapbuf - iphase
```

## Results

Every figure below comes from one clean-clone run of `.ci/run` (`signoff run signoff/hilat.toml`) on
the commit that makes the top's dummy receivers the kit's MIM capacitors, after pcmp began to race band 0 at T. Each comes either from the schematic (no layout is
drawn yet) or from the phase-domain model fitted to schematic block simulations at the same corner, as
the last column says. Every loop point settles from a preset near lock at T/100, holds its lock check once the
bias ring has died out and takes a T/8 reference step, and at 500 MHz a T/16 step follows while a window run at T/200 measures the
jitter, the power and the spacing at interpolator codes 0 and 7. The loop runs have no noise sources, so
their jitter is deterministic. Random jitter is an estimate from .noise densities and the cells'
sensitivity, shaped by the model's closed loop with its fitted bias lag. The rows still open are listed,
with their figures, in signoff/pending, which CI prints.

refclk is a 0 to vdd clock from a 50 ohm source, and every figure below is made with 80 ps edges and
50 percent duty on refclk, with two exceptions: the logic bench also runs the model at 40 and 60 percent
duty, and the model's fits of the detector, comparator, clamp and release and the pump noise behind the
random-jitter estimate drive those blocks' own inputs, not refclk, from ideal sources with 50 to 100 ps
edges. rx is a CMOS inverter whose trip point moves with process, so a clock of smaller swing moves the
taps' duty, and no figure here is made with one.

| Figure | Limit | typical / slow / fast | Source |
|---|---|---|---|
| Transistor loop locked at 400, 500 and 600 MHz, one period, flags clear, taps in order | locked | every point | schematic, loop |
| Static phase error, 500 MHz | 50 ps | 4.7 / 6.7 / 0.4 ps | schematic, loop (window run) |
| Deterministic jitter at tap7, 500 MHz | 4 ps p-p | 0.30 / 0.20 / 0.16 ps | schematic, loop (window run) |
| Power, 500 MHz, taps loaded by 20 fF | 12 mW (stretch 8) | 10.7 mW at typical | schematic, loop (window run) |
| Loop gain g at the searched band, 400 / 500 / 600 MHz | 0.1 to 0.3 (project) | 0.180 / 0.156 / 0.160; 0.137 / 0.117 / 0.110; 0.238 / 0.204 / 0.210 | model, loop |
| Model against transistors after a T/8 step, 400 / 500 / 600 MHz | 20 % | 11.4 / 14.0 / 17.4; 11.6 / 9.7 / 12.1; 10.5 / 8.9 / 12.4 % | both, loop (settling run) |
| Model against transistors after a T/16 step, 500 MHz | 20 % (project) | 11.6 / 9.0 / 25.6 %, missed at fast | both, loop (settling run) |
| First reaction after the T/8 step, model over transistors, 400 / 500 / 600 MHz | 0.9 to 1.1 (project) | 1.15 / 1.10 / 1.08; 0.94 / 0.95 / 0.97; 1.33 / 1.26 / 1.38, missed at four points | both, loop (settling run) |
| Numerical noise over the lock check, share of the tightest judged room, 400 / 500 / 600 MHz | 5 % (project) | 1.12 / 0.92 / 0.72; 1.29 / 0.67 / 1.77; 1.35 / 1.74 / 2.49 % | schematic, loop (settling run) |
| Lock time from reset, 400 / 600 MHz | 3 us | 1.18 / 0.78; 1.18 / 1.05; 1.18 / 0.78 us | model, model |
| Harmonic locks in the cold starts | 0 | 0 / 0 / 0 | model, model |
| Bandwidth over fref, widest band and reference | 0.1 | 0.069 / 0.048 / 0.099 | model, model |
| Random jitter estimate, 500 MHz | 2.5 ps rms (stretch 1.5) | 1.69 / 1.56 / 1.59 ps | model, model |
| Static phase parts, middle of the range, bands 0 and 3 | 1 ps (project) | 0.51 / 0.69 / 0.37 ps | schematic, spe |
| Static phase parts, worst of the range's middle and ends | 1 ps (project) | 1.25 / 5.73 / 0.98 ps, missed at typical and slow | schematic, spe |
| Static phase parts' sigma, ten mismatch samples, slow | 1 ps (project) | 15.3 ps at slow, missed | schematic, spe |
| Detector blind time after the later edge | 417 ps (project) | 757 / 1054 / 549 ps, missed | schematic, spe |
| Lock range, flags clear | 400 to 600 MHz | 385-751 / 382-693 / 380-771 MHz | schematic, line |
| Lock range over -40 to 125 C and 1.14 to 1.26 V | 400 to 600 MHz | 441-687 / 388-632 / 518-757 MHz, missed at typical and fast when hot | schematic, line |
| Lock range that the band search keeps, over the same conditions | 400 to 600 MHz | 441-687 / 388-632 / 518-757 MHz, missed at typical and fast when hot | schematic, line |
| Worst band overlap | 5 % | 41.5 / 30.0 / 50.0 % | schematic, line |
| vfast margin after the clamp's release, 400 to 600 MHz | 10 mV (project) | 30.3 mV worst (20.3 with three mismatch samples at slow) | schematic, release |
| Latched cell levels over every band, 400 and 600 MHz | high 90 %, low 10 % | 96.2 % high worst, 6.7 / 10.3 / 4.9 % low, missed at slow | schematic, cell |
| Tap duty under mismatch, 600 MHz, four samples | 46 to 54 % | 48.6 to 50.5 % over the corners | schematic, buffer |
| Logic bench, closed around the model (54 cases) | 0 failures | 1 failure (pcmp_stuck_fast, listed), 0 unknowns after reset | RTL, logic |

The last column names the bench. `signoff sim signoff/hilat.toml BENCH --corner C` repeats one bench
at one corner.

![lock transient](doc/plots/lock_transient.png)

## Set-up and the two commands

The machine needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 PDK under `$PDK_ROOT`,
Python 3.11, GNU make and `signoff`, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff` means signed off; `SIGNOFF OPEN` means that everything that failed is
on the pending list.

```
make loop    # the loop locking at typical and 500 MHz, with doc/plots/lock_transient.png
make test    # pytest, then signoff run signoff/hilat.toml (what .ci/run calls)
```

Both install the Python packages of `requirements.txt` first. `make loop` runs the reduced fit, then
the settling run from the preset beside the start run at T/100, and the window run at T/200 from the
start run's state, on two cores; that point took 1,548 s from start to end in the CI run above. `make test` runs every bench at the three corners; it took 48.8 minutes on eight cores
in that run (spec 39.8, faults 8.8), within the 60 minutes that CI allows and above its aim of 30
(listed in signoff/pending).

## Longer runs

The runs that CI leaves out are make targets, each writing its record to doc/records/ with the
commands that made it, failures included.

| Target | Record | What runs |
|---|---|---|
| `make temp-ends` | temp_ends.txt | cell, buffer, interpolator, limiter and release benches at each corner's process at the other temperature end |
| `make cell-temperature` | cell_temperature.txt | the cell bench's three cells at the temperature ends and at fast, 125 C and 1.14 V |
| `make loop-cold` | loop_cold.txt | the transistor loop at 600 MHz at slow process, 1.14 V and -40 C, where band 0 locks closest to its clamp level |
| `make stopped-reference` | stopped_reference.txt | the transistor loop at slow and typical, 500 and 600 MHz, with refclk stopped for 200 ns and for two cycles at lock |
| `make jitter`, `make jitter-hot` | jitter_*.txt | the random-jitter estimate at each committed fit's lock point, and at fast and typical process at 125 C |
| `make logic-mutants` | logic_mutants.txt | the logic bench on copies of the tree, each with one deliberate test bug |
| `make bias-sweep` | bias_sweep_*.txt | the pump and rbias swept over vctrl |
| `make fits` | tests/cases/fit_*.json | the model's fits at the three corners, which the logic, buffer and release benches use |

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, the top (hilat.spice), the line (vcdl.spice) and estimated wire loads (wires.spice) |
| benches/ | plain ngspice decks: the block benches, the fit and noise decks that the model fills, the loop and release decks |
| hilat/ | measurements, the line, loop and release benches, the phase-domain model and its fit, the random-jitter estimate, plots |
| rtl/ | the logic in SystemVerilog, one module a file (sequencer, period check, lock detector, registers, synchronisers) |
| tb/ | the logic bench (cocotb and Icarus, closed around the model) and the reset test |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases, the committed model fits (tests/cases, written by `make fits`) and the planted faults |
| doc/ | the design review, failure notes, records of the longer sweeps and plots |

The layout, the flow and the datasheet are not built yet; signoff/pending lists them with every unmet row.
