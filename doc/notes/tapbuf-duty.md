# tapbuf duty cycle over corners

The first cut of tapbuf had one restoring pair behind the input inverters and then a single-ended chain of two inverters into 20 fF. The restoring pair followed the differential crossing of the cell outputs to within 0.03 percent, but the single-ended chain moved the duty cycle by -0.70 percent at the slow corner and +0.34 percent at the fast corner, driven from cells at 600 MHz.

The trip points of the two inverters shift with temperature, and the slow edges on the restoring pair's nodes turn that shift into time. We made the second stage differential as well, with its own weak restoring pair and a dummy driver on the unused side, so only the output inverter is single-ended and it sees sharp edges. The spread over corners fell to about half.

The residual error still grows as the cells slow down (about +0.3 percent between vctrl 0.75 V and 0.5 V at typical), so the driver P/N was set at 1.7 with the line at the 600 MHz bias point of the buffer bench.

The buffer bench runs open loop at the lock point that the loop reaches at 600 MHz. Its control first
takes the band that the logic's search keeps: successive approximation over the band bits, a band
reading fast when its clamped delay (ref0 to tap7 with vctrl at the clamp level, 0.79 V, tap 27 of the
range reference's ladder) is below 8T/9 in bands 1 to 3 and below T in band 0, as pcmp decides. It then bisects vctrl in that band, six
short runs at T/50, until ref0 to tap7 is one period, and measures the duty cycle at that point.
Before, the bench held band 0 and vctrl 0.52 V at every corner, although typical and fast lock at
600 MHz in band 1.
