# Charge pump: current scaled by band

The pump is built of unit fingers of 2.5 um at L 0.8 um on vbn, about 15 uA each at typical. A base group of thirteen fingers is always on, and two more groups follow the band bits.

| Group | Fingers | On while | Devices |
|---|---|---|---|
| base | 13 | always | XMdn, XMup, XSdn, XSdnb, XSup, XSupb |
| group 0 | 2 | b0 low | XMdn0, XMup0 and their switches |
| group 1 | 4 | b1 low | XMdn1, XMup1 and their switches |

| Band | Fingers | Up at 0.6 V, typical |
|---|---|---|
| 0 | 19 | 284.0 uA |
| 1 | 17 | 254.1 uA |
| 2 | 15 | 224.2 uA |
| 3 | 13 | 194.3 uA |

The currents come from `python3 -m hilat.spice benches/cp_sweep.sp --corner typical --dir runs/cp_sweep` (schematic).

A group is turned off at its gates. A transmission gate connects the sink fingers to vbn and the source fingers to pgate, and a pull-off holds each gate at its rail while the bit is high. We put no switch in the current path, so an enabled finger works exactly as a base finger does. Each group also has its own up and down switch pairs at 0.75 um per finger, the base group's density, so every enabled finger sees the switch drop of the replica branch. The replica and the matching amplifier are unchanged and still work on two fingers.

## What happened

With one pump of fourteen fingers, the loop gain g = Icp Kdl / C at the lock point of the band that the search keeps spread from 0.084 to 0.299 over the corners and 400 to 600 MHz. The row asks for 0.1 to 0.3 everywhere. The figures are model figures from fits of the schematic (runs/fit0_typical, runs/fit0_slow and runs/fit0_fast, each from `python3 -m hilat.model --fit-only --corner C --dir runs/fit0_C`), taken every 10 MHz. For the table the fits were copied to the per-band keys with the one current in every band (runs/fit0b_C.json, `python3 runs/gains_table.py fit0b`, output in runs/gains_fit0.txt).

| Corner | Band 0 | Band 1 | Band 2 | Band 3 |
|---|---|---|---|---|
| slow | 0.084 to 0.089 | 0.099 to 0.103 | 0.113 to 0.114 | 0.124 to 0.152 |
| typical | | 0.150 to 0.166 | 0.161 to 0.168 | 0.174 to 0.204 |
| fast | | 0.206 to 0.220 | 0.223 to 0.230 | 0.206 to 0.299 |

An empty cell is a band that the search does not keep between 400 and 600 MHz at that corner.

## Cause

Two spreads multiply.

- Process. Icp follows the converter resistor in rbias and C is the MIM loop capacitor, so g goes as 1/(Rc C), and both move the same way between corners. Slow has the lowest g and fast the highest.
- Frequency. Kdl grows about as the square of the line delay, and the search keeps band 3 for the low references and band 0 for the high ones. Within a corner the high bands therefore have the high g.

The ratio of 3.6 between the ends does not fit into the 3.0 of the row, whatever single count is chosen.

## Fix

The finger count follows the band, as the pump current of a PLL follows the capacitor bank of its oscillator. Band 3 keeps thirteen fingers, which puts the fast corner's highest g (band 3 near 470 MHz) at 0.277. Bands 2, 1 and 0 get 15, 17 and 19 fingers, which lifts the slow corner's low bands clear of 0.1. The logic and the band bits are unchanged.

The model reads the up and down currents of every band from fit_pump.sp, and the lock point, g and the pump pulses of the phase-domain model use the currents of the band in use. A fit without band_icp_up and band_icp_down is refused with a request to run make fits.

## Results

g at the band that the search keeps, 400 to 600 MHz in 10 MHz steps (model). The fits are runs/fit1_C.json, which are runs/fit0_C.json with the pump currents and the loop capacitance replaced from fit_pump.sp alone with the new pump (runs/pump_C, `python3 runs/pump_fit.py C`, which calls hilat.fit.pump). The table comes from `python3 runs/gains_table.py fit1` (runs/gains_fit1.txt). The line, pcmp, clamp, limiter and lag keys are those of runs/fit0_C. Only the limiter level should move when the fits are made again, because fit_clamp.sp now sinks with the nineteen fingers of band 0 instead of fourteen.

| Corner | Lowest g | Highest g | 400 MHz | 500 MHz | 600 MHz |
|---|---|---|---|---|---|
| slow | 0.114 (band 0, 600 MHz) | 0.141 (band 3, 400 MHz) | 0.141 (band 3) | 0.122 (band 2) | 0.114 (band 0) |
| typical | 0.162 (band 3, 520 MHz) | 0.201 (band 1, 570 MHz) | 0.187 (band 3) | 0.176 (band 3) | 0.181 (band 1) |
| fast | 0.191 (band 3, 540 MHz) | 0.277 (band 3, 470 MHz) | 0.276 (band 3) | 0.256 (band 3) | 0.250 (band 1) |

Up and down mismatch from 0.25 V to vdd - 0.30 V (schematic, DC, switches held), from `python3 -m hilat.spice benches/cp_sweep.sp --corner C --dir runs/cp_sweep_C` (runs/cp_sweep for typical):

| Corner | Band 0 | Band 1 | Band 2 | Band 3 |
|---|---|---|---|---|
| typical | -0.01 to 0.34 % | -0.01 to 0.35 % | -0.01 to 0.35 % | -0.01 to 0.36 % |
| slow | -0.39 to 0.28 % | -0.40 to 0.28 % | -0.41 to 0.28 % | -0.43 to 0.27 % |
| fast | 0.09 to 0.41 % | 0.09 to 0.42 % | 0.09 to 0.43 % | 0.10 to 0.44 % |

Up and down stay within 1 percent from 0.20 V to 0.985 V (typical), 0.87 V (slow) and 1.00 V (fast) in every band. At typical the pump draws 0.58 mW in band 0 and 0.47 mW in band 3, against 0.49 mW for fourteen fingers. The deck now sweeps the four bands in turn and prints each figure with the band as a suffix (mismatch_max_pct_0 and so on). Its limiter section runs the pump in band 0, the largest sink current, and its held clamp in band 3, the band after reset.

Static phase error parts at typical, schematic, `signoff sim signoff/hilat.toml spe --corner typical` (runs/spe_typical). The spe bench runs its pumps in band 0, so every group is on.

| Figure | Fourteen fingers (runs/spe_typical_before) | Band-scaled pump (runs/spe_typical) |
|---|---|---|
| pfd_net_ps | -0.126 | -0.144 |
| pump_net_ps | -0.171 | -0.111 |
| pump_net_low_ps | 1.207 | -0.092 |
| pump_net_high_ps | -1.456 | -0.716 |
| spe_parts_ps | 0.297 | 0.255 |
| spe_parts_range_ps | 1.582 | 0.860 |

The run before the change is the same command on the unchanged tree.

The limiter bench now sinks with band 0's nineteen fingers, the largest current that the limiter has to hold. `signoff sim signoff/hilat.toml limiter --corner slow,typical,fast` (runs/limiter, schematic) gives vslow_held = 1 at every corner, with the limiter at 0.169 V (slow), 0.196 V (typical) and 0.208 V (fast).

## Open: net charge of the idle groups

The spe bench holds its pumps in band 0. We ran a development copy of the deck with the pumps in band 3 (`python3 -m hilat.spice runs/spe_band3/spe_band3.sp --corner typical --dir runs/spe_band3`, schematic), where both groups are off. Each run folder keeps the cp netlist that it used in cells.spice.

| Pump in the band-3 deck | Run | pump_net_ps | spe_parts_ps | spe_parts_range_ps |
|---|---|---|---|---|
| as drawn | runs/spe_band3 | 1.06 | 0.90 | 1.40 |
| groups removed | runs/spe_band3_nogroups | -0.30 | 0.42 | 1.67 |
| idle drains held at dump | runs/spe_band3_holds | 1.14 | 0.97 | 2.11 |
| group switches gated off with the group | runs/spe_band3_gated | 0.26 | 0.15 | 1.35 |

The idle groups add about 1.3 ps of net charge in the middle of the range, through their switches, which still toggle although no current flows in them. Holding their drains at dump does not help. Gating the group switches with the same transmission gates and pull-offs as the finger gates removes most of it in band 3. In band 0, however, spe_parts_ps then rises to 1.72 ps (runs/spe_band0_gated), most likely because the gated drive delays the group switches against the base group, so we kept the plain drive. The band-3 figures stay under the row in the middle and near the fourteen-finger pump's range figure. Whether the spe bench should also judge band 3 is open.

## Fault

The deliberate sink-finger fault (tests/faults/cp_sink_finger.patch) now removes one of the thirteen base sink fingers, so in band 0 the pump sinks about 5 percent less than it sources. The spe bench reads spe_parts_ps = 11.97 ps with it applied (runs/spe_typical_sink_fault), against the row's 1 ps.

The idle groups are now cut off from vctrl and dump by static transmission gates, which keeps the switch drive of band 0 unchanged (see the note on the net charge of the idle groups).
