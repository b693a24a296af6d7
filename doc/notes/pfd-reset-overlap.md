# pfd reset overlap above 60 ps

The TSPC detector works, but its reset overlap is about three times the 60 ps allowed at the slow corner. We measured it in a dev deck at 500 MHz with 40 ps input edges and 5 fF on every output.

| Corner | Overlap | Net pulse, +5 ps input | Net pulse, -5 ps input | upb fall after up rise | upb rise after up fall |
|---|---|---|---|---|---|
| typical | 126 to 131 ps | +4.4 ps | -7.7 ps | -4.5 ps | -11.1 ps |
| slow | 175 to 183 ps | +3.6 ps | -8.6 ps | -7.5 ps | -15.2 ps |
| fast | 92 to 97 ps | +5.1 ps | -7.1 ps | -3.6 ps | -7.6 ps |

The cause is the length of the reset loop. Both states must rise before the NAND pulls resetb low, which then pulls the eval nodes high against their own pull-down stacks, and only then do the states fall and the output inverters follow. An unloaded inverter in this kit takes about 25 ps at typical, so three loaded stages with these edges come to more than 120 ps.

We tried two shorter loops, and both failed.

- Reset taken from the eval nodes (a NOR of evalu and evald) cut the later state pulse short. At 5 ps offset neither output reached vdd/2, which is a dead zone.
- Reset gated straight into the output NOR and NAND arrived before the outputs had risen. With two inverters of delay added to it, the overlap was still 175 ps and the up and upb edges were 40 ps apart.

The block keeps the full three-stage loop, so both outputs always give full pulses and the net pulse has the right sign at 5 ps and 20 ps. Meeting 60 ps will need a faster loop, for example one that resets the outputs directly with a well-timed short pulse. The complementary outputs also miss the matching target on the falling edge (upb leads by 15 ps at slow).
