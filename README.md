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

RESULTS_TABLE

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
