# Charge pump and bias: loop bandwidth at the fast corner

The loop bandwidth row asks for a closed-loop bandwidth of at most a tenth of the reference (model.bw_ratio) at every corner. The model bench takes the widest bandwidth over every band and reference at which a band locks, with the bias lag in the loop. Typical (0.080) and slow (0.050) meet it, and fast does not.

## What happened

The committed fit of the fast corner gives bw_ratio = 0.1225, widest in band 1 at 411 MHz, where g = 0.332 at vctrl 0.293 V (`python3 -m hilat.model --fit tests/cases/fit_fast.json`, model). The search does not keep band 1 there, but the row counts every band that locks. Without the lag the same g gives about 0.067.

## Cause

Two things add up at fast.

- The loop gain g = Icp Kdl / C follows 1/(Rc C), where Rc is the converter's rppd resistor and C the MIM loop capacitor. Both are at their low end at fast, so g is about twice its slow value at the same point. The lowest g that the search keeps at slow is about 0.113, so a cut of g in every corner can take at most about 11 percent off.
- The bias lag peaks the closed loop. At fast the line's delay reaches about 92 percent of a 40 mV step on the second edge after it, overshoots by about 8 percent on the fourth and settles over the next five to ten cycles. The fit reads this as a double pole of about 1.1 ns and a trim-loop share of -0.16.

On copies of the committed fit with one key changed (runs/explore, model), neither part alone is enough.

| Change to the fit | bw_ratio |
|---|---|
| none | 0.1225 |
| loop capacitance 1.2 times | 0.0978 |
| loop capacitance 1.1 times, trim share 0 | 0.0891 |
| trim share 0 | 0.1007 |
| lag_tau 0.5 ns | 0.1038 |
| lag_tau 0.5 ns, trim share 0 | 0.0824 |
| trim damping 0.7 | 0.1182 |

Even 1.2 times the capacitance, more than slow's margin allows, still leaves 0.0978. The row needs the lag at fast roughly halved and its overshoot gone, together with a little less g at fast than at slow.

The kit's MIM and MOS capacitors do not grow at fast. rhigh spreads less than rppd between slow and fast (about 1.14 against 1.26 with the corners' temperatures), which would lift slow's g by about 13 percent against fast's 2 percent. It would also raise the slow corner's current at the slow end of vctrl and with it f_low, which has less than 5 percent of margin there, so we did not try it in this round.

## Attempts

Each attempt changes rbias and refits only the lag at fast (fit_lag.sp, band 3 at 500 MHz, schematic) into a copy of the committed fit, then runs the model on it. Runs are runs/explore/lagN_fast with the fit in runs/explore/lagN_fast.json.

| Attempt | lag_tau | trim period, damping, share | bw_ratio |
|---|---|---|---|
| as drawn (lag0) | 1.086 ns | 23.1 ns, 0.63, -0.164 | 0.1212 |
| XRz 2 to 5 kohm (lag1) | 1.487 ns | 9.5 ns, 0.71, -0.773 | 0.1266 |
| XCtrim twice the area (lag2) | 1.070 ns | 21.6 ns, 0.63, -0.153 | 0.1192 |
| converter tails twice as wide (lag3) | 1.008 ns | 22.5 ns, 0.64, -0.139 | 0.1179 |
| vbp diode and feedforward 1.5 times (lag4) | 1.008 ns | 30.0 ns, 0.56, -0.092 | 0.1136 |
| lag3 and lag4 together (lag5) | 0.943 ns | 29.2 ns, 0.59, -0.077 | 0.1105 |
| lag5 and the vbn branch 1.5 times (lag6) | 1.102 ns | 9.0 ns, 0.95, -0.340 | 0.1138 |

The full fit of the fast corner with lag5 and the pump's idle-group gates (`python3 -m hilat.model --fit-only --corner fast --dir runs/fitA5 --out runs/fitA5.json`, then `python3 -m hilat.model --fit runs/fitA5.json`, model) gives bw_ratio = 0.1074, widest in band 1 at 410 MHz with g = 0.333, and g from 0.183 to 0.333 over the bands that lock. Its lag is 0.948 ns with a trim share of -0.092. The loop capacitance is 1.982 pF against 1.925 pF in the committed fit, most likely the junctions of the new group gates on vctrl.

## Open

The row still misses at fast. None of the attempts is in the design, because the best of them (lag5) costs rbias about a third more current for a bandwidth that still misses. What remains to try:

- A faster vbn with an active driver, since a wider diode branch also loads pconv and gains nothing (lag6).
- Damping of the converter loop between pconv and x, which may be the source of the 8 percent overshoot.
- A loop capacitance that partly tracks Rc at fast, which the kit does not offer directly.
