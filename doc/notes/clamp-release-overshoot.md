# vctrl overshoot at the clamp's release

## What happened

In the loop run at typical and 500 MHz, vctrl rose from the clamp level of 0.85 V to about 0.89 V for about one cycle just after start fell, above vfast's 0.878 V trip, before the pump pulled it down.

## Cause

The clamp's two output mirrors were switched off through their gates. The pull-down gate was pulled to vss in about 0.4 ns, but the pull-up gate, with four times the gate area and a 0.5 um switch to lift it, took about 1.5 ns. For that time the pull-up went on sourcing its standing current of about 160 uA into the loop capacitor with nothing against it.

A development deck with rbias, cp, lf, clamp, vmon and the detector (mon0 and mon8 from sources, 500 MHz, typical, schematic) showed the same step: 42.5 mV above the held level, at its peak 1.3 ns after start fell.

## Fix

- The pull-up gate is lifted by a 4 um switch driven from the second synchroniser flop's Q_N, which switches one gate ahead of start_n, and the pull-down gate by a 1 um switch on start_n. The pull-up now stops first. In the development deck vctrl rises by under 2 mV on start_n's edge and then dips by about 2 mV.
- Series switches in both output paths were tried first. They removed the current step, but their channel charge lifted vctrl by 10 to 13 mV as their gates rose, and the NMOS switch dropped 0.29 V at the clamp level, which moved the held level by 11 to 21 mV.

## Results

Release bench (`python3 -m hilat.release --corner C`, 500 MHz, every block of the top as transistors, schematic). The trip is vmon's, taken at the top's own supply after the release.

| Corner | Band | Held vctrl | Peak after release | vfast trip | vfast_margin_mv | flags_clear | first_pairing |
|---|---|---|---|---|---|---|---|
| typical | 3 | 0.7861 V | 0.7859 V | 0.8202 V | 34.3 | 1 | 1 |
| slow | 3 | 0.7894 V | 0.7891 V | 0.8208 V | 31.7 | 1 | 1 |
| fast | 3 | 0.7786 V | 0.7784 V | 0.8118 V | 33.4 | 1 | 1 |

vctrl never rises above its held level after the release, so the margin is the clamp's own distance inside vfast's trip.
