# Latched cell low level set by the tail

## What happened

The first latched cell with a weak NMOS latch (0.3u/2u) held its low output at 0.18 to 0.48 V at typical and 500 MHz, far above the 10 percent row. After the latch was strengthened, the cell bench still showed a low level of 14 percent and a high level of 91 percent at 600 MHz in band 3 at the slow end of vctrl.

## Cause

On the low side the load current has to return to ground through the NMOS latch or through the input device and the tail, which sits in triode in the static state. A weak latch and a narrow tail leave a few hundred ohms, so the low level follows the load current. At 600 MHz in band 3 the slowest cell also runs out of half period before its edges finish, so the levels fall short on both sides.

## Fix

The NMOS latch is 1u/0.3u and the tail is 24u/0.8u in three fingers, sinking 4.5 load currents. A PMOS latch of 1u/0.3u completed the rising edge (95.9 percent high) but fought the falling side hard enough to leave the slow corner short of 600 MHz (1.68 ns of line delay at the top of band 0), so it is 0.5u/0.3u. In a development run of the cell bench at typical and 600 MHz this cell gives at least 93.5 percent high and at most 7.0 percent low over every band and the whole control range, against 99.4 and 10.7 percent for the plain cell. The tail is still in triode at the output crossing (see the pending list).
