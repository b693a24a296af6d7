# Static phase error spread under mismatch (not fixed)

## What happened

The spacing budget leaves 1 ps sigma to the static phase error. With the kit's mismatch the signed sum
of its parts in the spe bench at slow spreads by 15.7 ps sigma over ten samples, so the row
spe_parts_sigma misses by more than a factor of ten. The row takes the signed sum (spe_sum_ps),
because the sigma of its magnitude would fold the spread and read about 40 percent low. `signoff sim -j 2 signoff/hilat.toml spe --corner slow --samples 10` (band 0, middle of
the lock range, schematic, the detector and pump as built, fixed seeds 1 to 10):

| Sample | Detector net pulse | Pump net charge over current | mon0 to mon8 skew | Sum |
|---|---|---|---|---|
| 1 | -2.77 ps | 3.82 ps | -11.90 ps | -10.85 ps |
| 2 | 9.45 ps | -4.43 ps | 3.74 ps | 8.77 ps |
| 3 | -1.51 ps | -0.78 ps | -14.34 ps | -16.63 ps |
| 4 | -3.90 ps | -2.58 ps | 6.74 ps | 0.25 ps |
| 5 | -0.54 ps | 2.48 ps | -0.06 ps | 1.88 ps |
| 6 | 4.62 ps | 1.18 ps | -1.96 ps | 3.84 ps |
| 7 | 2.81 ps | 0.31 ps | -3.47 ps | -0.35 ps |
| 8 | -6.96 ps | -12.40 ps | -9.74 ps | -29.10 ps |
| 9 | 0.33 ps | 9.03 ps | 0.20 ps | 9.56 ps |
| 10 | -1.20 ps | 11.41 ps | 17.81 ps | 28.03 ps |
| sigma | 4.64 ps | 6.73 ps | 9.53 ps | 15.67 ps |

## Cause

- The mon0 and mon8 buffers decide on the slow edges of the cell outputs, so the input inverters'
  threshold sigma (17 mV for the 0.4/0.13 um NMOS) becomes several ps of delay in each buffer.
- The pump's matching loop matches a two-finger replica, and the main source and sink only mirror its
  gates. A few percent of up and down mismatch over the 385 ps overlap at slow gives the pump's part.
- The detector's own net pulse spreads by 4.6 ps. The spe bench drives it from the monitor buffers,
  and its two flip-flops and output stages set the on-times of up and dn on their own devices.

The mean of each part stays within 1.3 ps, so the spread, not the systematic part, is what misses.

## What was tried

- Monitor buffers with their first stage at twice the width (0.8/1.6 um inputs, 0.3/0.6 um restoring
  pair): over six samples at slow the skew spread by 5.05 ps sigma, against 9.53 ps. The inputs set
  most of the skew, but a further factor of five needs about 25 times the gate area, which would
  double the load on every cell output and move the line's range. Not kept.
- Monitor buffers that sense the cell outputs with a PMOS pair and an NMOS mirror, after seven other
  first stages screened on a deck of mismatched buffers (see the note 'Monitor buffer skew under
  mismatch'). Over the ten samples at slow the skew spread by 3.19 ps sigma and the signed sum by
  9.45 ps (runs/mon1, schematic). Not adopted, because the mirror stretches the monitors' high time
  to 59 percent at slow, which narrows the samplers' lock window, and the range at 125 C at slow
  falls from 632 to 620 MHz.
- A shorter overlap (attempt 7 of Detector blind after each comparison, 300 ps at slow): over the
  same six samples the pump's part spread by 3.66 ps sigma, against 6.73 ps over ten. Not kept with
  that detector.
- A pump matched at its full size, rebuilt in four attempts (see the note 'Charge pump matched at its
  full size'). The follower drives fo, dump reaches fo through 5 kohm, and the matching amplifier
  nulls the voltage across it, that is the net current of the whole output branch outside the
  pulses. Series switch pairs short the resistor while exactly one of up and dn is on, and the
  replica is gone. Over the same ten samples at slow the pump's part spread by 3.13 to 4.08 ps
  sigma, against 9.59 ps, and the signed sum by 11.32 to 11.81 ps, against 15.31 ps (runs/pump1s,
  pump3s and pump4s against runs/pump0s, schematic). It was not kept. The best attempt for
  spe_parts (bypass pairs behind minimum inverters, 4.08 ps) took spe_parts_range at fast from
  0.98 to 2.98 ps in band 0, and with 1 pF on dump still to 1.11 ps. The residual spread did not
  move between 5 and 10 kohm, so it is not the amplifier's offset across the resistor.

## Next

- The pump: full-size matching with a dump that stays stiff at each switch-over and no pole in the
  matching loop, judged first at fast with the slow end, then the release, limiter and loop benches.
- The monitor paths: the PMOS pair with a tail in saturation from a shared bias line, and a
  symmetric load in place of the mirror.
- The detector: a mismatch run of the detector alone to find the devices that set its net pulse.
