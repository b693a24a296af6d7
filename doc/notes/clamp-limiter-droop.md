# Clamp: limiter droop under full pump current

## What happened

With the pump sinking from vctrl without a break, the slow-end limiter first held vctrl about 60 to 90 mV below its onset. After the pump was scaled to a larger share of the cell tail, the eight-to-one limiter settled at 0.166 V at typical and 0.135 V at slow, and at those levels the line in band 3 no longer passed a 600 MHz reference (slow and typical). That is the stopped-reference case of the design review, where vctrl parks at the limiter and the cells must still pass the reference when it returns.

## Cause

The limiter's gain is its input pair's transconductance times the output mirror ratio. At eight to one it gave about 1.1 mS, so 100 to 130 uA of pump current needed 70 to 130 mV below the onset. The line passes 600 MHz in band 3 only above about 0.15 V at slow and typical and 0.20 V at fast.

## Fix

- The input pair is 32 um and the output is sixteen times its diode. 100 uA of limiter current now costs 42 mV below the onset at typical, 31 mV at fast and 80 mV at slow.
- A tail twice as large was tried as well. It moved the 100 uA point by less than 4 mV and was left out.

Limiter bench (`signoff sim signoff/hilat.toml limiter`, schematic), and the line at the settled level (development deck: the line deck's netlist in band 3, vctrl held, 600 MHz, 16 cycles, schematic):

| Corner | Settled level | 600 MHz in band 3 at that level | 20 mV lower |
|---|---|---|---|
| typical | 0.207 V | passes, 7 to 97 % swing | passes |
| slow | 0.187 V | passes, 10 to 94 % swing | passes |
| fast | 0.217 V | passes, 4 to 99 % swing | 2 edges of 6 |

## Status

Met at every corner, with about 15 mV to spare at fast. On the way down vctrl still falls to 0.05 to 0.06 V for a few nanoseconds before the limiter catches it, because the pump drives it at its full current while the limiter's diode node starts from no current. Under a running reference the line would drop edges during that dip. The limiter also leaks 90 nA into vctrl at 0.33 V at slow, and 7 nA at 0.62 V, the 500 MHz lock point there.
