# Hilat

Hilat is a multiphase delay-locked loop for IHP SG13G2 1.2 V CMOS. It locks a line of latched
differential delay cells to one period of a 400 to 600 MHz forwarded clock and hands eight equally
spaced taps, one interpolated phase and lock status to the receivers of a cluster of 2 Gb/s lanes.
Each cell has cross-coupled latches on both its NMOS and PMOS sides, tied to the rails, so its high and
low levels stay full while a replica-biased current sets only its speed.

```
refclk - rx - cell0 - cell1 - ... - cell8 - cell9 (load only)
                |       |             |
             tapbuf  tapbuf        tapbuf  -> ref0 (20 fF dummy), tap0 ... tap7 (20 fF receivers)
             monbuf  monbuf        monbuf  -> mon0 ... mon8
             ibuf    ibuf          ibuf    -> interpolator (cell4, cell5) or dummy
   mon0, mon8 - pfd - cp - vctrl (lf) - rbias - vbn, vbp to every cell
   mon0 - clkbuf - samplers (mon1..mon8), clamp flops, div4 - clk_div
   mon0, mon4, mon8 - pcmp;  vctrl - clamp, vmon (vfast, vslow)
   ibuf(cell4), ibuf(cell5) - interp - tapbuf - iphase
```

## Results

Every figure below comes from the schematic (no layout is drawn yet) and from the run named beside it;
none comes from a model, because the model is not built. The loop figures are from a run with no noise
sources, so deterministic jitter is not random jitter, which is not estimated yet.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Lock at typical, 500 MHz (closed transistor loop) | locked | locked, one period (1.007), taps in order, flags clear | L |
| Lock at slow and fast, 400, 500 and 600 MHz | locked | 5 of 6 points; at slow and 600 MHz still settling at the end of the run | S |
| Static phase error, 500 MHz (typical / slow / fast) | 50 ps | 13.8 / 17.3 / 11.0 ps | L, S |
| Deterministic jitter at tap7, 500 MHz (typical / slow / fast) | 4 ps p-p | 0.18 / 0.15 / 0.22 ps p-p | L, S |
| Power, typical, 500 MHz, taps loaded by 20 fF | 12 mW (stretch 8) | 5.53 mW | L |
| Tap spacing, typical, no mismatch, codes 0 and 7 | (12 ps row is at slow with mismatch) | 6.5 ps worst, wrap interval 243.5 ps | L |
| tap3 step when the code goes from 0 to 7 | none | 0.07 ps | L |
| Lock range, flags clear (typical / slow / fast) | 400 to 600 MHz | 266-811 / 215-638 / 353-998 MHz | R |
| Worst band overlap (typical / slow / fast) | 5 % | 37.3 / 25.5 / 36.2 % | R |
| Latched cell levels over every band, 600 MHz, typical | high 90 %, low 10 % | 93.5 % / 7.0 % (plain cell 99.4 % / 10.7 %) | C |
| Latched cell levels, 600 MHz, slow | high 90 %, low 10 % | 57.8 % / 13.1 %, missed | C |
| Tap duty, 600 MHz, 4 mismatch samples, typical | 46 to 54 % | 48.9 to 51.3 % | B |
| Interpolator smallest step, typical, 400 to 600 MHz | 1 ps | 19.9 ps | I |
| Divider ratio, every corner | 4 | 4 | D |

Runs:
- L: `signoff sim signoff/hilat.toml loop --corner typical --at fref=5e8` (27 minutes of one core for the transistor run, 22,459 time points).
- S: `signoff sim signoff/hilat.toml loop --corner slow` and `--corner fast` (400, 500 and 600 MHz each).
- R: `python3 -m hilat.line --corner typical|slow|fast`.
- C, B, I, D: `signoff sim signoff/hilat.toml cell|buffer|interp|divider --corner typical`, and the same at `--corner slow` and `--corner fast` for the slow cell row and the divider.

The rows still open, with their reasons and figures, are listed in signoff/pending, which CI prints.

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

Both install the Python packages of `requirements.txt` first. `make loop` takes about 25 minutes on
one core. `make test` runs every bench at the three corners and takes about an hour on eight cores.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, the top (hilat.spice), the line (vcdl.spice) and estimated wire loads (wires.spice) |
| benches/ | ngspice decks: cell, buffer, interp, divider, limiter, the pump and bias sweeps, and the behavioural loop reference |
| hilat/ | measurements (measure.py), the line and loop benches, plots, the ngspice runner |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases for the measurements |
| doc/ | the design review, failure notes, records of the longer sweeps and plots |

The logic, the model, the layout and the flow are not built yet; signoff/pending lists them with every
unmet row.
