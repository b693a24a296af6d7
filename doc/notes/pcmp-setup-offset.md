# pcmp threshold far below one period

The first period comparator sent the line edge (mon8 through its racing flop) to the D input of the decision flop and the next ref0 edge (through an identical racing flop) to its clock. Swept in a development deck at a 2 ns period, it switched to "slow" at line delays of T - 97 ps at typical, T - 142 ps at slow and T - 70 ps at fast, outside the 40 ps window.

The cause is the setup time of sg13g2_dfrbp_1. Its D input must settle about 100 ps before the clock edge for the flop to capture it, so the line edge had to win the race by that margin to read "fast".

Two inverters on the ref side then cancelled most of the setup time and left T - 15.7 ps at fast, T - 20.6 ps at typical and T - 32.3 ps at slow. That residue still followed the setup time over the corners, so the decision flop was later replaced by an arbiter with no setup time and a lean of its own (see the note on pcmp's lean toward slow).
