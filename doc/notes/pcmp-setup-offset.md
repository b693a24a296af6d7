# pcmp threshold far below one period

The first period comparator sent the line edge (mon8 through its racing flop) to the D input of the decision flop and the next ref0 edge (through an identical racing flop) to its clock. Swept in a dev deck at a 2 ns period, it switched to "slow" at line delays of T - 97 ps at typical, T - 142 ps at slow and T - 70 ps at fast, outside the 40 ps window.

The cause is the setup time of sg13g2_dfrbp_1. Its D input must settle about 100 ps before the clock edge for the flop to capture it, so the line edge had to win the race by that margin to read "fast".

We now delay the ref side by two inverters between the ref racing flop and the decision clock. The line side carries a dummy inverter and the ref side a dummy D pin, so both racing flops still see the same load. The delay is set a little short of the setup time to keep any residue on the "slow" side.

| Corner | Period | Threshold after the fix |
|---|---|---|
| typical | 2.0 ns | T - 20.6 ps |
| slow | 2.0 ns | T - 32.3 ps |
| slow | 1.667 ns, duty 40 % | T - 32.3 ps |
| fast | 2.0 ns | T - 15.7 ps |
| fast | 2.5 ns, duty 60 % | T - 15.7 ps |
| slow | 2.5 ns, duty 60 % | T - 32.3 ps |
