# rx crossing skew

The first cut of rx used equal NMOS widths in the pass gate and in the complement inverter. Its outp and outn crossings at vdd/2 were 6 ps apart on a rising reference edge and 12 ps apart on a falling one at typical, and 16 ps apart at the slow corner, against a limit of 10 ps.

The complement path pulled outn low late and high early, because its inverter on the inverted input was NMOS-heavy while the pass gate passed the falling edge through a strong NMOS. We narrowed both NMOS devices to 0.7 um. The skew is now within 2.4 ps on both edges at typical, slow and fast.

The input inverter P/N was then raised to 2.7 to bring the differential duty cycle of the receiver back to 50.0 percent, since that ratio had moved it by about 0.4 percent.
