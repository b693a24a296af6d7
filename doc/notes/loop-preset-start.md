# Loop bench: a preset start instead of the clamp's release

## What happened

Every loop point started from reset, so the clamp held vctrl at its level for the first cycles and the loop then settled from a line-delay error of 213 to 872 ps. At g = 0.12 that alone took 55 cycles, and the nine points came to about half of CI's 95 minutes (CI run of the commit that damped the pump's matching loop).

We first started the top with rst_n high, vctrl preset by .ic and the clamp's start flops preset so that start falls on the first clk edge. In a four-cycle run at typical and 500 MHz (runs/preset_a, schematic) the clamp still moved vctrl by +14 mV before that edge, about 1.1 ns after t = 0. The loop capacitor is only about 2 pF, and the clamp's pull-up mirror turned on within 0.7 ns.

## Cause

An operating point with start high is an operating point with the clamp's amplifier on. The amplifier's tail discharges the mirror gate ca in well under a nanosecond, while start only falls after the first reference edge has crossed rx, cell0, the monitor and clock buffers and the start flop.

## Fix

The preset also starts the clamp's bias node nbias at zero and its mirror gates ca, cb and cc off. The tail current then builds up over a few nanoseconds, after start has fallen and the clamp's own off switches hold the mirrors.

- Typical, 500 MHz (runs/preset_b_typical): vctrl stays within 1 mV of the preset until the first comparison.
- Slow, 500 MHz (runs/preset_b_slow): within 1 mV as well.
- The first two comparisons still read up to 75 ps fast, because the bias and the replica loop move once the line starts to switch. From the third cycle on e is within 15 ps of the preset error.

The clamp's release itself stays covered by the release bench at every corner. The loop bench presets vctrl 15 ps of line delay slow of the model's lock point and plans its settling for 30 ps, which covers the model's own error at the lock point.

| Point (schematic) | Before: cycles, cpu_s | With the preset: cycles, cpu_s | Run |
|---|---|---|---|
| fast, 600 MHz | 78.5, 964 | 72.5, 779 | runs/loop3_fast_6e8 |
| typical, 400 MHz | 92.5, 1181 | 79.5, 927 | runs/loop3_typical_4e8 |

Both points locked with flags clear. The "before" figures come from runs/loop2_fast_6e8 and runs/loop2_typical_4e8, made with the pump before its matching loop was damped.
