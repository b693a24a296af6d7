# Detector reset overlap

## Design

Each input sets a TSPC state, and the state drives its complementary output pair through an inverter
branch and a pass-gate branch closed by a cross-coupled pair. The reset gate takes up and dn
themselves, not the states, so the reset cannot start before both pump gates have switched. The
overlap is the on-time of either output at zero offset, between the crossings of its pair.

`python3 -m hilat.spice benches/spe.sp --corner typical|slow|fast --dir runs/pump/spe_CORNER`
(schematic, detector driven from the monitor buffer's output stage through 50 ohm, middle of the lock
range):

| Corner | Overlap | Net on-time at zero offset | Net on-time change for 5 ps of offset | First cut's overlap |
|---|---|---|---|---|
| typical | 268.5 ps | -0.126 ps | 5.15 ps | 126 to 131 ps |
| slow | 377.3 ps | -0.183 ps | 5.14 ps | 175 to 183 ps |
| fast | 198.6 ps | -0.150 ps | 5.19 ps | 92 to 97 ps |

Both outputs reach within 10 percent of each rail at 5 ps of offset, and no pulse follows a reset
released with both inputs high, at every corner.

## Overlap against the 60 ps of the plan (not fixed)

The overlap is now about twice the first cut's and far from 60 ps at slow.

- An inverter driving one like itself (0.3/0.6 um) takes 27 ps at typical, 39 ps at slow and 19 ps at
  fast (a development run of a seven-inverter chain, schematic). A static reset loop in this detector
  has at least three inverting stages (state, reset gate, eval or state again), so it cannot close in
  under about 120 ps at slow even at a fanout of one.
- With the reset taken from the states the loop closed in about 115 ps at typical, but upb stopped at
  0.14 V and dnb at 0.16 V before the reset arrived. The pump turned the unfinished gate swing into
  -1.7 mV a comparison on the loop capacitor, about -15 ps (typical, vctrl 0.6 V, a development deck
  of the detector and pump, schematic), because the pump's source node sat higher with the weakly
  driven switch than with the other.

The longer overlap multiplies the pump's mismatch. That is at most 0.4 percent over the lock range
(Pump current and matching after the bias change), which gives about 1.5 ps at slow. The spe bench
includes it in pump_net_ps.

## Recovery after a comparison

With 0.4 um pull-ups on resetb, reset ended about 890 ps after the reference edge at typical (500 MHz,
a development deck of the detector and pump, schematic), because resetb carries both eval pull-ups,
both stack devices and the reset inverter. The pull-ups are now 2 um, the resetb devices in the eval
stacks 2 um and the arm pull-ups 1 um. In the same deck reset now ends 743 ps after the reference edge
at typical and 1016 ps at slow, and arm is back above 80 percent of vdd at 1276 and 1369 ps, after ref
has fallen. An edge that arrives while reset is high or before arm has recovered is lost. By these
figures the detector at slow handles a phase offset of up to about T - 1.25 ns, some 400 ps at 600
MHz, which the release bench has to confirm.
