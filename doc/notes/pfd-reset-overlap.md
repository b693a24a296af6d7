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

In the spe bench of the blind-time run below the overlap is 273.8 ps at typical, 384.6 ps at slow and
202.5 ps at fast (band 0). Detectors that reset from their evals shortened it to 145 to 300 ps at
slow, but each shorter or differently shaped output pulse moved the pump's net charge at zero offset
by several ps (Detector blind after each comparison), so this detector stays.

The longer overlap multiplies the pump's mismatch. That is at most 0.4 percent over the lock range
(Pump current and matching after the bias change), which gives about 1.5 ps at slow. The spe bench
includes it in pump_net_ps.

## Recovery after a comparison

With 0.4 um pull-ups on resetb, reset ended about 890 ps after the reference edge at typical (500 MHz,
a development deck of the detector and pump, schematic), because resetb carries both eval pull-ups,
both stack devices and the reset inverter. The pull-ups are now 2 um, the resetb devices in the eval
stacks 2 um and the arm pull-ups 1 um.

The spe bench now gives the detector a cycle with fb 1.3 ns late, when ref has already fallen, and
prints how long after that later edge the reset stays above half of vdd (reset_end_ps) and ref's arm
stays below 80 percent (arm_back_ps). The larger is the blind time (blind_ps, row pfd_blind_time),
within which an edge of ref is lost. `signoff sim -j 2 signoff/hilat.toml spe --corner C` (schematic,
band 0, middle of the lock range):

| Corner | Reset end | Arm back | Blind time | Against T/4 at 600 MHz |
|---|---|---|---|---|
| typical | 628 ps | 756 ps | 756 ps | 417 ps |
| slow | 882 ps | 1054 ps | 1054 ps | 417 ps |
| fast | 457 ps | 549 ps | 549 ps | 417 ps |

The detector at slow therefore handles a phase error of at most T - 1.05 ns, some 610 ps at 600 MHz,
against the 3T/4 (1.25 ns) asked. The attempts at a faster reset are in Detector blind after each
comparison. The model takes the blind time from this bench: the deck is benches/spe.sp, the later
edge is v(fbm) rising through half of vdd after 13.5 ns, and the nodes are v(xsetm.xpfd.reset) and
v(xsetm.xpfd.armu).
