# Clamp: limiter droop under full pump current

## What happened
With the pump sinking from vctrl without a break, the slow-end limiter held vctrl at about 0.12 V instead of near its 0.25 V onset.

## Cause
The limiter has its dominant pole on vctrl (the 2 pF loop capacitor) and a second pole at its mirror diode (lx), whose current is close to zero at onset. The transconductance that keeps the lx pole above the loop crossing is only a few mS, so 100 to 150 uA of pump current needs 60 to 90 mV below the onset.

## Fix
The output mirror ratio was raised from four to eight. Under full pump current vctrl now stops at 0.178, 0.160 and 0.195 V at typical, slow and fast. The onset (1 uA of pull-up) is 0.253, 0.248 and 0.277 V, 50 to 64 mV below the vslow trip level, so vslow always trips first. The droop below the onset is not fixed, and every cell then runs near the rbias floor current.
